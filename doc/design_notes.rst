=======================
levelgear design notes
=======================

1. Bring-up of the closed loop
==============================

The loop was first closed with every analog block replaced by its behavioural stand-in
(benches/behavioural), then the stand-ins were swapped for transistor blocks one at a
time. Every run is the loop bench at tt (N = 17, fast_start, 4 ns initial phase error
aimed, 3.2 us) unless the line says otherwise. Lock time is counted from the release of
reset. The table below gives one line per swap.

.. list-table:: Swaps at tt
   :header-rows: 1

   * - Transistor blocks
     - Locked
     - Lock time
     - Notes
   * - none (every block a stand-in)
     - yes
     - 1.125 us
     - gears wide, middle, narrow; 850.04 MHz over the last 20 cycles; 245,698 points,
       2.66 ms a point (the divider stand-in in the co-simulation dominates)
   * - bias
     - yes
     - 1.125 us
     - 850.05 MHz; 2.94 ms a point
   * - bias, cp
     - yes
     - 1.305 us
     - 850.03 MHz; one comparison of the wrong sign inside 23 ps, below the time step,
       so the sign check now ignores comparisons within 50 ps; 4.10 ms a point
   * - bias, cp, lf
     - yes
     - 1.305 us
     - 850.03 MHz; 4.93 ms a point
   * - bias, cp, lf, pfd, window, obuf (ring and divider as stand-ins fitted to the
       ring's three-point curve at tt)
     - yes
     - 1.265 us
     - first comparison 3.96 ns; 850.11 MHz; vctrl settles at 0.782 V against 0.775 V
       from the transistor ring's curve; 112,865 points, 8.4 ms a point. vctrl falls to
       0.3 V within 100 ns of the pump's enable before the wide gear pulls it back; the
       cause is not yet found
   * - every block
     - yes
     - 1.065 us
     - first comparison 2.942 ns; 849.4487 MHz; deterministic jitter 62.67 ps; 132,097 points, 17.21 ms a point (loop bench in CI)

The swaps of the ring, the divider, the PFD, the window detector and the output buffer
were not made one at a time. Runs with the ring, then the divider, then the output
buffer on transistors were started and stopped before they ended, because the loop
with every block on transistors takes about 15 ms a time point with device bypass and
KLU (33 ms without). The last two lines are the settling run of the two-run
replacement and the whole run that the loop bench now makes.

2. Design failures
==================

Each entry gives what failed, its cause and the fix.

2.1 Logic
---------

Register writes lost after power-on reset
   The first loop run never enabled the pump. The registers leave reset two reference
   cycles after por_n rises, through the reset synchroniser, and the bench wrote CTRL
   in the first of those cycles. The bench now waits three cycles before its first
   write.

The filter was preset during reset
   The reset value of preset_en connected vctrl to V_mid, so a run started with vctrl
   set near its lock value lost that value before the loop closed. preset_en is now
   low in reset, and fast_start and start_narrow skip the preset.

A write of 44 read as fast_start at N = 12
   With the start modes in bits 5 and 6 of CTRL, the range check could not use the
   whole byte. The modes moved to bits 6 and 7, bit 5 must be zero, and a write of 44
   is now rejected.

False supervisor restarts
   A gear change inside a 16-cycle supervision window gave false restarts, because
   the gear reaches the supervisor later than the edge count. The count is delayed by
   three cycles, and a window is judged only after a whole steady window in the middle
   or narrow gear.

start_narrow began at half ratio
   The feedback domain took the narrow gear only after reset release, so its first
   cycles ran at N/2. While rst_n is low, the held feedback domain now follows
   start_narrow.

Lock flag stuck high with clk_fb stopped
   A lock flag taken from the feedback domain cannot clear without its clock. The lock
   output is now in the reference domain, gated by the closed loop and cleared by a
   write of N.

Stale modulator state after a change of N
   For an even N the MASH could give ratios int - 1 to int + 1. It is cleared on every
   new N and on every entry to the wide gear.

Feedback-domain setup missed at the slow corner (open)
   The flow bench's first run missed clk_fb at 5 ns by 0.867 ns at ss_100C_1v60. win,
   rise and seq settle 4 ns after the feedback edge, and synthesis placed them under
   about six gate levels of the gear controller's next-state logic. The MASH ratio adder
   added a 0.59 ns miss between registers. In attempt 1 every next state of the gear
   controller was formed from its registers, the window inputs only chose one through a
   separate mux module, and the MASH ratio was formed a cycle ahead and registered.
   Synthesis mapped the mux to mux2 and mux4 cells, which take 0.69 and 1.09 ns at the
   slow corner, so the slack fell to -1.076 ns. In attempt 2 the mux became a decoder
   and a one-hot AND-OR pick, kept as separate modules, which gave -0.329 ns. In attempt
   3 each group of five or six state bits got its own decoder, and the end of a run is
   decoded from the count, which gave -0.244 ns with every path between registers met at
   +0.338 ns (flow bench, routed layout, signoff sim of each attempt). The rest of the
   miss is the decode gate (0.61 ns) and the pick on the path from the window inputs.
   Moving count and misses, which no port shows, off the late path is the next step.
   Port behaviour was kept. The logic testbench and the logic bench pass, a k-induction
   proof finds the old and new gear controllers equal at their ports, and a side-by-side
   simulation of the old and new logic over both benches showed no output mismatch in
   1.4 million comparisons.

Planted gear fault stopped applying
   After that restructure the gear controller's planted fault (the run count kept
   through an out-of-window result) no longer applied, and the first CI run's faults
   check failed on the patch. The patch now removes the count's reset from the new
   out-of-window state. A logic bench of a patched copy gave 3 failures, and the next
   CI run caught all four faults.

2.2 Bias, pump and filter
-------------------------

No headroom for the V/R amplifier
   A PMOS input pair cannot sense a 0.5 V tap with a threshold near 1 V. The tap moved
   to 1.0 V, sensed by an NMOS pair driving a PMOS pass device into eight copies of the
   filter's 10 kohm resistor.

V/R loop unstable
   The pass device adds a gain of gm times 80 kohm. A Miller capacitor with a nulling
   resistor now compensates the loop.

Start-up device rejected by the kit's model check
   A pfet of w = 0.42 and l = 20 fails the kit's parameter check at ss and 125 C. Its
   length is now 8.

False start-up and preset figures from trap ringing
   With a 10 ns maximum step, source currents and node voltages rang, which gave false
   start-up crossings and 5 to 25 mV of false preset error. Start-up is judged on node
   voltages, currents on window averages, and those benches use a 2 ns maximum step.

Preset too slow through R
   Through the series resistor alone the preset had a 0.6 us time constant. The preset
   switches now reach C1 as well, and the v_hi switch was widened to 40 um for ff_cold.

Pump reference left unconnected
   The ibn_cp port did not reach the reference diodes. It is connected.

A measurement that failed voided a sign-off run
   The bias bench's overshoot crossing does not exist when there is no overshoot. It is
   measured only when the peak leaves the band.

Bandgap amplifier starved at -40 C
   A standard-threshold PMOS pair on the bandgap's branches, near V_be, needed a
   source-gate voltage of 1.0 V, so the tail sat at vdd at -40 C and carried almost no
   current. The pair is now low-threshold PMOS.

Bandgap pair in triode at 125 C
   Driving the mirror gate directly, the pair's drain sat 0.13 V below its source at
   125 C, and the current moved 4 to 12% with vdd. The pair now drives an NMOS stage
   into a diode master, and its drains stay near the load's gate level.

Bandgap start-up kick held on at 125 C
   The first sink of the start-up sensor was as strong as the copy it judged, so at
   125 C the kick stayed on and lifted the current by up to 10% at the ff_cold process.
   The copy is now half a branch and the sink an eighth.

Bandgap held a second operating point under mismatch
   Below about half its current the bandgap's emitters barely conduct, both amplifier
   inputs see only R1, and a few percent of mirror mismatch or offset balances the loop
   there. The DC operating point of the bias block landed at 35 to 50% of the pump
   current in 9 of 40 mismatch samples at ff_cold, and one pump bench sample ran its
   whole transient there. Branch A is now 5% wider than B, the mirror devices are 6 um
   long, and the kick turns off at 40% of the branch current (section 3.3).

Replica amplifier could not absorb one branch alone
   With one branch on alone, the other branch's current (137 uA at code 7, up to 158 uA
   at ff_cold) flows into the idle node. The replica amplifier was a pair of single-stage
   amplifiers with 20 uA tails, so it could not sink or source that current, the idle
   node ran to a rail, and the kick cut the up current by about 4% for 50 ns. The source
   reference was first moved to the ibn_cp node, away from the switched gate line, and
   the pump bench read the up current as the down current plus the net current with both
   branches on. The amplifier is now two stages. The complementary input pairs drive the
   gates of a class-AB output (xpout, xnout), which a floating pair holds apart, and two
   diode stacks set about 60 uA at rest at every corner. Miller capacitors of 0.3 pF with
   3.4 kohm nulling resistors to the idle node keep it stable with the 2 pF hold
   capacitor. A standard PMOS needs over 1.1 V of source-gate voltage, so every PMOS on
   the signal path is low-threshold. The pump bench now measures each branch alone at
   0.5, 0.85 and 1.2 V, at every code and in both gears, and reads the idle node from
   10 ns after a branch turns on. At ss_hot, 0.5 V and code 7 the idle node needs about
   9 ns to come within 20 mV, and 7.5 ns after turn-on it is still 36 mV off.

   The figures below come from signoff sim runs on the schematic, the pump bench at
   each corner and the hold bench at tt.

   ========================== ======== ======== ========
   Figure                      tt       ss_hot   ff_cold
   ========================== ======== ======== ========
   mismatch_max_pct            2.51     2.11     3.45
   idle_error_max_mv           7.38     8.72     5.54
   cp_mw                       0.515    0.471    0.579
   vctrl_drift_mv (hold)       2.38     not run  not run
   ========================== ======== ======== ========

   The largest mismatch is in the narrow gear at 1.2 V at ff_cold. The pump's supply
   power at code 4 rose from 0.275 to 0.515 mW at tt, inside the 0.6 mW that the
   architecture gives the pump, replica amplifier and filter.

Static phase error sloped over the control window
   With the PFD driving the pump at zero offset and vctrl held, the full-width steering
   pair left a net charge of -2.01, -0.32 and +0.58 fC a comparison at 0.5, 0.85 and
   1.2 V (short deck at tt, schematic, narrow gear, code 4), because the channel charge
   of the switch in triode moves from the down switch at 0.5 V to the up switch at
   1.2 V. The narrow gear now steers through its own pair of a quarter width (xqup and
   xqupi at w = 4, xqdn and xqdni at w = 1.5), and the full pair serves the wide and
   middle gears. Each of the eight switch gates is driven by its own NAND (PMOS
   switches) or NOR (NMOS switches) with narrow or narrowb on its second input, so the
   pair out of use has both gates held off, and a static inverter makes narrowb. The
   pump bench on the extracted pump read +5.9, +17.1 and +10.2 ps at 0.5, 0.85 and
   1.2 V at tt, against +55, -17 and -77 ps (means of attempt 2's samples) before.

Dead zone behind pass gates
   Passing up, upb, dn and dnb to the switch gates through transmission gates, with a
   small device holding each gate off, left the quarter pair's gates at 0.41 and
   1.05 V in a 0.2 ns pulse on the extracted pump (cp bench's net-charge deck at tt).
   At ss_hot the pump bench's charge runs at 0.85 V read +0.18, +0.16, +0.08, +0.05 and
   +0.03 fC from +2 to -146 ps of offset and -1.09 fC at -278 ps, a dead zone of about
   250 ps, so the bench found no zero. NAND and NOR gates regenerate the edges.

Runt PFD pulses behind the NAND and NOR gates
   In the pump bench's deck at tt, with the window detector and the top's wire
   estimates on the PFD's outputs, up peaked at 1.61 V and dn at 1.38 V at zero offset.
   With a series pair of w = 1.5 in xqup's NAND and a series pull-up of w = 4 in xqdn's
   NOR, each driving about 25 fF of drawn wiring, quarter_upb fell only to 0.32 V, xqup
   stayed off, and the charge runs at 0.85 V read -0.20 to -0.004 fC from -20 to +8 ps,
   so the bench found no zero. Those two series pairs are now w = 4 (NMOS) and w = 8
   (PMOS), and the same deck takes quarter_upb to -0.07 V and quarter_dn to 1.89 V.

Quarter pair's net charge of either sign
   The PFD's upb and dnb come one driver stage after up and dn (about 70 ps at tt). Fed
   through pass gates from upb and dn, the quarter pair left about +1.5 fC a comparison,
   and fed through the NAND and NOR gates from up and dnb, -1.54, -1.37 and -1.56 fC
   (cp bench's net-charge deck at tt, schematic). The drive strengths of the two output
   gates set the balance, and the present sizes read -0.28, -0.31 and -0.90 fC at tt on
   the extracted pump (section 4.3).

Net charge rises with vctrl (open)
   Split by switch in a short deck at tt (schematic, pass-gate version, series probes on
   xqup and xqdn), the up switch delivered 3.98, 3.97 and 4.68 fC and the down switch
   3.95, 3.62 and 3.70 fC at 0.5, 0.85 and 1.2 V, while the replica amplifier held vidle
   0.23, 1.48 and 2.66 mV above vctrl. Where a switch is in triode its source node
   follows the node it is steered to (ps at 1.2 V, ns at 0.5 and 0.85 V), so each
   change from vidle to vctrl moves that node's charge, about 110 fF of ps and 50 fF of
   ns in wiring alone, times the amplifier's offset, into vctrl. Halving the series
   switches, which load ps and ns, raised the residual at 1.2 V from 0.98 to 1.12 fC. A
   smaller systematic offset of the replica amplifier near 1.2 V should remove it, so
   the net charge still misses the architecture's 0.5 fC at 1.2 V at tt and ss_hot and
   at every level at ff_cold.

2.3 Ring and output buffer
--------------------------

A PMOS-fed ring had no headroom
   The kit PMOS has a threshold of 0.9 to 1.0 V, so a PMOS feeding the ring went into
   triode. The ring is fed from an NMOS current sink at its bottom rail instead.

K_vco/f spread from 0.22 to 0.41 per volt over the corners
   The tuning current scales with 1/R and a fixed floor current does not. Part of the
   floor now comes from copies of the V-to-I stage with their gates on the ibn_ring
   diode, which scale with 1/R too.

Tuning gain drooped at the top of the window at ss_hot
   The sink copies and the V-to-I stage ran out of headroom at 1.71 V. The sink is
   now 10/1 and the PMOS mirror 24/0.3.

Tuning curve bent at 0.5 V
   The low-threshold V-to-I device was still near threshold. It was widened from 4 to
   20 um.

First band step of 10.8%
   The unit capacitor was too large. The binary capacitors were rescaled.

Duty cycle of 78% on ck and 35% at the buffer
   Single-ended restoring inverters had the wrong threshold. The ring now has a
   cross-coupled restorer, and the output buffer a self-biased differential first
   stage.

Spurious periods in bands 12 and 14
   While the restorer switches, ck and ckb are both high for about 100 ps, so ck - ckb
   wiggles around zero. The bench measures ck at vdd/2.

Ring bench too slow
   With the real divider every operating point needs gmin stepping. The bench makes one
   run a band, with vctrl stepped through the window and the time step a sixtieth of
   the period.

Wrong results from the control language
   In ngspice's control language, > inside let is output redirection. The benches use
   gt and lt.

Ring bench hung at ss_hot
   With the final divider, the operating point of band 1 at ss_hot failed gmin and
   source stepping, and the pseudo-transient that follows had not finished after 28
   minutes. Pulling one ring node low and its partner high gave an operating point
   that does not converge there. Only one node is pulled low now, as in the loop
   bench's sweep, where that converged at ss_hot.

Band chosen cold lost its lock voltage hot
   At a fixed band and control voltage the ring ran 12 to 14% faster at 125 °C than at
   -40 °C (tt, band 7, 0.85 V: 637 MHz at -40 °C and 1.71 V, 726 MHz at 125 °C and
   1.71 V), and 4% faster at 1.89 V than at 1.71 V. With K_vco/f near 0.3 per volt a band
   chosen at one end then needed a lock voltage about 0.4 V away at the other, outside
   0.5 to 1.2 V. A run of the ring at a constant 400 uA showed that the core alone slows
   by 7% from -40 to 125 °C, while the sink current rose by 34%, from the beta
   multiplier's floor (mobility) and from the floor copies' falling lvt threshold. The
   beta-multiplier floor was removed, and the floor copies now take their gate from a
   100/1 ibn_ring diode in weak inversion, whose gate voltage falls with temperature
   about as fast as the copies' own. The sink current now rises by about 10% from
   -40 to 125 °C, which offsets the core. The PMOS mirror is 75/1 and the sink copies
   are wider, which halves the supply slope. On the drift bench the kept bands now lock
   between 0.585 and 1.035 V over the three processes.

Range between the ladder taps too narrow after the temperature fix
   With the temperature slope gone, ss_hot (hot) was no longer sped up nor ff_cold
   (cold) slowed down, and the two corners lay 1.64 (band 0) to 1.88 (band 15) apart at
   a fixed control voltage: res_high and cap_high both slow ss_hot, and a small MIM
   square varies from -22% to +28% between cap_low and cap_high. Binary capacitors alone
   give at most 1 + 15 × 9% of span, while the two corners need about 2.9 between V_lo
   and V_hi. Each band bit now also turns off PMOS copies of the sink reference in
   proportion to its capacitor weight, so band 15 runs at half the current of band 0.
   Current steps grow with the band while capacitor steps shrink, so the frequency
   steps stay near even. The share is a ratio of like devices, so it holds at every
   corner, and K_vco/f does not change because the tuning and floor currents are scaled
   together.

Carry step of 9.7% at ff_cold
   Drawn as single squares, the 8x capacitor was 8.9 units at cap_low, because the MIM
   edge term weighs more on the small unit. Each weight is now built of whole unit
   capacitors, which made the carry step 4.8% at ff_cold.

Operating point unsolved at ss_hot in bands 0, 1 and 7
   After the changes above the transient's operating point failed gmin and source
   stepping at ss_hot, and the pseudo-transient ran on for minutes, with or without the
   pull-down on a ring node. The ring alone converged by gmin stepping, and the divider
   alone did not, so the divider's TSPC cells with ck at half rail were the cause. The
   ring and drift benches now also hold ck low and ckb high for the operating point,
   which converges by gmin stepping in every case tried.

Largest band step of 9.3% at ss_hot (open)
   The steps at ss_hot run from 7.0 to 9.3%, largest from band 0 to 1 and from band 14
   to 15, where the capacitor step and the current step are largest in turn. A bit0
   trimmed to 0.9 of a unit moved the largest step to band 1 to 2 (9.3% again), so the
   whole unit was kept. The overlap between the ladder taps stays at 36% or more, so
   calibration always finds a band. A unit capacitor about 6% smaller would bring the
   step under 9% at the cost of about 3% of the margin at ff_cold's low end.

Drift bench refused its own tables
   wrdata wrote the time with five digits, so the last time point read as earlier than
   the stop time and the truncation check failed the run. The bench sets numdgt to 9
   and accepts a table that ends within two time steps of the stop time.

Power-up without a kick
   From a vdd ramp the 0.8 pF decoupling capacitor pulls the ring's bottom rail toward
   vdd, and the first cut sat balanced for about 15 ns before it started near 1.5 GHz
   with ibn_ring not yet settled. Moved together, the two rings see the coupling
   inverters as diode loads with a stage gain near 2.5, so an in-phase mode is possible.
   The ring now has a start-up kick on each rising edge of preset_en (section 7.2), and
   the ramp bench checks the start from a supply ramp at every corner. The block benches
   still start from one ring node pulled low, which saves their warm-up.

Start-up kick of 16 ns
   The first kick's delay chain used three inverters of w = 0.42, l = 4, and the kick
   held a1 high for 16 ns at tt (ramp deck), while ring b ran on alone. A run of the
   chain alone, driven by a kit buffer, gave 1.33 ns at tt, 1.98 ns at ss_hot and
   0.97 ns at ff_cold with l = 1, which the ring now uses.

Hold bench read a start transient on the wider V-to-I stage
   The hold bench read 6.331 mV at tt against its 5 mV on the low-noise ring. The
   snapshot's running run ends before the bias has started, so the run began with the
   floor and the sink off (pd at 1.12 V, vbot at 1.61 V), and the chain's settling over
   about 20 ns pulled vctrl down 9 mV through the gate of the V-to-I stage, now four
   times wider. The hold bench now warms the ring up for 150 ns at 20 steps a cycle from
   the snapshot, as the loop and power benches do, and read 4.092 mV at tt.

Floor gate line unsettled in the transistor decks
   The transistor decks start from a snapshot whose ring nodes come from a 20 ns
   pseudo-transient operating point. It leaves a node behind 0.2 Mohm and 30 pF near
   zero (3.3 mV of 1 V on an RC test deck), so every locked run would have started with
   the floor off and settled over several microseconds. The snapshot now sets the floor
   gate line to the quiet run's ibn_ring, its level at DC.

Ramp bench too slow
   The first ramp deck took 6.4 CPU-minutes at tt for 315,000 points, because its
   print step of 10 ps also set the largest time step. The run now steps at up to
   100 ps, and the ring's edges set the step, which took 1.65 CPU-minutes at tt.

Ramp bench read no final floor
   The operating point that gives the floor's final value ran with the supply at 0 V,
   because a PWL source without a DC value starts the operating point from its value at
   time zero. The supply source now has a DC value of vdd, which the uic transient
   ignores.

Output buffer bench hung at ss_hot on the wider ring
   The bench's first analysis was a plain op, which does not see the .ic that holds a
   ring node, ck and ckb, so gmin and source stepping failed and the transient op ran
   on for over 17 minutes. A 2 ps transient takes its place, so the start state holds.
   The slowest band of the wider ring then gave no ninth edge in the 36 ns probe run at
   ss_hot, and the probe runs for 60 ns.

The wide gear's margin left out the ring's control path
   The linear model took K_vco from the static tuning curve, so pm_wide had no term for
   the time the ring takes to follow vctrl. Between vctrl and the sink gate lie two
   mirrors: the PMOS diode pd with its copies, 900 um of gate at L = 1, and the sink
   reference nt with the six sink units, 264 um at L = 2.5. An AC probe at ss_hot
   (band 1, 0.85 V) put their poles near 87 and 124 MHz, 3.2 and 2.7 degrees at
   4.7 MHz, and the ring's supply node vbot adds about 1.5. The model bench now
   measures that lag on the transistor ring with a 10 mV sine on vctrl at the wide
   gear's crossing, and adds it to the loop gain as a delay. On the ring without the
   fix, measured at every N, it read 5.3 to 5.9 degrees at tt, 6.9 to 7.4 at ss_hot
   and 4.0 to 4.8 at ff_cold, and pm_wide fell to 46.81, 39.60 and 52.82 degrees
   against 45 (signoff sim of the model bench at the three corners, schematic ring).

   Narrower or shorter mirror devices would speed the poles but cost either headroom
   at pd, where the V-to-I device already leaves saturation near 1.2 V at 1.71 V, or
   about 6 dB of the chain's flicker noise, which sets the integrated jitter. A
   feedforward capacitor xcff from vctrl to nt carries the fast part of a vctrl change
   straight to the sink gate instead, and its zero cancels the mirrors' poles. At
   ss_hot, N = 17, a probe of the lag run read 8.2 degrees without it, and 3.5, 1.2
   and -0.9 degrees with 0.6, 0.9 and 1.2 pF. At 1.0 pF the lag reads -1.4 to +0.3
   degrees at tt, -0.6 to +0.7 at ss_hot and -2.2 to -0.3 at ff_cold, and pm_wide
   53.47, 47.16 and 58.92 degrees (the same runs, measured at every N).
   xcff adds 0.93 to 1.05 pF to vctrl, so the filter's C2 MIM shrank from 22.5 to
   7.9 um a side and the total on vctrl stays near 1.3 pF at tt. The stand-in for the
   ring's load in the benches without the ring is now 1.04 pF, and the model takes the
   load that the lag run measures in its place.

   In the CI run of this tree (92.1 minutes, 621.2 CPU-minutes) the loop locked at
   every corner with 3.25, 3.58 and 2.16 ps of deterministic jitter against 1.32, 1.99
   and 1.77 before, and model_error_pct read 13.96, 15.20 and 12.64% against 15.14,
   16.01 and 12.76. vctrl_hold rose from 3.63 to 4.82 mV at tt against 5 mV, with
   4.07 and 1.89 mV at ss_hot and ff_cold. xcff ties vctrl to nt, whose settling in the
   hold deck may now reach vctrl, but that path was not probed, and the row's margin
   at tt is 0.18 mV.

2.4 Divider
-----------

One interval of latency
   fb taken from the chain's retimed modulus output let the upper cells' extra count
   land after the fb edge, so a new p governed only the next interval. fb now marks the
   common start edge of all cells.

Wrong first interval after a change of chain length
   A cut upper cell kept running at an arbitrary phase. Cut cells are forced to their
   start state at each clock edge.

Hold race at ss_hot
   The cut cell's start-state load fell about 0.3 ns after fb, so a p arriving 0.1 to
   0.3 ns after fb broke 9 to 17. The cut flags are latched while fb is high.

Setup at 1.6 GHz, ss_hot
   With fb at the start edge, changes between two and three cells failed when p came
   more than 0.8 ns after fb. fb now rises one input period early, predicted from the
   state of cells 0 and 1.

Falling-edge fb flip-flop stuck high
   Its hold term had under half a period to settle through three stacked PMOS at ss_hot
   and 1.6 GHz. It was replaced by the rising-edge prediction.

Prediction too slow at 1.8 GHz
   Cell 1's state arrived late. Cell 1 is now built like cell 0, with low-threshold NMOS,
   larger devices and a stronger clock driver, and its outputs feed the fb flip-flop
   directly.

The bench's check loop ran zero times
   ngspice vectors made before a tran stay with the old plot. They are defined after the
   tran, and the bench fails when fewer than 80 intervals are checked.

2.5 PFD and window detector
---------------------------

A flip-flop stayed set after reset
   The reset pulse ended before the master latch cleared while its clock was still
   high. The master's feedback gate takes reset directly, and reset releases through a
   weak pull-up that stretches the pulse.

Reset delay spread beyond 120 to 250 ps
   A reset loop of gates alone spread 2.0 to 2.2 times between ss_hot and ff_cold. Part
   of the delay now comes from a resistor into a gate, and the outputs turn on late, so
   the spread is 1.65.

UP pulses too short with fb leading at ss_hot
   Charge on the stack nodes bypassed the reset resistor in the detect gate's pull-up.
   The resistor moved after the gate output.

A zero-phase comparison kept the previous result
   The result latch was enabled only while exactly one of UP and DN was high. It is now
   enabled while either is high.

rise sampled wrong
   Between a reference edge reaching the window and UP arriving from the PFD (about
   0.9 ns), rise could be taken wrong. The prediction uses a reference delayed longer
   than the PFD's own delay.

Update before a fb-leading comparison was decided
   At ss_hot the PFD and window took about 1.1 ns, so the update could come first. The
   verdict is now one gate from UP, and the update delay was raised to about 3.65 ns.

Window set by an RC from vdd spread too far
   The kit's resistor and capacitor corners move together, so an RC from vdd spread
   1.77 to 1 between ss_hot and ff_cold. The window timer is a MIM capacitor discharged
   by a mirrored bias current, which holds within 5%.

A flip-flop set at power-up shifted every pair by a cycle
   Both benches start with a zero-phase comparison that clears it.

Control-language traps
   compose reads "0.5 -0.5" as a subtraction, and < and > in let redirect. Offsets are
   stored plus 10 and comparisons use gt and lt. signoff voids a run on a measure that
   finds nothing, so the check that seq toggles once uses min and max.

2.6 Loop bench
--------------

vctrl drifted while the pump was disabled
   In the whole run at tt, vctrl left its preset of 0.776 V and settled near 0.90 V
   within 50 ns of the start. The pump and filter were not at fault. gmin stepping
   brought the whole deck to a half-rail solution (ladder taps at 0.88 to 0.92 V,
   buffered logic levels at 0.85 V, C1's node at 0.90 V), and the .ic on vctrl alone
   then relaxed into C1 through R in about 13 ns. Three causes were found in short runs
   at tt and ss_hot: an unknown logic output reads as half rail through the dac_bridge
   unless out_undef is set, Newton fails on the whole deck even with every logic input
   at a rail because the output buffer and the divider's dynamic nodes float with a
   static clock, and at ss_hot the replica amplifier has a second operating point with
   its idle node at 1.355 V. Every transistor deck now starts from a state built node by
   node from two transient operating points (20 ns of the whole deck for the ring,
   divider and buffers, 500 ns without them for the bias, ladder, detector and pump),
   with vctrl, C1's node and the idle node set to the claimed voltage, and the ring
   warmed up for 150 ns. With the pump disabled vctrl then holds within 2.44, 2.37 and
   2.10 mV over 300 ns at tt, ss_hot and ff_cold (hold bench, signoff sim on the
   schematic), and each run prints the ladder taps, vctrl and C1's voltage at its start.

The whole loop is slow on transistors
   About 1,000 transistors take 33 ms a time point, and 15 to 20 ms with device bypass
   and KLU. The edges of the divider, detector and pump hold the step near 60 points a
   nanosecond whatever the maximum step, so a behavioural ring and divider save little.
   The settling run, without the ring and divider but with 3,317 circuit equations,
   spends two thirds of its time loading the device models. In 15 ns of the jitter
   run's deck at tt (the CI run's deck, run again with ngspice's rusage) the whole deck
   took 3.25 Newton iterations a point and spent 31 of its 45 seconds loading the
   devices. Looser tolerances (reltol 2e-3, or abstol 1e-10 with vntol 1e-5) or the
   gear method saved at most 7% on four such runs side by side, so they are not used.
   The settling deck took 5.5 iterations an accepted point, with a quarter of its
   points rejected, in 100 ns of its aim run at tt.

The loop bench takes over 90 minutes a corner in CI (open)
   The bench makes the two runs of the architecture's section 7. In signoff sim runs on
   the schematic at ss_hot and ff_cold, alone on the machine, its parts took 1.2 to 1.4
   minutes for the band search, 3.2 to 3.5 for the start states, 2.1 to 2.4 for the
   whole deck's ring curve, 2.7 for the settling run's aim, 12.5 to 15.0 for the
   settling run, 7.8 to 8.1 for the correction and 40.8 to 42.4 for the jitter and step
   runs side by side, 70.5 and 75.5 minutes in all. In the CI run of the earlier tree,
   beside the other benches, it took 92.5, 92.4 and 86.7 minutes at tt, ss_hot and
   ff_cold. The jitter and step runs need 30 reference cycles at 200 steps a VCO cycle,
   which is about 105,000 points each at 19 to 21 ms a point, so they alone take most of
   the 50-minute budget.

   The first three correction runs now start beside the aim and settling runs, centred
   on the ring curve's lock voltage, because they need nothing from the settling run.
   After it, three runs with the reference at the settled phase and the closed-loop start
   run go side by side, and a fourth or fifth correction run follows only when none of
   the three reaches 0.01%. In a signoff sim run of all three corners side by side the
   tt bench took 1.36 minutes for the band search, 4.16 for the start states, 2.20 for
   the ring curve, 16.20 for the settling run with the correction runs beside it, 5.66
   for the placed correction runs and 40.81 for the jitter and step runs, 70.4 minutes
   in all, with the machine shared by eight to twelve ngspice processes. A run of the
   aim beside the start states, with the band search's straight line for the ring, was
   tried in the same run and dropped, because the feedback edge that takes the new ratio
   moved by one and the settling run then began 4.6 ns away from the reference rather
   than the aimed 4.1 ns.

   Without device bypass (below) the jitter and step runs took 26 ms a point, and the
   loop bench took 95.0, 92.7 and 96.5 minutes at tt, ss_hot and ff_cold in the CI run of
   this tree. Its parts at ss_hot took 2.6 minutes for the band search, 5.5 for the
   start states, 3.5 for the ring curve, 5.9 for the aim, 19.9 for the settling run
   with the first correction runs beside it, 7.0 for the placed correction runs and the
   start run and 48.1 for the jitter and step runs.

   A deck without a .save line keeps every node voltage at every point, about 28 kB a
   point for the whole deck, so a jitter run holds near 3 GB. Keeping only the table's
   columns was tried on 20 ns of the hold bench's deck at tt (schematic, 5.88 ps step,
   device bypass off, 3,420 points). Alone it took 33.3 against 34.2 s, and six copies
   side by side took 45.2 against 44.7 s each, so the stored vectors cost memory but
   not time, and the decks keep every vector. The same runs put the whole deck at 10
   ms a point alone and 13 ms with six side by side on this machine, against 26 ms in
   the CI run above, so the bench's time in CI depends on the host as much as on the
   deck.

   Three attempts on the bench's time are recorded: the two-run bench as first built
   (86.7 to 92.5 minutes a corner in CI), the correction runs beside the settling run
   with three placed runs after it (70.4 minutes alone, with device bypass), and the
   stored vectors above. The jitter and step runs alone need 2 × 102,000 points at 200
   steps a VCO cycle over 30 reference cycles, which at the 13 ms a point measured with
   six runs side by side is 22 minutes, and the parts before them took 29.6 minutes
   alone and 44.4 minutes in CI (the ss_hot figures above). The 50-minute budget
   therefore needs fewer devices in the whole deck or a faster host.

   The CI run of the tree with the drawn pump (fresh clone, empty HOME) ran on such a
   host. The loop bench took 44.8, 43.6 and 44.2 minutes at tt, ss_hot and ff_cold, with
   17.0 to 17.4 minutes for the jitter and step runs side by side, and the whole of CI
   took 62 minutes, so both budgets are met there. The bench's schedule is the same as in the
   runs above, and the host's speed made the difference.

   That tree's CI did not finish within two hours on the host that runs the project's
   CI, so that host is at least 1.9 times slower, and the figures above leave little
   margin. On the machine used here the whole deck took 13 ms of CPU a point (the tt
   jitter run, alone with a few other runs), against 9.7 ms in that CI run. Four
   changes cut the sign-off's time without changing what any bench measures. The drift
   bench loads ck with the divider's input buffer (section 2.9). The three placed
   correction runs sit 1.8 times the residual limit apart in frequency, so their
   windows touch and a fourth run is needed only when the first line misses by more
   than about 0.028% (at tt it had missed by 0.011% and taken a fourth run). Benches
   other than the loop bench run at nice 5, so the loop's locked runs keep their cores.
   The drawn pump's configuration signs off beside the loop's. The CI run of this tree
   took 66 minutes with the noise and flow benches added, and the loop bench 46.5, 46.3
   and 47.0 minutes at tt, ss_hot and ff_cold.

   In that run the loop bench wrote its first file 11 minutes after the sign-off run
   started, once the ring, model and pump jobs (the pump's 20 samples included) had
   run, so signoff appears to start its jobs in the order of the locked rows, up to its
   job count. A larger job count (signoff run -j), with the other benches' time-outs
   raised to suit, would start the loop's three corners at once and leave their
   priority to the nice levels. It was not tried.

Locked runs started with the bandgap unsettled
   After the bandgap change of section 3.3 a signoff sim of the loop bench locked at
   every corner, but dj_pp_ps read 4.02, 42.39 and 2.64 ps at tt, ss_hot and ff_cold
   (1.45, 14.81 and 1.39 in the CI run before), and at ss_hot vctrl rose by 7.3 mV
   through the jitter run while the phase error swung by 150 ps. The start states'
   quiet run ended at 500 ns, when the bandgap's inputs were still 9.7 mV apart and its
   mirror gate 20 mV from its final level, so the pump's reference drifted by 6 mV
   through the locked runs. The longer mirror devices slowed the bandgap's start-up
   from about 0.4 to 0.8 us (bias bench, tt). The quiet run's transient operating point
   of the ss_hot deck, run to 0.5, 1.0, 1.5 and 2.5 us, left the inputs 9.68, 0.10,
   0.49 and 0.44 mV apart, so the quiet run now lasts 1.5 us.

The locked runs started away from the transistor deck's own phase (open)
   Attempt 1. In the CI run of the earlier tree the step run met its half-step, hold,
   window and count conditions at every corner, and model_error_pct was 5.89, 7.17 and
   3.08% at tt, ss_hot and ff_cold. locked was 1 at ff_cold only. At tt and ss_hot the
   jitter run's phase error kept moving through the window (from +23 to -187 ps over 30
   cycles at ss_hot), its removed slope was -0.0205 and -0.0322%, and one comparison
   near the step's zero crossing had a charge of the wrong sign. dj_pp_ps was 37.67,
   35.67 and 27.28 ps. The phase error grew by 33 and 35 ps over the first reference
   cycle of those jitter runs, and the narrow loop then pulled it back over R·C1 (0.65 to
   0.87 us), longer than the run.

   A vctrl load missing from the settling run's behavioural ring was suspected first
   and is not the cause. With 0 V sources in series with the ring's and the pump's
   vctrl pins in 42 ns of the CI run's tt jitter deck, the ring drew 0.9 nA and the pump
   19 nA between pump pulses, and the pump is the same in both runs.

   Attempt 2 placed the reference by the closed deck's own start. A 43 ns closed-loop
   start run from the locked runs' state reads where the third comparison lands, and
   every reference edge of the jitter and step runs is moved by its distance from the
   settled phase. In a signoff sim run of all three corners (schematic, device bypass
   on) the move was -5.7 ps at tt, but the jitter run's phase error still grew by 21 ps
   over its first cycle, where the start run's had grown by 4.4 ps. Its removed slope
   was -0.0165%, dj_pp_ps 22.61 and model_error_pct 4.46, and locked was 0. The same
   start in a short and a long run differed by far more than the shift, which led to
   the bypass runs below.

   Attempt 3 makes the correction, start, jitter and step runs without device bypass and
   limits the start run's move to 20 ps. In the CI run of this tree (schematic, the
   pump's unit current from the bandgap of section 3.2) locked was 1 at tt and ff_cold
   and 0 at ss_hot, with removed slopes of +0.0074, +0.0170 and -0.0027% and moves of
   +6.3, -16.0 and +8.5 ps. dj_pp_ps was 6.27, 20.26 and 2.44 ps and model_error_pct
   3.87, 5.95 and 2.37%. At every corner the step run met its half-step, hold, window,
   count and charge conditions. At ss_hot the start run's first comparison came 9.1 ps
   from the settled phase of 21.3 ps and its third 16.0 ps from it, and the jitter run
   still drifted by +0.017%, so lock_corners and deterministic_jitter stay pending at
   ss_hot after three attempts.

   In the CI run of the tree with the class-AB replica output and the drawn pump, whose
   extracted netlist every bench now simulates, locked was 1 at every corner. The
   removed slopes were +0.0032, +0.0099 and -0.0025% and the start run's moves +8.2,
   +0.5 and +9.2 ps at tt, ss_hot and ff_cold. dj_pp_ps was 1.45, 14.81 and 1.39 ps and
   model_error_pct 4.88, 7.77 and 4.61%, and the step run met every condition. The
   slope at ss_hot lies just inside its limit. Two things changed in the pump between
   attempt 3 and this run, the replica output and the extracted netlist in place of the
   schematic with wire estimates, and the runs made do not separate their effects.

The judging step read before the run's start (mended)
   With the reference's first edge 0.28 ns into the locked runs at tt, the filter
   charge was sampled 2 ns before it, outside the waveform, and the bench failed after
   its runs in the CI run. The first sample is now taken no earlier than the run's
   start.

The ring kept slowing through the locked runs (mended)
   The quiet start-state run had no load on the ring's bias line, and the bias
   generator re-settled to the ring's load for longer than the 150 ns warm-up, so the
   ring slowed by 0.13% over the 40 ns of a correction run at ss_hot and the jitter run
   had to pull vctrl up by 7 mV. The quiet run now keeps the ring's bias diode on that
   line. The correction runs then lay on a line (849.42, 850.31 and 851.39 MHz for
   -4, 0 and +4 mV at ss_hot) and reached 0.0055, 0.0012 and 0.0032% at tt, ss_hot
   and ff_cold.

Device bypass moved the locked runs' phase by 10 ps a cycle
   The first 43 ns of the tt jitter run's deck from the CI run, run again alone, read
   its three comparisons at 15.09, 24.31 and 28.32 ps with device bypass and at 15.06,
   24.80 and 17.82 ps without it, and the same deck run to 86 ns read the same figures
   to the hundredth in either mode. The CI run's own run of that deck, to 610 ns with
   bypass, read 48.3 ps at its second comparison. That third figure is not explained by
   the stop time alone, because 43 and 86 ns agree, and its cause was not found in the
   runs made so far. Bypass reuses a device's last evaluation while its
   terminal voltages move less than the tolerances, and over a few cycles those reused
   currents move the ring's phase by about 10 ps, as much as the 20 ps limit on the
   deterministic jitter allows for everything. The correction runs, the closed-loop start
   run and the jitter and step runs are therefore made without device bypass. In 15 ns
   of the same deck, four runs side by side, that cost 18% more time a point (50.6
   against 42.8 s), not the 2.5 times that an earlier comparison on a longer run had
   suggested. The start states, the ring curve and the settling run keep bypass,
   because their results are corrected by the runs that follow.

Device bypass scatters the ring's open-loop frequency
   The correction runs read the ring 0.02 to 0.06% apart for offsets that should have
   given a straight line, and did not converge at tt in five runs. The same 100 ns run
   at tt without device bypass gives a smooth frequency (851.14 falling to 850.43 MHz as
   the ring finishes warming), where with bypass it wanders by 0.03% between 20 ns
   windows and reads 0.06% higher. A tighter truncation tolerance changed nothing.
   Without bypass the transistor runs cost about 2.5 times as much, which the budget
   does not allow, so the correction fits a line through every run, places the
   reference at the settled phase once the first three have run, and starts the locked
   runs from the closest run when none reaches 0.01%. A start that is 0.02% off makes
   the narrow loop pull the ring in over its slow time constant (R·C1, 0.65 to 0.87 us),
   which the jitter run's removed slope and time-interval error then show. With the
   ring's bias line mended (above), every correction of the CI run reached 0.01%.

The band sweep stalled
   A vdd ramp from 0 V with the divider as load forced tiny steps. The sweep starts
   from the operating point with the ring kicked, searches the bands by halving, and
   measures eight periods in 25 ns.

The band search failed on a slow band at ss_hot (mended)
   The search timed nine rising edges in a 20 ns plateau, so a band below 450 MHz at
   0.85 V (band 11 at ss_hot) left the measure without its last edge, and ngspice's
   error stopped the bench. It now times five edges, which fit down to 250 MHz, slower
   than any band at 0.85 V.

A loop deck ran without its logic (mended)
   Run by signoff sim without make, the settling deck found no Icarus image and d_cosim
   went on with no inputs or outputs, so the pump was never enabled and the bench failed
   later with a misleading message. The deck writer now fails at once on a missing
   image, and the run fails on the shim's open or count-mismatch messages.

The first comparison was aimed at the wrong edge
   The shift that aims the first comparison wrapped at 10 ns, which is right for the
   wide gear only. It wraps at the spacing of the compared edges, 20 ns in the narrow
   gear.

The deterministic jitter hid a walk behind a fitted slope (mended)
   dj_pp_ps was the peak-to-peak error after a best-fit line through the output edges
   had been removed, so any constant frequency error read as zero. A clock 0.0099%
   fast walks 39.6 ps over the 20-cycle window and read 0.00 ps. The figure is now the
   error of clk_out against the ideal grid of period 1/(N f_ref), anchored to the
   window's first reference edge, with only its mean removed. The walk of a fitted
   slope over the window is printed beside it as dj_walk_ps and never removed, and
   locked is 0 when it exceeds 2 ps. tests/test_measure_jitter.py holds the 0.0099%
   clock to 39.6 ps. Read this way, the jitter runs of the CI run of the tree before
   gave 13.0 to 15.0 ps, almost all of it the walk of their removed slopes of -0.0033 to
   -0.0039%.

The locked runs started away from steady state (attempt 1 of a steady start)
   The locked runs now start at the closed deck's own zero-charge phase. Three
   two-cycle charge runs of the held closed deck, side by side, read the net charge of
   the second comparison against its phase error, and a straight line gives the zero
   (benches/chargeruns.py). The first comparison carries the snapshot's restart
   transient and is not used. A second round follows when the zero lies outside the
   three runs. The residual limit of the correction is 0.001%. Three runs placed 0.01%
   apart about the first line's level give a local line, and up to three aimed runs
   follow it. The charge runs go beside the first aimed run, at its level.

   In a signoff sim run at ss_hot (schematic with the extracted pump, the charge runs
   then at the centre level) the first aimed run read -0.00006%. The placed runs read
   0.07% below the early runs' line, because the reference, now at the settled phase
   rather than 5 ns, pulls the open-loop ring. That run's jitter run was stopped by the
   machine's memory (below) and its two decks were run again alone with the same
   state. They gave dj_pp_ps 3.83, dj_walk_ps -3.00 and model_error_pct 8.38 (judged
   by the bench's own judge with the run's printed model parameters), and the step
   run met every condition. The walk exceeds its 2 ps, so locked would read 0 there.
   The phase error ran 28.0, 16.5, 10.6 and 8.3 ps over the first four comparisons,
   then rose to 19 ps by comparison 16 and crept by 0.15 ps a cycle to 20.8 ps. vctrl
   rose 2.1 mV above its start within five cycles while C1 moved by 0.3 mV, so the
   transistor deck holds vctrl about 2.5 mV above C1 at the sample point, against the
   0.45 mV offset taken from the settling run's behavioural ring. That offset is the
   cause of the remaining transient, and the next attempt takes it from the charge
   runs' own vctrl. In a signoff sim run at tt the restructured correction reached
   -0.00004% with its first aimed run and the charge runs found the zero at 10.24 ps in
   their second round, against 25.78 ps in the settling run. That run was stopped
   before its jitter run, to leave the machine to the CI run.

   In the CI run of this tree every correction reached the limit with its first aimed
   run (-0.00004, -0.00006 and -0.00011% at tt, ss_hot and ff_cold), and the charge runs
   put the zero at 10.24, 29.76 and -16.11 ps, against 25.78, 31.88 and 9.24 ps in the
   settling runs. The jitter runs still ran slow through their windows, by 0.0042,
   0.0035 and 0.0051%, so dj_walk_ps read 16.57, 14.05 and 20.16 ps and locked is 0 at
   every corner. dj_pp_ps read 16.02, 13.66 and 18.93 ps, which meets the 20 ps limit,
   and model_error_pct 6.80, 6.14 and 6.09%. The step run met its half-step, hold,
   window, count and charge conditions at every corner. The zero of the second
   comparison is therefore not the steady phase: that comparison still carries the
   vctrl step of the restart, and the charge of the first comparisons ends in C1, which
   the narrow loop removes only over R C1 (0.65 to 0.87 us). The ss_hot probe above,
   started 6.8 ps later against the same zero, walked -3.0 ps, so the walk follows the
   start phase closely. The next attempt sets the start's vctrl offset from the closed
   deck's own charge runs, reads the zero from a later comparison, and places the
   reference so that the charge runs' first two comparisons agree.


The locked runs started away from steady state (attempt 2)
   The open-loop correction runs and the charge runs are replaced by shots of the held
   closed deck (benches/steadystart.py). A shot runs four comparisons from a claimed
   start: the filter's charge level (C1 v1 + C2 v2) / (C1 + C2), the offset of vctrl
   above C1, and the reference delay. It is judged on its last two comparisons, by the
   drift of the phase error from one to the next and by the net charge of the last. A
   steady start has both at zero. The first shot at the ring curve's lock voltage
   gives the level that removes its drift at the ring curve's gain. Three shots side
   by side about that level give the slopes of drift and charge against level and
   delay, and Broyden's method steps from shot to shot, each starting at the offset
   that the last ended at, until a shot is within 0.12 ps a cycle and 0.06 fC. The
   shots need only the ring curve, so they run beside the model parameter runs and
   the settling run. The jitter run starts from the chosen shot's start and is that
   shot continued, so its window opens after comparison 2 and it runs 22 reference
   cycles instead of 30. The step run keeps its 30 comparisons, and past the jitter
   run's end its baseline is the jitter window's mean, which the walk limit keeps
   within 2 ps of the truth.

   Each restart drops vctrl by about 1.2 mV within 0.6 ns while C1 does not move, and
   the phase error settles by 3 to 4 ps over the first two comparisons. This is why
   the first two comparisons are not judged. In a probe at tt (the bench's own code on
   the tt start states of the CI run of the tree before, schematic with the extracted
   pump) the first shot ran 25.4 ps a cycle fast at 0.8448 V, and the sixth
   (0.839791 V, offset -0.241 mV, phase error 10.1 ps) read -0.106 ps a cycle and
   -0.021 fC. The slopes from the three shots far from lock gave no drift for a
   change of delay, while near lock it is about -0.23 ps a cycle per ps, so fixed
   slopes stepped back and forth and Broyden's update is used. The jitter and step
   runs from the sixth shot's start gave dj_walk_ps -0.38, dj_pp_ps 2.60 and
   model_error_pct 5.93, and the step run met every condition. The phase error of the
   jitter run stayed within 10.1 to 12.6 ps over its 22 comparisons.

   The whole bench at ff_cold (signoff sim, schematic with the extracted pump) reached
   0.002 ps a cycle and -0.010 fC with its seventh shot, at a phase error of -16.1 ps
   (the charge runs of attempt 1 found -16.11 ps there). Its jitter run still walked
   -4.54 ps, with dj_pp_ps 6.51 and model_error_pct 4.88. The phase error rose by 6 ps
   over comparisons 3 to 12 and then fell by 0.2 ps a cycle. The divider's delay from
   ck to fb stayed at 258.27 ps within 0.02 ps, and the net charge followed the phase
   error at the pump's 45 uA. The ring itself sped up: against its gain and the mean
   of vctrl in each cycle, its period fell by a further 0.13 ps over comparisons 0 to 3
   and by 0.06 ps after them, a settling over three to four reference cycles that a
   four-comparison shot cannot see. The ring's nodes start from the warm-up at the band
   search's level, 6.3 mV above the shots' level at ff_cold (5 mV at tt, where the
   same bump was 2.4 ps), and in a probe run the ring's degeneration node moved by
   0.9 mV a cycle. The next attempt warms the ring at the shots' level before the last
   shots.

   A probe of the same deck with its stop time at 130 ns instead of 89 or 460 ns put the
   first feedback edge 23 ps earlier and ran the ring 0.27% fast from the start, with or
   without the save list. The jitter runs at tt and ff_cold repeated their shots'
   comparisons to 0.01 ps, but a run of another length can start the ring elsewhere.
   The cause was found in attempt 3: the probe ran outside signoff, without its ngspice
   settings, and the stop time played no part.

   In the CI run of this tree the shots took seven, eight and seven runs at tt, ss_hot
   and ff_cold (ss_hot ended at -0.045 ps a cycle and -0.075 fC, outside the charge
   limit, and started from its best shot). dj_walk_ps read -0.20, -0.70 and -4.54,
   dj_pp_ps 2.37, 5.42 and 6.51, and model_error_pct 5.92, 6.48 and 4.88. locked is 1 at
   tt and ss_hot and 0 at ff_cold, so lock_typical is met and lock_corners stays open.
The locked runs started away from steady state (attempt 3)
   Probes outside signoff read another circuit. signoff gives every bench's ngspice a
   start-up file of its own (build/signoff/NAME/spice/.spiceinit) that selects the
   HSPICE compatibility mode (ngbehavior=hsa), and a probe run of a bench's deck by hand
   reads none. The ff_cold jitter deck of the CI run of the tree before, run by hand,
   put the first feedback edge 23.6 ps earlier and ran the ring 0.28% faster than in CI;
   with signoff's start-up file it repeated CI's run to the picosecond. That is the 23 ps
   and 0.27% of the stop-time probe above, and the probe run that showed the
   degeneration node moving 0.9 mV a cycle was of the same kind, with the loop pulling
   vctrl down after the faster ring. Probes now run with signoff's start-up file.

   Read against the mean of vctrl in each feedback cycle (4.4 ps a cycle per mV), the
   ring's period in the jitter runs is long in the first feedback cycles and follows
   vctrl from about the sixth. The start drops vctrl 0.6 to 1.2 mV below C1 within
   0.6 ns, and vctrl recovers over two to three reference cycles; the ring follows
   vctrl about 1.7 reference cycles late (the excess period over five cycles divided by
   the rise of the cycle's mean vctrl), the divider's delay from ck to fb staying within
   0.04 ps. A shot judged on comparisons 2 and 3 takes the tail of that for drift and
   sets vctrl low; once the tail is over the ring runs fast, and the filter's slow mode
   (R C1 near 490 ns at ff_cold) carries a net charge of -0.3 fC a cycle through the
   jitter window, which the window reads as a walk. In a run of the same deck the bias
   generator's pbias fell by 40 uV over the first four cycles, and the warm-up's end
   left ibn_ring 25 uV above the quiet run's value.

   Two variants were run as whole benches at ff_cold and tt (signoff sim, schematic
   with the extracted pump), each with the bias generator's own nodes taken from the
   warm-up's end with the ring's (in a run of the deck this shortened the long periods
   of the first three cycles by a quarter to a half):

   ============================================ ====================== ======================
   Variant                                      ff_cold                tt
   ============================================ ====================== ======================
   five comparisons a shot, judged on 3 and 4,  7 shots, reached;      7 shots, reached;
   every shot at zero offset                    walk -2.63 ps,         walk -7.53 ps, C1 0.35
                                                dj_pp 3.53 ps          mV above steady state
   six comparisons, judged on 4 and 5, offset   8 shots, not reached   8 shots, not reached
   carried from the last shot                   (0.161 ps, 0.037 fC);  (-0.335 ps, 0.162 fC
                                                walk -2.38 ps          best); walk -7.79 ps
   ============================================ ====================== ======================

   model_error_pct read 4.78 to 6.27% in all four runs. Judging later shrinks the
   restart's share of the drift, but with the offset carried the Broyden steps
   converge by about a third a shot on six comparisons, and with the offset fixed the
   level and delay leave the filter's slow mode free. Neither is better than attempt 2
   at all three corners, so the tree keeps attempt 2's shots and warm-up, and
   lock_corners stays open after three attempts with attempt 2's -4.54 ps at ff_cold.
   A start that holds the slow mode needs the offset as a third unknown of the search,
   judged by a third residual such as the change of the quiet offset over the judged
   comparisons, and a restart without the 0.6 to 1.2 mV drop of vctrl.

The warm-up ended with fb high (mended)
   On the low-noise ring the loop bench at tt read locked = 0 with a walk of -1511.6 ps
   and model_error_pct 28.79. A 45 ns probe of the first shot's deck, with the PFD
   nodes printed, found the cause in the start state. The ring, divider and fb come
   from the 150 ns warm-up, the PFD's nodes from the closed deck's quiet run, in which
   fb is held low. The divider's output is high for about 2.5 ns of its 20 ns cycle,
   and this warm-up happened to end inside that pulse, so the PFD took fb's level at
   the start as a feedback edge: DN stayed on to the first reference edge at 19.1 ns
   and vctrl fell from 0.865 to 0.634 V in every shot, and the search for a steady shot
   stepped the level by 45 mV without converging. The power bench had met the same
   hazard as a feedback edge 0.156 ns into its placement run. The warm-up now ends
   just after a falling feedback edge: a first run of the warm-up deck 25 ns longer
   keeps fb alone, and the warm-up then runs to 0.1 ns past the point where fb has
   fallen below a tenth of vdd after its first falling edge past 150 ns. The first
   feedback edge of every later run then comes a whole low phase after its start
   (17.47 ns at tt), and the power bench no longer needs a second warm-up.

The floor line relaxed through the locked runs (mended)
   With the warm-up mended, the loop bench on the low-noise ring (signoff sim,
   schematic with the extracted pump) locked at tt with a walk of -0.96 ps, but walked
   -4.70 ps at ss_hot and +5.41 ps at ff_cold, and dj_pp_ps read 11.77, 20.35 and 5.98
   ps, against 2.37 to 6.51 on the first ring. The jitter runs' mean vctrl per
   reference cycle rose about 19 uV a cycle over the window's last ten cycles. A 120 ns
   probe of the tt jitter deck with the floor's nodes printed (signoff's start-up
   file) found the floor's gate line 0.527 mV above ibn_ring at the start, relaxing by
   about 0.6 uV every 10 ns, the rate of a 0.5 mV offset behind the filter's 6 us. At
   the floor's 14.6 times the V-to-I stage's gain that is the 19 uV a cycle. The line
   starts at the quiet run's ibn_ring, which is its level at DC, but the warm-up starts
   the ring's chain from the running snapshot, taken before the bias has started, and
   the chain's first settling coupled into the line through the six floor devices'
   gates: 0.47 mV by the warm-up's end at tt and at ss_hot. The start state now puts
   the line back at ibn_ring after the warm-up, its steady level, since it carries no
   current on average once settled.

The restart kicks vctrl from the filter's and the pump's inner nodes (mended)
   On the low-noise ring and the narrow-gear pump, with the floor line mended, the
   loop bench (signoff sim, schematic with the extracted pump) walked -7.33 ps at tt
   and -7.76 ps at ss_hot and -0.72 ps at ff_cold, so it locked at ff_cold alone.
   None of the three searches reached the shot limits in eight shots, and every shot's
   first comparison carried -0.5 to -1.3 fC. A 120 ns probe of the tt jitter deck
   (signoff's start-up file) found vctrl falling 3.0 mV below its start within 0.3 ns,
   about 4 fC on C2, and recovering over the next 60 ns; a 0.5 ns run of the same
   deck saving every node found the cause. The start state claims vctrl, C1 and the
   replica's idle node at the shot's level (0.8640 V at tt), but every other node comes
   from the closed deck's quiet run at the band search's level: the filter's midpoint
   and its resistors' body nodes started at 0.8904 V and fell 24 to 30 mV in the first
   0.5 ns, and the pump's Miller nulling nodes (czn, czp and their resistors' bodies)
   15 to 17 mV, each pulling charge out of vctrl. The chosen tt shot had also started
   1.73 mV off the offset it ended at; the shot search now counts that change as a
   third residual (at most 0.1 mV) when it chooses the shot. With that choice the same
   shots gave a walk of -0.76 ps at tt (locked, dj_pp_ps 5.57) and -6.48 ps at ss_hot
   (dj_pp_ps 18.08), and ff_cold kept its shot. The closed deck's quiet run is now
   repeated 20 mV higher beside the first, and every quiet node moves from the quiet
   run's level to the claimed one by its slope between the two runs. The idle node
   keeps the replica amplifier's offset that way (0.8 mV at ss_hot) instead of starting
   at vctrl. The filter's midpoint and its resistors' body nodes are placed along the
   series path between the claimed vctrl and C1. With that alone the loop bench at
   ss_hot (signoff sim, schematic with the extracted pump) still walked -7.05 ps.

The ring's V-to-I source node kicked vctrl at every restart (mended)
   A 16 ns run of that ss_hot jitter deck saving every node (signoff's start-up file)
   still found vctrl 3.0 mV below its start within 0.3 ns. The pump's and the filter's
   nodes now moved by less than 3.3 mV with vctrl itself, but the ring's V-to-I source
   node (deg) fell from 290 to 258 mV within 0.5 ns and pulled vctrl down through the
   gate's capacitance. The ring's nodes come from the warm-up, which runs at the band
   search's level, and the ring curve then put the lock voltage 35 mV lower (0.815
   against 0.781 V at ss_hot). The ring is now warmed a second time from the first
   warm-up's state at the ring curve's lock voltage, for 60 ns and to just after a
   falling feedback edge, in the shots' thread beside the model parameter runs and the
   settling run. The loop bench at ss_hot (signoff sim, schematic with the extracted
   pump, at 100 steps a VCO cycle, section 2.9) then locked: dj_walk_ps 1.23, dj_pp_ps
   3.13 and model_error_pct 15.66, against -4.72, 13.06 and 15.25 from the same shots
   without the second warm-up. Its eight shots still did not reach their limits, and
   the best ended at -0.41 ps a cycle and -0.21 fC.

The shots swung about the steady start (mended)
   With the trim target of section 3.4 (code 4 at N = 17) the loop bench (signoff sim,
   schematic with the extracted pump) locked at tt and ss_hot but walked -5.95 ps at
   ff_cold (dj_pp_ps 9.76). Its eight shots did not reach their limits, and the last
   four swung about the solution (drift -2.50, -2.82, -2.94 and +1.79 ps a cycle). Each
   shot started at the offset that the one before ended at, which moved by up to
   1.7 mV from shot to shot, and the slopes of drift and charge against level and delay
   did not see that change. The search now solves for level, offset and delay
   together: four shots side by side about the first shot's correction (the base and a
   step of 1 mV of level, 0.5 mV of offset and 15 ps of delay) give a three by three
   slope matrix against drift, net charge and offset change, and Broyden's method then
   steps from it, to at most nine shots. The round of four runs takes the wall time of
   the round of three before.
   On this tree, with the pump's replica stack of section 6.1, the loop bench (signoff
   sim, schematic with the extracted pump) locked at every corner. The ss_hot search
   reached its limits in seven shots, tt and ff_cold ended after nine at -0.52 and
   -0.69 ps a cycle and -0.10 and -0.16 fC. dj_walk_ps read -0.39, 0.85 and 1.18,
   dj_pp_ps 1.32, 1.99 and 1.77, and model_error_pct 15.14, 16.01 and 12.76 at tt, ss_hot
   and ff_cold, in 73.9, 67.3 and 74.6 CPU-minutes.

Six locked runs side by side ran the machine out of memory (mended)
   A deck without a save command keeps every vector, about 28 kB a point, so each
   jitter or step run grew to about 4 GB. With the loop's rows first, the three loop
   benches reach their locked runs together, and in a CI run of the tree before, on
   this machine with two more runs beside it, the kernel killed the tt step run and
   two other jitter runs. The correction, charge and locked runs now save only their
   table's columns and the start state's nodes, and a locked run then stays near
   1.1 GB. Keeping fewer vectors changes no solution (an earlier run of the hold
   bench's deck gave the same table either way).

The model comparison used the loop bench's own gain (mended)
   model_error_pct took K_vco from the loop bench's correction runs and the pump
   current from a run at the lock voltage, while the model rows take them from the
   model bench's block runs, whose ring sweep runs the ring about 1.5% slower than the
   whole deck. The loop bench now repeats the model bench's pump, filter and ring runs
   for its band and code (blockruns.py) and derives the parameters as the model bench
   does: the narrow gear's up and down currents at v_mid, R, C1 and C2 from the
   admittance, and the local slope of the band's curve at the lock voltage of the
   monotone cubic through its eight points. At ss_hot that gave 252.5 MHz/V at
   0.7806 V, against 257.5 MHz/V from the correction runs at 0.7385 V. The bench prints
   the parameters and names their source beside model_error_pct.

2.7 Calibration logic
---------------------

The trim ended early
   The step that stores the result fell into its default branch after the third
   operation, so the trim finished too soon and gave code 0 for 3. The final step has
   its own branch.

The multiplier lost the sign
   A comparison of the shifted multiplier with all ones made the expression unsigned,
   so the shift was logical and the sign bit's partial product was added instead of
   subtracted. A testbench case on random fits against real arithmetic caught it. The
   top bits are now tested directly.

The trim missed 20 ns at the slow corner
   A Yosys and OpenSTA estimate at ss_100C_1v60, without placement, gave 23.6 ns through
   a 30-bit ripple adder with decoded add and subtract control. The fit terms saturate,
   the adder is a 25-bit carry-select, the controls are registered, the divider is
   non-restoring and the factor 225 is folded into the thresholds. The estimate now has
   5.7 ns of slack. The flow has not been run.

The error bits showed only part of the time
   With a dead ring the bits were cleared at every restart. They now hold until the
   next trim result.

2.8 Model and model bench
-------------------------

The model was too slow in Icarus
   Integrating the ring at every event cost 53 s for 400 us. The ring is linearised at
   each event, vctrl is still solved exactly, and unchanged controls are skipped, so a
   cold start with calibration takes about 2 s.

A relock wait was shorter than a calibration
   A step of N that leaves the band restarts calibration, which takes about 162 us. The
   relock runs are bounded like a cold start, and the kept band is printed beside each
   step.

The filter run did not converge at ff_cold
   With the ring instance loading vctrl, the operating point of the admittance run
   failed every method. The run loads vctrl with a 1.04 pF stand-in for the ring, and
   the model replaces it with the load that the lag runs measure on the ring.

The ring's lag read its own start
   A single run with the sine on vctrl read 7.1 to 9.7 degrees at ss_hot, depending on
   where the fit began, because the ring's frequency still drifted by 2 MHz over 500 ns
   after it started, as much as the sine moved it. Each lag is now the difference of
   two runs with the sine and the sine inverted, which read 7.6 to 7.9 degrees over the
   same fits. At 30 steps a ring cycle the lag then scattered by up to 2.5 degrees from
   one N to the next (CI run of the first tree with the lag runs), so the runs take 50.

The lag runs made CI too long
   With a pair of runs at every N on two workers, the model bench took 22 to 29
   minutes and 26 to 34 CPU-minutes a corner beside the loop benches, which it slowed
   to 94 to 103 CPU-minutes a corner. That CI run was stopped after 75 minutes in
   the pump's mismatch samples, with the hold, drift, bias and ramp rows and the
   faults check still to run. The pairs now run at N = 12, 15 and 18 on one
   worker, and the delay and load of the N between are interpolated. Measured at
   every N, the lag lay within 0.74 degree of that interpolation and at most 0.25
   degree above it.

Pump runs stopped on a small time step
   With a 20 ps step ceiling the pump runs failed at their stop time. A 50 ps ceiling
   gives the same currents within 0.1%.

Ring points read fast at 0.45 V
   The first ring runs began with a ramp and measured before start-up had settled, up
   to 8% fast. Each run now holds vctrl at its first level and waits.

2.9 Bench run time
------------------

Ring bench took 20 minutes a corner
   Three quarters of each run went to the divider's counting cells, which ck does not
   see: ck drives only the divider's input clock buffer. The bench now loads ck with a
   copy of that buffer, which tests/test_blockruns.py holds to the divider's netlist. A
   31 ns stretch of band 0 at tt took 26.8 s with the whole divider and 6.7 s with the
   buffer alone, and its operating point 4 s and 0.1 s. The plateaus, the time step and
   the eight-period windows are unchanged. After each 0.1 V step the ring settles with a
   time constant near 2 ns: in band 0 at tt the eight periods from 2.5 ns read 0.3 to
   0.4% below the frequency reached 12 ns into the plateau, so a shorter plateau or
   window would move every stepped point. A time step twice as long moved the points by
   -0.4 to -0.6%.

Ring bands ran twice for nothing
   ngspice's meas counts a rise that falls between the first two samples after td but
   takes its time from the next pair, which puts it before td. The bench read that as a
   missing period and ran the band again with longer plateaus (bands 13 and 15 at tt,
   band 11 at ff_cold). Such a rise is now measured again from one step earlier, and no
   band runs twice.

Model bench took 18 minutes a corner
   Its sixteen ring runs took 13 of the 18 minutes, each with the whole divider for its
   delay. Bands 7 and 8 keep the divider, since the mean of their delays lay within
   0.6 ps of the median over all sixteen bands at every corner, and the other fourteen
   load ck with the divider's input buffer, taken from the divider in the netlist.
   Levels, plateaus and time step are unchanged, for the reason given for the ring
   bench. The block runs use three ngspice processes, and the detector run, the longest,
   starts first. With tests/faults/filter_keeps_r.patch applied, pm_narrow at tt is
   48.7 deg and still fails.

Drift bench took 13 to 17 minutes a corner
   Each of its 28 band runs carried the whole divider as the ring's load. It now loads
   ck with the same copy of the divider's input buffer as the ring bench. At ss_hot
   (signoff sim, schematic) the bench took 4.5 minutes of wall time and 3.0 of CPU,
   against 16.7 minutes in the last CI run, and both lock voltages read the same to four
   places (0.5847 and 1.0334 V).

In signoff sim runs on the schematic, on the shared 8-core machine, the ring bench took
4.4, 3.2 and 4.5 minutes at tt, ss_hot and ff_cold (21.4, 18.6 and 24.4 in the CI run
before), and the model bench 4.0, 3.5 and 5.1 minutes of wall time (17.7, 17.6 and 18.8).
The ring points moved by 0.003 to 0.006% in the median and by at most 0.15%, the largest
in the bands that ran twice before, and the ladder taps did not change. The ladder
overlap at tt fell from 49.2 to 48.5% (band 15) and the largest K_vco/f at tt rose from
0.355 to 0.367 per volt (band 13), both in bands that ran twice before. The model rows
moved by less than 0.5%, except three. gain_error moved from 7.36 to 7.77% at tt and
from 22.92 to 22.41% at ff_cold, because a shift of 0.04% in one ring point near the lock
voltage moves K_vco by 0.4%. relock at ss_hot rose from 1.24 to 1.32 us, because the trim
code at N = 14 sits on a rounding boundary and fell from 4 to 3.

CI took over 60 minutes and did not halve its CPU (open)
   A CI run of the tree before, on this machine with other runs beside it, took 77
   minutes of wall time and 420 CPU-minutes without the tt loop bench's locked runs,
   which the kernel stopped when the machine ran out of memory (section 2.6). Its loop
   benches started after the pump's 20 samples, and each took 83 CPU-minutes, of which
   the jitter and step runs took 49 and the correction runs 20. The locked limits now
   list the loop's rows first, `make check` gives signoff a pool of the cores less two
   for the loop benches' own processes, every bench's time-out is at least three times
   its wall time in CI, and a pump sample no longer runs the ring for the spur, which no
   row reads under mismatch (0.35 CPU-minutes a sample). In the CI run of this tree the
   loop benches started first and took 46 to 52 minutes and 87 to 99 CPU-minutes a
   corner. The start at the zero-charge phase added three to six charge runs (5 to 13
   CPU-minutes), and the model parameter runs 1.3 to 1.5. The whole run took 69.5
   minutes and 465 CPU-minutes, and a second CI run of the same benches 79.4 minutes and
   527 CPU-minutes, so neither the 60 minutes nor half the CPU of the tree before is
   reached. The jitter and step runs alone, at 200 steps a VCO cycle over
   30 reference cycles, are 150 of the 465 CPU-minutes at the three corners.

CI still over 60 minutes, CPU cut by a tenth (attempt 2, open)
   The shots of the steady start (section 2.6) replace the correction and charge runs
   and run beside the settling run, the jitter run is 22 reference cycles instead of
   30, the ring curve's five runs go side by side, and the pump bench runs its ring gain
   run beside its charge runs. In the first CI run of this tree (which stopped the power
   bench at an import error, mended since) the loop benches took 45 to 48 minutes and
   80 to 84 CPU-minutes a corner, against 46 to 52 and 87 to 99 before. Their jitter
   and step runs took 31 to 34 CPU-minutes (50 to 53 before). The shots took seven or
   eight runs in five or six rounds, one after another, and kept the locked runs
   waiting 21 to 26 minutes after the ring curve, while the settling run beside them
   needed about 13. The faults check took 9.7 minutes after the rows. The second CI run,
   with the power bench mended, took 62.2 minutes and 413.6 CPU-minutes, against 69.5 and
   79.4 minutes and 465 and 527 CPU-minutes for the tree before. The loop benches took
   42.7 to 47.1 minutes and 74.8 to 81.7 CPU-minutes a corner, and the faults check 8.9
   minutes.
   The next attempt cuts the serial rounds of shots, which set the loop's wall time.

CI over 60 minutes, CPU not halved (attempt 3, out of reach)
   The pump bench now searches 0.85 V and then both ends side by side, each level in a
   session of its own and from a first guess (section 5.1), which took the nominal run
   at tt from 10 charge runs and 3.8 CPU-minutes to 6 runs, 1.6 CPU-minutes and 33 s
   (run by hand with signoff's start-up file, CI's tt netlists), and the block runs of
   the model bench use three workers (2.7 minutes at tt in signoff sim, against 4.8 in
   the CI run before). A CI run with all three levels side by side from the guesses
   alone took 54.4 minutes and 383 CPU-minutes, but the faults check failed: the
   planted pump fault's zero lies 1.4 to 1.9 ns out and the ends did not reach it. With
   the middle level first, the CI run of this tree took 61.7 minutes and 426.6
   CPU-minutes, the rows 52.8 minutes and the faults check 8.5. The six-comparison
   shots of attempt 3 of the steady start (section 2.6) would have added half again to
   the shots' CPU, and were not kept.

   Half of the tree before is out of reach without cutting the steps a cycle or the
   window. That tree took 465 and 527 CPU-minutes, so half is 233 to 263. The loop
   benches alone take 74.0 to 83.0 CPU-minutes a corner in CI: the jitter and step runs,
   22 and 30 reference cycles at 200 steps a VCO cycle, 39 to 44; the seven or eight
   shots 17 to 20; the settling run 6; the band search, start states and ring curve 8
   to 9. That is 236 CPU-minutes for the three, and the other benches, the pump's 20
   samples and the faults check add about 190. The rows run CPU-bound (392 CPU-minutes
   in 52.8 minutes on 8 cores), so the wall time follows the CPU, and 60 minutes is met
   or missed by a few minutes from run to run (54.4 and 61.7 minutes in the two CI runs
   above).

CI over 60 minutes (attempt 4)
   The shots and the locked runs now take 100 steps a VCO cycle instead of 200. From
   the same start (first fix of the restart kick above, ss_hot, signoff sim, schematic
   with the extracted pump) the two step counts read dj_walk_ps -7.05 and -4.72,
   dj_pp_ps 14.51 and 13.06, and model_error_pct 15.72 and 15.25 at 200 and 100 steps.
   The ring's frequency moves with the step, but the shots, the jitter run and the step
   run share one step from their start, which is what the architecture's fault on the
   jitter run's start asks for, and the shots find the level at that step. The bench
   took 96.7 CPU-minutes at 200 steps and 72.8 at 100 (the second run with the second
   warm-up), of which the jitter and step runs took 42.9 and 24.8. The CI run of this
   tree took 69.6 minutes and 483.6 CPU-minutes, against 70.0 and 484.2 before. Its loop
   benches took 75.5, 73.7 and 76.7 CPU-minutes at tt, ss_hot and ff_cold and locked at
   every corner, but the second quiet run and warm-up, the shot search's round of four
   and ninth shot (section 2.6) and the pump's replica stack took the gain back, so the
   60 minutes are still missed.

2.10 Power bench
----------------

The power bench lost its reference placement (mended)
   The first CI run of the loop bench's steady start stopped the power bench at once,
   because it imported the reference placement from the loop bench, which no longer has
   it. The function now lives in benches/power.py, its only user, and the second CI run
   gave 3.011 mW as before.

The power bench used to run the whole deck with the logic co-simulated, from a preset
vctrl and at whatever phase the divider came up with. It took about 31 CPU minutes, and
the CI run of this tree measured 3.091 mW at 925.5 MHz with the lock flag low. It now
runs the held-logic deck of the loop bench's transistor runs. Every block is on
transistors, and the logic's outputs are held at their narrow-gear levels (N = 18, the
band and code of the band search, pump enabled) and reach the blocks through the top's
kit buffers. The run starts from the snapshot start state with both capacitors at the
lock voltage of a four-point ring curve on the whole deck, corrected by open-loop runs
to within 0.05% of 900 MHz. The reference edge is placed at the deck's own zero-charge
phase from the divider's first edge (below). The run lasts 15 reference cycles, and the supply current is averaged over
the last 10. The bench fails when the output frequency is more than 0.1% off 900 MHz or
a comparison in the window is outside +-200 ps. Only vdd is summed, since it feeds
every analog block and the kit buffers. The spine's own source is the load, and its
power is printed separately. In a `signoff sim` run at tt on the schematic, the bench
read 2.741 mW on vdd (the spine's 0.117 mW not summed) at 899.863 MHz (-0.015%), with
the phase error at the PFD between -42.7 and -83.6 ps over the window's 11 comparisons,
and locked_in_window = 1. The corrected lock voltage was 0.79112 V (ring -0.022%),
against 0.79167 V from the curve. The same work took 8.9 to 12.8 minutes of wall time
with at most two ngspice processes, the spread being the machine's load.

The divider's first edge came before the earliest reference
   Started from one snapshot at tt, the divider's first edge came 0.36 ns into the run
   (0.88 ns with the coarser warm-up below, and 0.58 ns in the loop bench), where the
   placement kept the reference pulse at least 0.5 ns from the start. The power bench
   lets the pulse start at the run's start and the loop bench 50 ps after it. A divider
   edge within 0.23 ns of the start would still leave no room, and the bench then stops
   with that message.

The reference pulls the open-loop ring
   Open-loop runs a few millivolts apart disagreed with the ring curve by up to 0.1%:
   runs at 0 and +2.38 mV from the curve's lock voltage gave a slope of 450 MHz/V
   against 280 to 295 MHz/V for the curve. The reference and the divider each kick the
   ring's phase once a period, and vctrl steps by 1.5 to 3 mV at each, so the ring's
   frequency at one level depends on where its edges fall against those kicks. Taking
   the frequency over whole reference periods, with the ring's phase interpolated
   between edges at both ends, keeps the kicks out of the window's ends but does not
   remove the pull. A correction step therefore falls back on the curve's gain when the
   local slope is not plausible, and 0.05% is about the resolution of an open-loop run.

The first versions of the bench took 15 minutes
   With the start states in three rounds and the correction after a separate curve, the
   bench took 14.6 and 15.0 minutes wall on a machine loaded by other simulations. The
   closed deck's quiet run now goes beside the warm-up, the warm-up takes 20 steps a
   cycle (10 save nothing more), the band search probes two bands a round nearest the
   band that the known bands predict, and the curve's inner two points double as the
   first correction runs.

The power bench took its reference phase from the loop bench (mended)
   The reference edge was placed at -21 ps, the static phase of the loop bench's
   settling run at tt, and benches share no results. The power bench now finds its own
   deck's zero-charge phase with the loop bench's charge runs at N = 18, about a guess
   of 0 with 20 ps between runs, and prints it as settled_phase_ps. In a signoff sim
   run at tt (schematic with the extracted pump) the zero lay at -1.39 ps, between the
   first two runs, and the bench read 3.011 mW at 900.080 MHz with locked_in_window = 1
   and phase errors of 27.1 to 74.4 ps over the window. The errors grow through the
   run because the open-loop residual of +0.037% leaves the loop to pull vctrl down by
   1.4 mV. The bench took 6.5 minutes of wall time and 9.8 minutes of CPU, of which the
   three charge runs took 1.9.

3. Loop gain after trim
=======================

The trim sets 4 + code from the slope of a quadratic fit through the counts at V_lo,
V_mid and V_hi, taken at the predicted lock count, and rounds in the log domain. The
ideal 4 + code is 9T/(15S) (8T/(15S) before section 3.4) for a target count T = 64N
and a slope S in counts per tap step, and its rounding error is +11.8% and -10.6% at
the boundary of codes 4 and 5, falling to +-4.9% at 10 and 11. Count resolution
adds +-1.3% at V_mid and up to +-9% at the taps where K_vco/f is 0.2 per volt.

Attempt 1 took the pump's unit current from a ladder tap forced across a res_high_po
resistor matched to the filter's R, so I_cp·R was vdd times a resistor ratio and the
loop bandwidth held (the architecture, section 4). The same choice made I_cp follow
vdd/R. Counting the ring cannot see R, so the trimmed I·K_vco/N moved with vdd/R and
with the code's rounding together. The model bench gave 7.77%, 22.73% and 22.41% at tt,
ss_hot and ff_cold (model bench in the CI run of this tree, block runs on the
schematic), low at ss_hot and high at ff_cold.

3.1 Share of supply, temperature and rounding
---------------------------------------------

The model bench's own fitting and Icarus model were rerun on the parameter files of
tests/cases, which it wrote from an earlier ring, with every pump current scaled and the
codes left to the trim. Those files give 22.64% at ss_hot and 22.92% at ff_cold as
they stand. The res_high_po unit reads 9.997 kohm at tt, 11.290 and 11.969 kohm at the
ss_hot process at 27 and 125 C, and 8.592 and 8.353 kohm at the ff_cold process at 27
and -40 C (operating points on the kit's models), so the temperature coefficient alone
moves R by +6.0% at 125 C and -2.8% at -40 C.

============================================== ========= ========= =======
Pump currents scaled by                         ss_hot    ff_cold   tt
============================================== ========= ========= =======
none (attempt 1)                                22.64%    22.92%    7.36%
1.8 V / vdd                                     18.57%    17.07%
R(T) / R(27 C)                                  17.99%    19.50%
both                                            13.68%    13.81%
both and R's process spread                     11.56%    8.40%     7.36%
============================================== ========= ========= =======

Removing the supply or the temperature term alone leaves less than 2.5 points of margin
at one corner. Removing both leaves the process spread of R (+12.9% and -14.1%) and the
rounding. With R's spread removed as well, 11.6% is left, which is the rounding of
4 + code with the count error, largest at codes 3 and 4.

3.2 Bandgap unit current (attempt 2)
------------------------------------

The unit current now comes from a current-mode bandgap in the bias block. Two PMOS
branches each carry (V_be + m·dV_be)/R1, with an 8:1 emitter ratio on the kit's
W3p40L3p40 PNP and m = R1/R2 = 15 res_high_po units, a value that makes the sum rise
with temperature about as fast as R. A low-threshold PMOS pair senses the two branches,
because V_be falls to 0.55 V at 125 C, and drives an NMOS stage into a diode master so
that the pair's drains stay clear of the mirror gate. The pump reference is a 1.21 copy
of a branch. I_cp·R is now a resistor ratio times the bandgap sum, which rises by about
6% at 125 C and no longer follows vdd.

Operating points of the bias block on the schematic gave 12.34, 12.61 and 12.75 uA at
-40, 27 and 125 C at the tt process, within 0.1% from 1.71 to 1.89 V, against 12.51 uA
at tt before. A supply ramp of 20 us starts the block at 1.2 to 1.3 V, and a 50 mV step
of vdd settles without ringing at every corner. At the ff_cold process and 125 C, a
crossing not yet run in the loop, the current is 4% above its 27 C value, because the
amplifier's offset grows to 4 mV there. The start-up kick turns off at a quarter of the
branch current, where the emitters barely conduct, so an amplifier offset of one sign
could hold it half on. No start-up run with mismatch samples has been made yet.

3.3 Bandgap start-up
--------------------

A current-mode bandgap has a second operating point where the emitters are nearly off.
There both branches are plain R1 resistors fed by equal currents, so the amplifier's
input carries only the mirror mismatch, its offset and the small excess conduction of
the eight-emitter side. Short runs of the bias block alone (DC operating point, then 10
us of transient, fixed mismatch seeds) found it at the old sizes. The DC operating point
landed at 4.3 to 6.3 uA of pump current, against 12.5 uA, in 1 of 40 seeds at tt and 9
to 11 of 40 at -40 C (ss at 1.71 V and ff at 1.89 V), and those states took several
microseconds to leave in the transient. In that region the 16 by 2 um mirror devices
differed by up to 6% at -40 C, which outweighs any small deliberate offset.

The fix has three parts. The mirror devices (both branches, the diode master, the pump
copy and the start-up copy) are 6 um long at the same width, which cuts their mismatch
by about three. Branch A is 5% wider than B, so node A sits above node B, and the
amplifier raises the current, until the emitters carry the branch. The start-up sink
is 2 uA, so the kick stays on up to 40% of the branch current at tt. At the normal
operating point the wider branch adds 2.6% to the sum, which the pump copy's ratio
(1.18 in place of 1.21) takes out. The nominal pump current is 12.51, 11.13 and 14.26
uA at tt, ss_hot and ff_cold, against 12.50, 11.12 and 14.24 uA before, and a 50 mV
step of vdd still settles at every corner.

In the same runs on the final sizes, 100 seeds each at tt, ss -40 C 1.71 V, ff -40 C
1.89 V, ff 125 C 1.71 V and ss 125 C 1.71 V found no second state. The bias bench now also takes
the DC operating point before its supply ramp and prints the ratio of the two pump
currents, judged by the project's row bandgap_operating_point on 20 mismatch samples at
tt and at ff_cold. On the new sizes all 40 read 1.000. The old sizes, run through the
same bench, missed it in 9 of 40 with a lowest ratio of 0.375 (ff_cold, sample 17). The
mirror's longer devices also narrow the spread of the pump current over the 20 samples
at tt from a deviation of 0.59 to 0.49 uA (bias bench, signoff sim, schematic).

The bias bench's pump reference moved from 12.51, 9.93 and 15.73 uA to 12.50, 11.12
and 14.24 uA at tt, ss_hot and ff_cold (bias bench, signoff sim, schematic). The model
bench then gave the figures below (model bench, signoff sim, block runs on the
schematic), against the CI run of this tree for attempt 1.

=========================== ================ ================ ================
Figure                       tt               ss_hot           ff_cold
=========================== ================ ================ ================
gain_error_max_pct           7.77 to 7.66     22.73 to 13.50   22.41 to 10.93
bw_narrow min (MHz)          1.070 to 1.069   0.960 to 1.066   1.035 to 0.948
bw_narrow max (MHz)          1.126 to 1.125   1.089 to 1.209   1.097 to 1.004
pm_narrow_min (deg)          63.73 to 63.73   63.89 to 63.02   61.72 to 61.11
pm_wide_min (deg)            57.15 to 57.17   54.38 to 52.03   59.75 to 60.73
relock_max (us)              1.26 to 1.26     1.32 to 1.24     1.24 to 1.28
=========================== ================ ================ ================

The worst N is now 13 at ss_hot, at code 3, and 12 at ff_cold, at code 2, both the
rounding of the low codes on top of R's spread. The CI run of this tree gave the same
figures (model bench, schematic block runs). The parameter files of tests/cases were
written again by make model-cases with the bandgap unit current before that run, and
the logic bench's two cold starts at N = 12 at ss_hot and ff_cold, listed as misses
before, passed in it.

3.4 Trim target
---------------

The trim now sets 4 + code for I·K_vco/N of 112.5 uA × 200 MHz/V / 15, which is nine
unit currents at the nominal ring, in place of eight. The ring's current chain sets the
random jitter estimate (section 7), so the narrow bandwidth is placed as high as the
other rows allow. Its own window of 0.6 to 1.8 MHz is not the limit. Every gear takes
the same code, and the wide gear's phase margin at ss_hot, where R and C are high,
falls by about 2 degrees for each 10% of loop gain.

The target was chosen by running the model's trim (the logic in Icarus with the model)
with scaled thresholds on the parameter files of the model bench runs made before the
change, and taking the loop figures from the model bench's linear model. The table
below gives the worst figures over the three corners and N = 12 to 18 for each target,
as a multiple of the old one.

======== ================ ================== ================
Target    pm_wide_min_deg  bw_narrow (MHz)    gain_error (%)
======== ================ ================== ================
1.000     50.89            0.960 to 1.225     12.89
1.100     48.24            1.034 to 1.361     16.57
1.125     48.24            1.102 to 1.361     17.06
1.150     46.69            1.102 to 1.444     14.51
1.200     46.69            1.120 to 1.444     16.93
1.250     45.72            1.159 to 1.494     15.70
1.300     44.11            1.243 to 1.583     15.78
======== ================ ================== ================

At 1.125 every code at ss_hot can still round one step higher and keep the wide gear's
phase margin above 45 degrees, as the row for 1.25 shows. At 1.15 the code at N = 12 at
ss_hot rises to 5, which leaves 1.7 degrees, and at 1.3 the margin is below the limit.
The gain error of 17.06% is at ff_cold, N = 12, where the pump current is above nominal
and the code is rounded up.

The quotient thresholds of rtl/levelgear_trim.sv are now 3600 m (m + 1) × 64/81, rounded.
The model's monitor, the model bench and the code choice of the transistor benches
(pump_code in benches/loopdeck.py) hold I·K_vco/N against the new nominal. Three test
rings of the logic testbench (band step, band override and the one-step writes of N)
were moved clear of the new rounding thresholds. The parameter files of tests/cases
hold block results only and did not change.

The model bench gave the figures below before and after the change (model bench,
signoff sim, block runs on the schematic with the extracted pump, run folders
build/signoff/bw_model_before_CORNER and build/signoff/bw_model_CORNER). The figures
before are those of the last CI run.

=========================== ================ ================ ================
Figure                       tt               ss_hot           ff_cold
=========================== ================ ================ ================
code at N = 12               3 to 3           3 to 4           2 to 3
code at N = 15               3 to 4           4 to 5           2 to 3
code at N = 17               3 to 4           4 to 5           2 to 3
code at N = 18               3 to 4           4 to 5           2 to 3
bw_narrow_min_mhz            1.097 to 1.154   1.137 to 1.281   0.960 to 1.102
bw_narrow_max_mhz            1.154 to 1.290   1.225 to 1.361   1.034 to 1.188
pm_narrow_min_deg            62.98 to 62.42   62.06 to 60.78   60.92 to 61.68
pm_wide_min_deg              55.78 to 53.48   50.89 to 48.24   59.90 to 58.12
middle gear, lowest (deg)    59.00 to 57.97   57.84 to 56.06   57.48 to 57.73
relock_max_us                1.18 to 1.18     1.34 to 1.30     1.30 to 1.26
gain_error_max_pct           8.38 to 8.89     9.42 to 7.97     12.89 to 17.06
=========================== ================ ================ ================

Every calibration and relock passed with no assertion failure. The noise bench at tt
(signoff sim, run folder build/signoff/bw_noise, an estimate from .noise and the ring's
impulse sensitivity on the schematic blocks with the extracted pump) took code 4 at
N = 17 in place of 3, for a narrow bandwidth of 1.189 MHz at 63.7 degrees, and read
10.10 ps rms (ring 9.85 ps) against 10.882 ps in the last CI run. This meets the
specification's 12 ps and misses its 9 ps stretch. The same run's free-running ring
profile, shaped by the loop at other pump currents with the other sources held, gives
9.49 ps at nine units (1.33 MHz) and 8.99 ps at ten (1.46 MHz). The stretch therefore
needs about 10/7 of the old target at N = 17, where the wide gear's phase margin at
ss_hot is below 45 degrees. A wide-gear code below that of the middle and narrow gears
would remove that limit, but it changes the architecture's gear table and the timing of
the gear shifts, and it was not made.

The loop and power benches take K_vco as 0.30 per volt times the band's frequency at
0.85 V, within half a band step of the target, so their codes do not depend on the
corner. The loop bench's code at N = 17 moves from 3 to 4 at every corner, and the power
bench's at N = 18 from 3 to 4. Neither bench was run on this change.

The planted fault of a filter that keeps R in the narrow gear is still caught, now at
ff_cold alone. With the patch applied to a copy of the tree, the model bench read a
narrow phase margin of 42.94 degrees at ff_cold and 50.13 degrees at tt (signoff sim,
run folders build/signoff/bw_fault_ff_cold and build/signoff/bw_fault_tt, block runs on
the schematic with the extracted pump). The linear model on the parameter files of the
runs before the change gives 40.49 and 49.28 degrees for the same fault, so tt caught it
before and no longer does. ss_hot was not run with the fault.

4. Charge pump layout
=====================

The pump is drawn by layout/cp.py (make layout, build/gds/cp.gds) from the kit's layers,
with every transistor made of vertical fingers between a source bar and a drain bar in
met1. The NMOS devices form the lower row and the PMOS devices the upper row, turned by
180 degrees, so that every drain bar and gate pad faces the channel between the rows.
Each terminal reaches its net by a met2 riser onto a fixed met1 track of that channel,
or onto the guard ring when the net is vss or vdd. The unit gate lines (ng, ibn_cp
below the sinks, pg, pref above the sources) run in two narrow channels outside the
rows and join the middle channel through four met2 trunks at the left edge. Right of
the arrays the upper row holds the steering switches and then the PMOS halves of the
gear gating, over an empty stretch of the lower row, and the lower row holds the NMOS
halves of the gating and then its steering switches, under an empty stretch of the
upper row, so no riser of one row meets a riser of the other there. Rings facing each
other across an empty stretch are joined along their outer sides in met1. The
amplifier's PMOS groups face its NMOS group across the same channel, so they rise on
met3 to tracks of met4. Its PMOS devices stand at the channel side of their row. The
output gates gp and gn rise on met3 from both rows and have met4 tracks only. Every
other met4 track that both rows use drops to its met1 track above the nulling
resistors. The gp Miller capacitor stands above the channel, right of the PMOS row. The
gn Miller capacitor and the 2 pF idle capacitor stand at the right end. The idle
capacitor's met3 bottom plate is tied to the sink ring's bottom side, which is carried
under the gn Miller capacitor in met1.

4.1 Placement and matching
--------------------------

Each current unit is drawn with its series switch stacked on its drain, so the unit's
drain and the switch's source are one short bar. The sink array holds the 17 units of
w = 4 and l = 2 (nr1 to nr4, np, the replica sink nq and ns1 to ns11) with a dummy at
each end. The source array holds the 13 units of w = 20 and l = 2 (pr, the replica
source pq and ps1 to ps11) with a dummy at each end, over sink columns 2 to 16. Both
orders are mirror symmetric about the array's middle except for the odd groups, as
listed below (left to right).

======= ==========================================================================
Array   Order
======= ==========================================================================
sinks   ns8 ns1 nr2 ns6 ns3 ns10 nr4 nr1 nq ns5 np ns11 ns4 ns7 nr3 ns2 ns9
sources ps1 ps8 ps6 ps10 ps3 pr pq ps5 ps4 ps11 ps7 ps9 ps2
======= ==========================================================================

Every code group lies in mirror pairs. The wide-gear reference nr1 sits beside code0's
unit ns5 at the centre, and the narrow-gear references with the source reference copy
(nr2, nr3, nr4, np) have their centroid at the centre. The eight steering switches (the
full pair and the narrow gear's quarter pair, each with its idle-side twin) are each
split in two halves and placed ABBA with their twin, and so are the
amplifier's two input pairs and two load mirrors. The NMOS tail is split in halves on
either side of the bias devices. The two nulling resistors are res_high_po bodies of
0.69 by 6 um drawn as the kit's generator draws them, one above the other.

The replica stack's units sit at the centre of each array. Its steering switches stand
at the ends of the steering groups where their gate rail lies across the channel (xrup
first in the upper group, over the sink array, and xrdn last in the lower group, under
the amplifier's PMOS group). The trim pair is split ABBA at the right end of the
low-threshold group, its tail and push mirror have a PMOS group of their own right of
it, and its NMOS mirrors and the replica node's gate capacitor (five fingers of
4 by 8 um) end the amplifier's NMOS group. The trim nets' met4 tracks lie below the gp
track, because the gp Miller capacitor's plate stands over the tracks above it.

4.2 Guard rings and wells
-------------------------

Every group of NMOS devices (control inverters and gate-line switches, sink array,
steering sinks, amplifier, nulling resistors) sits in a ring of substrate taps on vss,
and neighbouring groups share a ring side. The PMOS groups sit in one n-well inside
rings of n-well taps on vdd. The amplifier's low-threshold PMOS devices (input pair,
load mirror, floating pair, diode stack and output device) have a ring of their own,
covered inside by the low-threshold implant.

4.3 Checks
----------

With the narrow gear's steering pair and the gear gating (section 2.2), signoff run
signoff/cp.toml -j 3 on this tree (extracted pump with its capacitance, bias block and
filter from their schematics) found no DRC violation in the kit's KLayout deck or in
Magic's full rules, an LVS match of 142 devices and an area (cp.area_um2) of 13549 um2,
303.8 by 44.6 um. Its cp bench figures are in the table at the end of this section.
The rest of this section up to that table describes the layout before the narrow
gear's pair, which held 104 devices in 9387 um2, 247.8 by 37.9 um, with 1286 fF of
wiring capacitance. The estimated wire capacitors that circuits/cp.spice carried for the loop
benches were removed when the cp cell took its layout key in signoff/levelgear.toml,
because LVS refuses them as ideal elements and every bench now simulates the extracted
pump. The cp bench's figures on the extracted pump are shown below, with those of the
previous layout (the same run before the output gates were rerouted) and of the
schematic with those estimates (signoff sim with --schematic, before they were removed).

================================== ========= ========= =========
Figure                              tt        ss_hot    ff_cold
================================== ========= ========= =========
mismatch_max_pct, extracted         2.31      2.29      3.19
mismatch_max_pct, previous layout   2.31      2.30      3.19
mismatch_max_pct, schematic         2.51      2.11      3.45
idle_error_max_mv, extracted        9.42      19.28     8.80
idle_error_max_mv, previous layout  10.79     23.17     10.31
idle_error_max_mv, schematic        7.38      8.72      5.54
================================== ========= ========= =========

The idle node's error is largest at ss_hot, 0.5 V and code 7 in the wide gear, 0.72 mV
inside the 20 mV target, and at 1.2 V and code 7 at tt and ff_cold. It stays above the
schematic's, because the amplifier's inner nodes carry far more wiring than the
schematic's estimates of 1 to 3 fF. The wiring capacitance of those nodes, the sum of
every extracted capacitor on the net in the same two runs, is listed below.

======== ================ ============
Net       previous layout  this layout
======== ================ ============
gp        69.9 fF          48.6 fF
gn        67.6 fF          44.2 fF
nb        57.0 fF          51.3 fF
tn        26.4 fF          24.5 fF
tp        59.8 fF          36.6 fF
======== ================ ============

Of the output gates' wiring, 12.9 and 12.8 fF lie between each Miller capacitor's top
plate and its bottom plate (czp, czn). About 11 fF more lie between each gate and the
rail of its output device (vdd for gp, vss for gn) and changed little when the runs were
shortened, so they sit mostly in the output devices' own fingers. The planted layout
fault (tests/faults/gate_pad_missing.patch) leaves the met1 pad out of every gate
contact, and the run's faults check catches it in DRC (m1.4, 117 places).

The cp bench ends with a net-charge run at 0.5, 0.85 and 1.2 V in the narrow gear at
code 4. Up and dn each come from a copy of the PFD's output stage, driven by equal
200 ps pulses at zero offset, so upb and dnb lag by one stage as in the PFD. vctrl is
held by the bench's source, whose charge from 1 ns before the pulses to 24 ns after
them is the net charge of a comparison. These runs use chgtol = 1e-16 and
reltol = 1e-5 with a 10 ps step ceiling, because at the default settings the figure at
0.5 V moved by 0.4 fC with the step ceiling alone (short deck at tt, schematic). A run
fails when a pulse or the charge is not measured, or when the pulses at the pump's
inputs differ by more than 20 ps or lie more than 50 ps from 200 ps. The table below
gives the cp bench's figures on the extracted pump from signoff run signoff/cp.toml
-j 3, with the narrow gear's pair and without it (the same run on the layout before
it). net_charge_max_fc is the largest magnitude of the three levels.

===================================== ========= ========= =========
Figure                                 tt        ss_hot    ff_cold
===================================== ========= ========= =========
mismatch_max_pct                       2.06      2.31      2.75
idle_error_max_mv                      9.88      20.39     9.62
net charge at 0.5 V (fC)               -0.28     +0.08     -1.33
net charge at 0.85 V (fC)              -0.31     +0.14     -1.04
net charge at 1.2 V (fC)               -0.90     +0.79     -1.67
net_charge_max_fc                      0.90      0.79      1.67
net_charge_max_fc, full pair only      3.31      2.74      3.48
CPU time of the bench (min)            1.25      1.30      1.41
===================================== ========= ========= =========

Without the narrow gear's pair the net charge read -3.31, -1.02 and +0.03 fC at tt,
-2.74, -0.34 and -0.07 fC at ss_hot and -3.48, -2.12 and +0.15 fC at ff_cold, with
pump_mismatch at 2.31, 2.29 and 3.18%. The net-charge runs raised the bench's CPU time
from about 0.3 minutes a corner. The idle node's error at ss_hot, 0.5 V and code 7
now exceeds the 20 mV target by 0.39 mV, with 200 fF of drawn wiring on vidle.

4.4 Layout failures
-------------------

Risers crossing the middle channel from both rows
   The source row's control group over sink column 1 put the ibn_cp riser of xtep
   within 0.16 um of the code2 riser below it. The script now checks every pair of met2
   risers, and the control group's order was changed. With the class-AB amplifier, no
   shift of its PMOS groups cleared their risers from those of its NMOS group, so those
   groups now rise on met3 to met4 tracks.

Two vias of one net too close
   Risers of the same net (ap) from both rows ended 0.25 um apart on one track, which the
   kit's deck reported as via.2. The riser check now includes risers of the same net.

Output gates loaded by the long way to the Miller capacitors
   With the Miller capacitors beyond the idle capacitor, the gp and gn tracks ran under
   its plate and carried 88 and 77 fF, and the idle error reached 26.4 mV at ss_hot. The
   Miller capacitors now stand first, reached by their met4 tracks directly, which gave
   the previous layout's figures in section 4.3.

Idle node slow with the output gates' wiring
   The previous layout's idle error reached 23.17 mV at ss_hot against 20 mV, with 70
   and 68 fF of wiring on gp and gn. Each gate had a met1 track in the middle channel
   beside its met4 track, long met3 risers from PMOS devices at the far side of their
   row, and a met4 track past the joins and the nulling resistors. The bench's worst
   case (ss_hot, 0.5 V, code 7, wide gear) was run in ngspice on the extracted netlist
   with the wiring capacitors of one net removed at a time. From 23.3 mV with all of
   them, it gave 16.3 mV without those of gp and 13.2 mV without those of gp and gn,
   while those of nb, tn or tp were worth no more than 0.8 mV. Now gp and gn rise from
   the NMOS group on met3 straight to their met4 tracks and have no met1 track, and the
   amplifier's PMOS devices stand at the channel side of their row. gn takes the lowest
   met4 track and gp the highest but one, with a free track below it. tp and dp2, used
   by the PMOS row alone, lost their joins, the other joins start above the nulling
   resistors, and the gp Miller capacitor stands above the channel next to the PMOS row.
   gp and gn now carry 48.6 and 44.2 fF, and the error is 19.28 mV.

Gating wired across the whole pump
   The gear gating first stood at the left end of both rows, the PMOS halves left of
   the trunks, so that no riser met another. Every gating net then ran about 150 um to
   the steering groups and carried about 50 fF of wiring, and in the cp bench's
   net-charge run at tt the quarter pair's gates reached only 0.80 and 0.67 V. The
   arrangement of section 4 leaves 22 to 30 fF on each gate net.

Islands of guard ring
   Split by the empty stretches, the lower row's rings and the upper row's rings each
   formed two pieces, and LVS reported a device that reached vss only through the
   substrate. The pieces are joined along their outer sides in met1.

gp shorted to czp
   While the lower steering group was first moved right to clear the upper one, an NMOS
   met3 riser of gp came to stand under the gp Miller capacitor's bottom plate, and LVS
   found gp and czp merged. The arrangement of section 4 keeps the amplifier's groups
   where they were against each other, and the plate with them.

Via pads and short risers of the rerouted gates
   The first rerouting failed DRC. The 0.37 um square met2 pad under a met3 riser of the
   NMOS group stood 0.13 um from the neighbouring met2 riser (m2.2), and the dp2 riser,
   whose track lies next to its devices, was too small for met3's minimum area (m3.6).
   The pad is now 0.28 um wide, and every met3 riser is at least 0.72 um long.

5. Pump bench
=============

The pump bench (benches/pump.py) gives the narrow gear's static phase error and
reference spur. Its deck holds the bias, PFD, window detector, pump, filter and ring on
transistors, with the pump at code 4 in the narrow gear (25 uA) and the top's wire
estimates on every net between them. The reference reaches ref_in from a source with
0.5 ns edges through 50 ohm. The feedback reaches fb through a copy of the divider's
two-inverter output stage, driven by a source with 0.1 ns edges whose delay sets the
offset, and fb and the window detector's outputs carry the logic's kit buffers. The
ring runs in band 15 and loads vctrl with its V-to-I gate, which sits ahead of the band
switches and so is the same load in every band. The slowest band keeps the time step
longest.

5.1 Method
----------

Each control level (0.85, 0.5 and 1.2 V) runs in an ngspice session of its own and
starts with both filter capacitors at the level. A run lasts two reference cycles. The
offset is t_fb - t_ref at the PFD's inputs, at vdd/2, so it is positive when the
feedback lags. The net charge of a cycle is the change of the filter's mean stored
charge from the first cycle to the second, with C1 and C2 read from the kit's MIM
devices at the run's corner and sample and the 0.28 pF that C2 is trimmed against added
on vctrl. A secant on these runs finds the offset of zero net charge, and the search
stops once the next step is shorter than 2 ps. Every level has at least two runs, and
the net charge must rise as the feedback lags, so a swapped UP and DN or reference and
feedback stops the bench. 0.85 V is searched first, from a first guess of -20 ps and a
slope of 40 uA, and then 0.5 and 1.2 V side by side, each from the zero and slope found
at 0.85 V moved by +70 and -65 ps. The guesses (-20, +50 and -85 ps) lie inside the
zeros of the nominal runs at the three corners (-69 to +13, +25 to +64 and -129 to
-46 ps in the CI run of the tree with the drawn pump). Started from the guesses alone,
side by side, the two ends missed the zero of tests/faults/cp_idle_sink_on_dn.patch,
1.4 to 1.9 ns out, at tt and ss_hot, and the bench gave no value, so the faults check
failed in CI. The phase error of a level is the secant's zero, and phase_error_ps is
the largest of the three in magnitude, with its sign.

vctrl's component at 50 MHz is taken over the last whole cycle of each run, after the
drift between the two cycles' means is removed, and interpolated to the zero from the
two runs nearest it. K_vco is the largest slope of band 0 between 0.5 and 1.2 V in 0.1 V
steps, from a separate run of the ring with the divider's input buffer and the output
buffer as its load, as in the model bench. Band 0 has the largest gain, because each
band bit removes ring current in proportion to the capacitance it adds. The ring bench
gave 371, 281 and 457 MHz/V in band 0 against 342, 263 and 448 MHz/V in band 1 at tt,
ss_hot and ff_cold (signoff sim, schematic). The spur of a level is 20 log10(beta/2)
with beta = K_vco A1 / 50 MHz, and spur_dbc is the largest of the three.

5.2 Figures
-----------

The figures below come from signoff sim runs of the pump bench on the schematic, the
three corners side by side, with the class-AB replica output in the pump. The CPU time
covers the ring run and every charge run of the corner.

============================== ========= ========= =========
Figure                          tt        ss_hot    ff_cold
============================== ========= ========= =========
phase error at 0.5 V (ps)       43.59     13.67     56.24
phase error at 0.85 V (ps)      -13.57    -70.73    15.53
phase error at 1.2 V (ps)       -70.40    -129.59   -41.39
ripple at 50 MHz, 1.2 V (uV)    41.3      65.2      24.3
K_vco, band 0 (MHz/V)           361.4     276.4     462.5
spur_dbc (at 1.2 V)             -76.52    -74.89    -79.00
charge runs                     9         9         9
CPU time (s)                    88        69        114
============================== ========= ========= =========

An earlier run of the same tree, with the machine more heavily loaded, gave the same
figures in 137, 107 and 169 s.

Before the class-AB replica output, the same bench gave 27.70, -4.28 and -21.58 ps at
tt, -6.57, -59.22 and -49.55 ps at ss_hot, and 42.83, 26.12 and -12.72 ps at ff_cold
(0.5, 0.85 and 1.2 V), with spurs of -76.27, -75.01 and -78.13 dBc. The new output
moves the error at 1.2 V by -49 ps at tt and -80 ps at ss_hot, which leaves 20 ps of
margin at ss_hot.

The spur stays near -75 dBc because at zero net charge vctrl carries only a narrow
spike of 4 to 7 mV peak to peak at each comparison (tt), whose component at 50 MHz is
16 to 65 uV over the levels and corners. The architecture's budget of 2 mV would give
-42 dBc.

With 20 mismatch samples at tt (signoff sim, fixed seeds, schematic), phase_error_ps has
a mean of -73.0 ps and a standard deviation of 34.4 ps, so its low 3-sigma end is -176.2
ps, beyond the specification's 150 ps. One sample has its largest error at 0.5 V
(+50.9 ps) and the other 19 at 1.2 V (-33.0 to -130.5 ps), so the figure mixes signs and
its spread is wider than that of any one level, as the table below shows.

========== ============ ================ =====================
Level       mean (ps)    deviation (ps)   3-sigma range (ps)
========== ============ ================ =====================
0.5 V       33.0         18.3             -21.9 to 87.9
0.85 V      -19.2        13.7             -60.3 to 21.9
1.2 V       -77.2        21.0             -140.2 to -14.2
========== ============ ================ =====================

The worst spur over the samples was -75.28 dBc. Each sample took 114 to 148 s of CPU
time, three side by side.

On the extracted pump (signoff sim of the same bench after the cp cell took its layout
key) the corners gave -73.46, -129.89 and +65.48 ps and spurs of -69.28, -71.78 and
-67.14 dBc at tt, ss_hot and ff_cold, and the 20 samples at tt a low 3-sigma end of
-424.2 ps. Nineteen samples lie near the nominal run (-119.9 to -34.7 ps at 1.2 V, +29.0
to +98.2 ps at 0.5 V), and sample 13 reads +462.6 ps at 0.5 V. Its charge runs at 0.5 V
moved the net charge by only 8.1 uA of offset slope, against 33 to 42 uA in the others.
Short reruns of that sample's deck at tt found the cause in the bias generator. The
transient's starting state puts the pump's reference gate ibn_cp at 0.588 V, and it
stays there through the run, while the DC operating point of the same sample gives
0.671 V and the nominal run 0.668 V. The bandgap therefore holds a second, low-current
operating point under this mismatch, the hazard named in section 3.2, and the pump runs
at a fraction of its current. Samples 10 and 14 show a vctrl ripple of 2.8 mV at 1.2 V
against 0.08 mV in the others, which was not probed further.

Attempt 2 followed the bandgap's start-up fix (section 3.3) and the PFD reset at the
charge runs' start (section 5.4). Twenty samples at tt (signoff sim, fixed seeds,
extracted pump) then gave the figures below, with the nominal run at -73.85 ps and
-69.28 dBc. Every sample lies within -118.7 to +99.9 ps, and at each level the 3-sigma
range stays inside the specification's 150 ps. The row's figure is the signed error at
the level where it is largest, which is the positive 0.5 V error in 7 samples and the
negative 1.2 V error in 13, so its deviation of 80.9 ps spans both signs and its low
3-sigma end is -275.9 ps. A third attempt must flatten the error over the control window.
Its slope, from +55 ps at 0.5 V to -77 ps at 1.2 V, is far larger than the 2.3% current
mismatch times the 187 ps reset pulse (about 4 ps), and its cause in the pump has not
been probed.

========== ============ ================ =====================
Level       mean (ps)    deviation (ps)   3-sigma range (ps)
========== ============ ================ =====================
0.5 V       55.0         18.0             0.9 to 109.2
0.85 V      -16.8        13.5             -57.3 to 23.6
1.2 V       -77.0        23.5             -147.5 to -6.5
worst       -33.1        80.9             -275.9 to 209.7
========== ============ ================ =====================

With the narrow gear's quarter pair (section 2.2), signoff sim of the pump bench on the
extracted pump (no samples) gave the figures below. The 20 mismatch samples at tt were
not run on this pump.

============================== ========= ========= =========
Figure                          tt        ss_hot    ff_cold
============================== ========= ========= =========
phase error at 0.5 V (ps)       +5.95     -3.18     -2.21
phase error at 0.85 V (ps)      +17.11    -4.92     +13.66
phase error at 1.2 V (ps)       +10.25    -22.22    +9.56
spur_dbc                        -66.76    -70.62    -62.70
============================== ========= ========= =========

The hold bench at tt (signoff sim, extracted pump) read vctrl_hold 4.222 mV against the
limit of 5 mV.

5.3 Planted fault
-----------------

The pump is drawn, so every bench simulates the pump extracted from layout/cp.py, and a
slip in circuits/cp.spice alone changes nothing that the bench runs. The narrow gear
steers through its own quarter pair, so the planted fault
tests/faults/cp_idle_sink_on_dn.patch puts quarter_dn in place of quarter_dnb on the
gate of that pair's idle sink switch (xqdni), in the schematic and in the layout script
alike, and the fault's build step draws the pump again. The switch is then off while
the pump idles and on beside xqdn while DN is high, so the down current splits between
vctrl and the idle node. The fault is judged by pump_mismatch in the pump's own
configuration, whose bench measures the DC currents of every code in both gears. On a
patched copy (signoff sim of the cp bench, extracted pump) it read 68.78% at tt,
66.59% at ss_hot and 73.10% at ff_cold against 5%.

It was first aimed at static_phase_error. The pump bench gave +1590.7, +1894.7 and
+2049.7 ps at 0.5, 0.85 and 1.2 V at tt and +1447.3, +1791.8 and +1945.1 ps at
ff_cold, but stopped without a figure at ss_hot: its search at 0.85 V tried offsets of
2.5, 1020, 1848, 1879, 1884 and 2873 ps and read -40.7, -18.3, -0.66, -0.090, -0.090
and +20.2 fC, a flat stretch near 1.88 ns on which six runs did not reach 2 ps. A
row without a figure at one corner fails the faults check.

The same slip on the gate of the full pair's idle sink, the fault before the narrow
gear had its own pair, no longer reaches the narrow gear. Behind the pass gates of the
first gating (section 2.2) the slip on xqdni gave only +24.4, -31.1 and +28.8 ps at tt,
ss_hot and ff_cold, because the dead zone hid the charge it adds.

A fault that crossed the gates of both idle-side switches was tried first in the CI run
of the tree with the drawn pump. The bench found no zero within 2 ns at tt and ss_hot
and stopped there without a figure, and gave -88.5 ps at ff_cold, so no item of the row
went from pass to fail and the faults check failed. The fault above replaced it. The
same slip in the schematic alone, while the pump was still simulated from its
schematic, gave +1818, +2026 and +1621 ps.

5.4 Bench failures
------------------

Net charge lost in the solver's charge tolerance
   With ngspice's default charge tolerance of 10 fC, the net charge of a cycle at
   0.85 V and tt read anywhere from -0.64 to +0.88 fC in runs that differed only in
   their step ceiling or in whether the ring ran. With the tolerance at 0.1 fC or below
   every such run agreed within 0.02 fC. The spread was up to 30 ps of offset. The
   charge runs set chgtol to 1e-16. Three cycles in place of two, or chgtol 2e-17 with
   a 40 ps step ceiling, moved the zero at 0.85 V by 0.3 ps (tt, before the class-AB
   output), and four cycles moved the zero at 1.2 V by 0.2 ps after it.

Idle node started at vctrl
   With the replica's idle node held at vctrl by .ic, its own offset of about 4 mV took
   four cycles to settle, and the net charge of a cycle moved from -0.26 to -0.32 fC.
   The idle node now only gets a node set, and the first cycle reads within 0.03 fC of
   the settled value.

Spur read off the zero
   A residual net charge of 1 ps at 40 uA leaves a settling step on C2 about as large
   as the ripple itself. Taken from the run nearest the zero, 1.2 ps away at ff_cold and
   1.2 V, the spur read 1.9 dB high. The tone is now interpolated to the zero.

Charge runs set up for 7 s each
   Setting up the deck's 700 kit devices takes about 7 s of every ngspice process. One
   process, fed its runs through a pipe, now makes every charge run of a corner. The
   ring in band 0 made a run take 1.8 times as long as in band 15.

PFD started with DN latched
   After the bandgap change of section 3.3, the nominal run at tt read a 2.57 mV tone
   at 1.2 V (spur -40.65 dBc against -69.3 before) and -85.5 ps of static phase error.
   vctrl fell from 1.200 to 1.138 V in the first 4.5 ns and recovered through R over
   the rest of the run. The operating point had left the PFD's feedback flip-flop set,
   so DN was on from the start until the first reference edge reset it. The charge
   deck now holds the PFD's reset node low through the operating point, and a rerun of
   that deck kept vctrl at 1.1997 V at 4.5 ns. Samples 10 and 14 of the earlier
   mismatch run (a 2.8 mV tone at 1.2 V) were not rerun, so their cause is not known to
   be the same.

5.5 Narrow-gear steering pair (attempt 3)
-----------------------------------------

A third attempt on static_phase_error_mismatch gave the narrow gear its own steering
pair of about a quarter width (up switches w = 4, down switches w = 1.5), with the
full pair kept for the wide and middle gears. Each of the eight switch gates is driven
by its own NAND (PMOS switches) or NOR (NMOS switches) gated by narrow or its
complement, so the pair that is not in use keeps its gates off and injects no charge.
The pump grew from 104 to 142 devices and from 9,387 to 13,549 um2 (303.8 by 44.6 um).
signoff run of the pump's own configuration passed on it (DRC clean, LVS match,
pump_mismatch 2.06, 2.31 and 2.75% at tt, ss_hot and ff_cold, the layout fault caught).

The pump bench on the extracted pump (signoff sim, no samples) then gave the errors
below, against +55 ps at 0.5 V to -77 ps at 1.2 V on the pump in this tree. The cp
bench's net-charge run (equal up and down pulses at zero offset, narrow gear) read the
net charges beside them. The specification's phase error holds with a wide margin, but
the architecture's 0.5 fC per comparison is missed at 1.2 V at tt and ss_hot and at
every level at ff_cold.

========== ============================= ============================ ============
Corner      error at 0.5/0.85/1.2 V (ps)  net charge (fC)              spur (dBc)
========== ============================= ============================ ============
tt          +5.9 / +17.1 / +10.2          -0.28 / -0.31 / -0.90        -66.76
ss_hot      -3.2 / -4.9 / -22.2           +0.08 / +0.14 / +0.79        -70.62
ff_cold     -2.2 / +13.7 / +9.6           -1.33 / -1.04 / -1.67        -62.70
========== ============================= ============================ ============

With 20 mismatch samples at tt (signoff sim of the pump bench, extracted pump, run
two at a time) every sample's worst level lay within -26.8 to +55.0 ps, and
static_phase_error_mismatch read +78.45 ps (the 3-sigma range about the mean,
-51.83 to +78.45 ps) against 150 ps, so the row is met at its third attempt. The
nominal run read +17.40 ps.

The residual net charge, which misses the architecture's 0.5 fC at 1.2 V at tt and
ss_hot and at every level at ff_cold, was traced in a short deck at tt: the replica
amplifier holds vidle 0.23, 1.48 and 2.66 mV above vctrl at 0.5, 0.85 and 1.2 V, and
the source node of a switch in triode (ps at 1.2 V, ns at 0.5 V) follows the node it
is steered to, so every change from vidle to vctrl moves that offset times about
110 fF (ps) or 50 fF (ns) into vctrl. The next step is a smaller systematic offset in
the replica amplifier near 1.2 V (pending net_charge). The current matching at the hot
crossings (section 6.1) was not attempted, and crossing_runs stays open.

The planted pump fault moved to the pump's own configuration (section 5.3).

Failures met on the way, each fixed in the attempt:

Dead zone behind pass gates
   Gating by transmission gates let the quarter switches' gates reach only 0.41 and
   1.05 V in a 0.2 ns pulse on the extracted pump, a dead zone of about 250 ps at
   ss_hot. Every switch gate is now driven by a NAND or NOR.

Runt pulses from the PFD
   Loaded by the window detector and the top-level wiring, up and dn peak near 1.4 to
   1.6 V, and small gating gates could not swing about 25 fF of gate wiring, so the
   pump bench found no zero at tt. The gates' series pairs were widened to w = 4
   (NMOS) and w = 8 (PMOS).

Layout
   With the gating at the far end every gate net ran about 150 um and carried about
   50 fF, split guard rings reached vss only through the substrate, and an NMOS riser
   of gp landed under the Miller capacitor's bottom plate and shorted gp to czp. The
   gating now stands beside its switches, the rings are joined in met1, and the riser
   moved.

6. Crossing corners
===================

The block benches ran once at the six crossings of benches/crossing_corners.toml, outside
CI, in one run of ``make crossings`` (signoff sim, every block from its schematic and the
pump extracted, 37 minutes of wall time on two cores). That run was made before the
bandgap change of section 3.3, which moves the pump's unit current by 0.1% at the
sign-off corners, and it was not repeated after it. The first two crossings keep the
R and C corner that the sign-off corner of the same process uses, and the other four set
R and C against the transistors at that corner's supply. Every figure, with signoff's
verdict on each row that reads it, is in Block benches at the crossing corners
(section 3), which the target writes.

=================== =========== ======== ========== ==========
Crossing             process     R and C  temp (C)   vdd (V)
=================== =========== ======== ========== ==========
ss_cold              ss          high     -40        1.71
ff_hot_low_supply    ff          low      125        1.71
ss_low_rc_cold       ss          low      -40        1.71
ss_low_rc_hot        ss          low      125        1.71
ff_high_rc_cold      ff          high     -40        1.89
ff_high_rc_hot       ff          high     125        1.89
=================== =========== ======== ========== ==========

Every ring row held at every crossing. The lowest frequency between the ladder taps
reached 560.0 MHz at ff_hot_low_supply, the highest fell to 1032 MHz at ss_cold, and
the smallest overlap was 34.5% at ff_high_rc_hot. The bias, PFD, filter and divider
benches finished with no error count above zero, and their figures stayed inside the
architecture's budgets (start-up 0.35 to 0.48 us, reset delay 158 to 202 ps, vctrl
leakage 0.71 nA at 125 C, every ratio from 4 to 31 at 1.6 GHz). The pump's mismatch row
and the window detector missed, as described below.

For comparison, the same benches were run at the sign-off corners with signoff sim
(schematic, pump extracted), outside the crossing target. The figures below are the
ones that moved most, as ranges over the three sign-off corners and over the six
crossings.

=============================== =============== ================
Figure                           sign-off         crossings
=============================== =============== ================
mismatch_max_pct (cp)            2.31 to 3.19    1.88 to 18.03
ibn_win_ua (bias)                10.05 to 10.46  6.04 to 19.16
update_delay_ns (window)         3.41 to 3.74    2.07 to 6.55
duty_min_pct, duty_max_pct       45.2 to 50.6    32.6 to 58.8
kvco_min_per_v, kvco_max_per_v   0.217 to 0.370  0.058 to 0.493
band_step_max_pct                8.71 to 9.27    7.51 to 10.78
=============================== =============== ================

6.1 Misses
----------

Pump mismatch in the narrow gear at 125 C in ff (closed)
   pump_mismatch read 9.74% at ff_hot_low_supply and 18.03% at ff_high_rc_hot, against
   3.19% at ff_cold. The worst case is the narrow gear at code 0 and vctrl = 0.5 V (up
   13.05 uA, down 10.89 uA at ff_high_rc_hot), and the error falls with the code. DC
   sweeps of the cp bench's deck at ff_high_rc_hot, with one branch held on, gave the
   causes. The down current is 10.97 uA where the sinks' drains sit at the reference
   diodes' level, within 0.3% of the unit current (10.94 uA), and it moves by +4.2%
   across the window, about as at ff_cold (+4.8%). The up current is 12.24 uA where the sources' drains
   match the PMOS diode xpr, 12% high, and it moves by -10% across the window, against
   -0.4% at ff_cold. The PMOS chain copies the unit current through xnp, whose drain
   sits at pref, vdd less the PMOS diode's source-gate voltage. That is 0.97 V at 125 C
   and 1.89 V, while the reference diodes' drains sit at ibn_cp (0.59 V). At ff_cold the
   two levels agree (0.69 and 0.70 V). In the narrow gear every copy carries a quarter
   of the unit current and runs near weak inversion at 125 C, where a drain-voltage
   difference moves the current exponentially, so xnp carries about 12% too much. The PMOS
   copies at a source-gate voltage of 0.92 V add the slope across the window. At
   ff_hot_low_supply (1.71 V, low R) pref sits 0.15 V above ibn_cp and the up current
   is 7% high.

   The pump now sets the PMOS gate line from a replica of one unit pair. A source unit
   (xprr, gate pref) and a sink unit (xnrr, gate ibn_cp), each with its series switch
   and a steering switch at the quarter pair's density at code 0 (xrup, w = 1, and
   xrdn, w = 0.42), meet at node replica. A low-threshold PMOS pair of 1.25 uA (xma,
   xmb) compares that node with vctrl, and NMOS and PMOS mirrors pull xma's current out
   of the pref diode and push xmb's into it, so the diode's current is xnp's plus the
   difference. The loop settles where the source unit and the sink unit carry the same
   current with their drains at vctrl. The trim reaches 1.25 uA either way, about 40%
   of a narrow-gear unit. An nfet gate capacitor of w = 20 and l = 8 on node replica
   makes that node the loop's dominant pole. A 50 mV step of vctrl in the narrow gear
   (probe deck of the pump and bias block, schematic) overshot by 11% at ff_high_rc_hot
   and 8% at ff_cold and settled within about 400 ns. With w = 12 the overshoot was 22%.
   The replica sink stays on while the pump is disabled, so the loop holds its state.

   The source units' series switches are now l = 0.2 and w = 10.7 (xsp1 to xsp11,
   xspr, xsprr). With the replica alone, the cp bench at ff_high_rc_hot (signoff sim,
   schematic) still read 13.97% in the narrow gear at code 0 and 0.5 V and 0.03% at
   code 7. The up current exceeded the down current by about 0.23 uA for every unit that
   the code turns off, in both gears. A DC probe at ff, 125 C and 1.89 V gave 0.15 uA of
   leakage through a pfet of w = 8 and l = 0.15 at zero source-gate voltage and 0.9 V
   across it, and 0.3 nA at l = 0.2. A unit that the code turns off keeps its drain near
   vdd, so its switch leaked into ps. Switches of l = 0.35 read 0.44% at the same
   corner, but moved the narrow gear's net charge at 0.5 V from -0.38 to -0.77 fC
   (schematic), so the switches are l = 0.2 with their width raised from 8 to 10.7 to
   keep their resistance. At tt (schematic) the net charge then read -0.90, -1.14 and
   -1.85 fC at 0.5, 0.85 and 1.2 V against -0.98, -1.21 and -1.91 fC at w = 8 and
   -0.81, -1.22 and -2.03 fC before the change.

   signoff run signoff/cp.toml -j 2 on this tree (extracted pump) passed DRC and LVS
   (172 devices), caught both planted faults (the missing gate pads in DRC at 177
   places, the idle sink on DN at 64.78 to 71.48%) and read pump_mismatch of 0.44, 0.68
   and 0.39% at tt, ss_hot and ff_cold. The cp
   bench at the six crossings (signoff sim of benches/crossings_cp.toml, one crossing at
   a time, extracted) read 0.41 to 0.89%, the largest at ss_low_rc_hot (Block benches
   at the crossing corners, section 3.4), against 9.74% at ff_hot_low_supply and
   18.03% at ff_high_rc_hot before. The table below compares the cp bench on the
   extracted pump before the change (signoff sim on the previous tree) and after it
   (the sign-off run above).

   ========================== ================ ================ ================
   Figure (before / after)     tt               ss_hot           ff_cold
   ========================== ================ ================ ================
   mismatch_max_pct            2.06 / 0.44      2.31 / 0.68      2.75 / 0.39
   net charge at 0.5 V (fC)    -0.28 / -0.47    +0.08 / -0.33    -1.33 / -1.85
   net charge at 0.85 V (fC)   -0.31 / -0.15    +0.14 / +0.20    -1.04 / -0.92
   net charge at 1.2 V (fC)    -0.90 / -0.45    +0.79 / +1.17    -1.67 / -1.23
   idle_error_max_mv           9.88 / 12.48     20.39 / 23.65    9.62 / 11.44
   cp_mw                       0.507 / 0.537    0.465 / 0.490    0.571 / 0.607
   ========================== ================ ================ ================

   The replica stack and the trim add about 17 uA of supply current at tt (cp_mw
   from 0.507 to 0.537 mW at code 4 in the wide gear), of which 12.5 uA flow in the
   replica and about 2 uA in the trim pair and its push mirror. At ff_cold cp_mw
   exceeds the 0.6 mW that the architecture gives the pump, replica amplifier and
   filter together. The pump grew from 13,549 to 18,048 um2
   (371.1 by 48.6 um).

   The pump bench (signoff sim, extracted pump) read static phase errors of +18.41,
   +19.17 and +8.67 ps at 0.5, 0.85 and 1.2 V at tt and a spur of -72.40 dBc, against
   +5.77, +17.40 and +10.61 ps and -67.35 dBc before the change. Before the change it
   read -2.79, -5.16 and -21.85 ps at ss_hot and -1.68, +13.96 and +9.71 ps at ff_cold.
   After it, those two corners were not run for lack of time. The run with 20 mismatch
   samples at tt (signoff sim of the pump bench, fixed seeds, extracted pump) did not
   finish in the time available and was stopped after 9 samples, which lay within -20.0
   to +24.2 ps with a mean of +11.1 ps and a deviation of 12.8 ps, a 3-sigma range of
   -27.2 to +49.3 ps against 150 ps. static_phase_error_mismatch with 20 samples
   therefore has no figure on this pump yet.

   Two figures got worse and stay open. The net charge at zero offset fell in magnitude
   at tt (largest 0.90 to 0.47 fC) but grew by up to 0.52 fC at the other corners, to
   +1.17 fC at 1.2 V at ss_hot and -1.85 fC at 0.5 V at ff_cold, against the
   architecture's 0.5 fC. About 0.1 fC of the shift at 0.5 V is the up current's
   former excess (0.42 to 0.52 uA at code 4 in the narrow gear) over a 208 ps pulse, and
   the rest was not traced. The idle node's error at ss_hot rose to 23.65 mV against the
   20 mV target, and to 26.17 mV at ff_high_rc_hot (20.99 mV before). The schematic's
   error did not change (7.25 and 7.29 mV at tt), so the cause lies in the drawn pump,
   and returning gp's track to its earlier place did not restore it.

   Layout failures on the way
      The trim nets' met4 tracks first lay above gp, and their joins stood under the
      gp Miller capacitor, which shorted them to its plate (LVS) and broke met4.5 and
      capm.8 (DRC). Below gp they raised gp's own track by five pitches. They now lie
      above it again, the gp plate stands right of the joins, and the gn plate right of
      the gp plate's tab. The vctrl track, split
      from pref's, first pushed czp's track above the gp plate's edge (capm.8), so it
      now lies at the top of the middle channel. A new group of standard PMOS after the
      amplifier's PMOS group had shifted the low-threshold group and brought met3 risers
      of gp and gn together, so the trim's standard PMOS devices form a group of their
      own at the right end.

Window detector timers follow the beta-multiplier current (open)
   The window and update timers discharge MIM capacitors with copies of ibn_win, which
   comes from the beta multiplier. Its current goes as one over mobility times R
   squared. The sign-off corners pair high R with 125 C and low R with -40 C, where the
   two terms cancel and ibn_win stays within 4%. At the crossings they add, and ibn_win
   runs from 6.04 uA (ff_high_rc_cold) to 19.16 uA (ss_low_rc_hot). The update came
   2.07 to 6.55 ns after fb against the bench's 3.0 to 4.0 ns, and the window measured
   0.75 to 3.35 ns against 2.5 ns plus or minus 20%. At ss_cold and ff_high_rc_cold the
   update lands after the bench samples the result, so every result reads one
   comparison late, and the bench stopped without a complete window figure. At three
   more crossings every update fell outside 3.0 to 4.0 ns and the bench counted 5 to 9
   flag errors. Only ss_low_rc_cold was clean. A probe of the window
   bench's deck at ss_cold with ibn_win fed at its tt value of 10.08 uA (an ideal source,
   probe only) moved the update from 6.13 to 4.64 ns and the window to 3.35 ns, so the
   current accounts for about 60% of the excess over tt's 3.68 ns, and the capacitor's high corner
   and the slower gates for the rest. A current that only holds over temperature does
   not mend this, because the kit's R and C corners move together. The fix, not yet
   tried, is a timer current that tracks the MIM capacitor itself, for example a
   switched-capacitor reference clocked by the 50 MHz reference with a capacitor of the
   timers' own type, which makes each delay a ratio of like capacitors times the
   reference period.

6.2 Outside the architecture's budgets
--------------------------------------

No row reads the figures below, so they are recorded here and in the pending list
rather than judged.

Output duty cycle from 32.6 to 58.8% (open)
   The architecture gives 45 to 55%. A probe of the obuf bench's deck that also
   measured ck at vdd/2 gave 60% on ck and 49 to 50% at clk_out at tt, 56 to 59% on ck
   and 56 to 59% at clk_out at ss_cold, and 70 to 73% on ck and 33 to 38% at clk_out at
   ff_high_rc_hot. The ring's outputs stay above vdd/2 for more than half the period at
   every corner, and the buffer's differential first stage corrects this at tt, not at
   all at ss_cold and too far at ff_high_rc_hot.

K_vco/f from 0.058 to 0.49 per volt (open)
   The architecture gives 0.2 to 0.4 per volt in every band, and the sign-off corners
   gave 0.217 to 0.370. Every low value lies between 1.1 and 1.2 V at 1.71 V, where the
   tuning gain droops, and the high values near 0.7 V at -40 C in the slow process
   (0.49 at ss_cold). The spur budget assumes at most 0.4 per volt.

Band step up to 10.78% (open)
   The largest step was 10.78% at ss_cold and 10.57% at ff_high_rc_cold, against 9% in
   the architecture and the 9.27% at ss_hot already listed as band_step. The overlap
   between the ladder taps stayed at 34.5% or more, so calibration still finds a band.

7. Random jitter estimate
=========================

The noise bench takes the narrow gear at N = 17 from its own ring sweep, pump current run
and filter admittance run. At tt band 5 and code 3 put the lock voltage at 0.864 V, with
K_vco of 258 MHz/V and a bandwidth of 1.05 MHz at 64.6 degrees. The sources are
estimated as follows.

- Thirty charge kicks of 1 fC of either sign into ring node a1, in two transients with
  the ring bench's loads, give the impulse sensitivity. Its rms value is 0.0069 rad/fC
  and its DC value -0.0042 rad/fC, and kicks of 0.5 and 2 fC gave the same within 1%.
  The other five ring nodes take the same curve shifted by their measured delay.
- .noise of each core transistor at 32 states of one cycle, with its terminals held at
  the sampled voltages, gives its white and flicker current densities, which the
  impulse sensitivity weighs (Hajimiri's formula, flicker through the DC value).
- The current chain that feeds the ring (V-to-I stage, floor copies, mirrors, sink and
  the bias generator) is referred to vctrl by .noise and enters through K_vco. A DC
  current into the ring's bottom rail in a transient moved the ring by 1.294 THz/A
  against the 1.237 THz/A of that referral.
- The pump's .noise with both branches on is scaled by the duty of its 187 ps reset
  pulse, white noise by the duty and flicker by its square. The filter resistor adds
  4kTR, and the reference buffer, PFD and divider add the noise of each switching node
  referred through its slew.
- Every source is shaped by the linear narrow-gear loop and integrated from 100 kHz to
  25 MHz.

On the first cut of the ring the estimate was 39.5 ps rms at tt (noise bench, signoff
sim, schematic blocks with the extracted pump) before the bandgap change of section 3.3,
and 39.3 ps in the CI run of the tree that carried it, against the specification's
12 ps. The ring now carries attempt 3 of section 7.1, on which the noise bench at tt
(signoff sim, schematic blocks with the extracted pump) read 10.85 ps with band 5,
code 3, a lock voltage of 0.893 V, K_vco of 260.1 MHz/V and a bandwidth of 1.05 MHz at
64.1 degrees. The table below gives each source's share in both runs.

================================ ============ ============
Source                            first cut    attempt 3
                                  (ps rms)     (ps rms)
================================ ============ ============
bias generator, through the ring  31.7         1.54
ring and its own chain            23.5         10.60
pump                              1.4          1.37
filter resistor                   1.1          1.12
reference path                    0.2          0.24
total                             39.5         10.85
================================ ============ ============

The ring's phase noise is set by its current chain, not by its core. The core alone
reaches -96.4 dBc/Hz at 1 MHz, with its flicker corner at 1.7 MHz, and the ring with its
chain -84.0 dBc/Hz, against the -93 dBc/Hz of the architecture's ring row. The beta
multiplier's noise reaches ibn_ring through the fourfold mirror and is copied into the
floor by its six copies, 518 nV/rtHz referred to vctrl and mostly white. The ring's own
mirrors add 334 nV/rtHz, about half of it flicker, most from the sink reference xmnt.
On attempt 3 the ring with its chain reaches -91.14 dBc/Hz at 1 MHz (-90.64 dBc/Hz
scaled to 900 MHz), with the core at -96.31 dBc/Hz, its own chain at -92.71 dBc/Hz and
the bias generator through the chain at -114.83 dBc/Hz, so the chain's mirrors still set
the figure. The chain's white noise folding from the ring's harmonics, the band switches,
the level restorer, the start-up kick (off in lock) and the reference source off the
chip are left out of the estimate.

7.1 Attempts on the estimate
----------------------------

Three attempts changed circuits/ring.spice and ran the noise bench at tt again (signoff
sim, schematic blocks with the extracted pump). The ring bench met every ring row at
the three sign-off corners after each of them.

=========================================== ========= ============ ================
Attempt                                      total     bias share   ring at 1 MHz
                                             (ps rms)  (ps rms)     (dBc/Hz)
=========================================== ========= ============ ================
none (first cut)                             39.5      31.7         -84.0
1, floor gate line low-passed                22.1      1.5          -84.7
2, longer, lower-gm/I chain mirrors          15.6      1.4          -88.8
3, chain at four times its current           10.8      1.5          -91.2
=========================================== ========= ============ ================

1. A res_high_po resistor of 0.8 Mohm and a 9.8 pF MIM capacitor, a pole near 20 kHz,
   between the ibn_ring diode and the floor copies' gates. The floor has 14.6 times the
   V-to-I stage's transconductance, so the bias generator's noise on ibn_ring reached
   vctrl magnified. The ring's own mirrors then set the figure (xmnt 15.8 ps, mostly
   flicker, the sink 8.6 ps and xmpd 6.7 ps).
2. The sink reference and the sink at a third of their W/L (L = 3 um) and a narrower
   PMOS mirror, at the same currents. The larger gates slowed the chain: 27% of a vctrl
   step remained after 6 ns, against 5%, so the sweeps read K_vco at 225 in place of
   about 258 MHz/V and the 13.95 ps read is about 15.6 ps at the true gain.
3. The V-to-I stage (w = 80), its degeneration (four resistors in parallel), the floor
   (six copies of w = 80 over 24 resistors) and the PMOS mirror (15 units of 20 um)
   carry four times their current, and the sink copies nt at 0.83 (xmnt 144/2.5, six
   sink units of 20/2.5), so everything ahead of the sink has a quarter of its relative
   noise while gm and capacitance grow together. The filter became 0.2 Mohm with the
   MIM over an nfet gate capacitor (w = 600, l = 8, about 30 pF). This met the
   specification's 12 ps with 10.8 ps, and the model and drift benches met their rows
   at ss_hot. It adds about 1.15 mW and 0.07 pF on vctrl.

Attempt 3 is in this tree. After a supply ramp its filtered floor reached 1% of its
current only after 44.5 us (0.1% after 63.6 us), while the logic starts its first band
count 2 us after the preset that follows reset. A switch therefore bypasses the filter
resistor while the sequencer presets (section 7.2). The filter resistor is res_high_po
of 0.2 Mohm, because res_xhigh_po is noiseless in ngspice's .noise, its body being a
behavioural resistor. The filter capacitor is a 9.8 pF MIM placed over an nfet gate
capacitor of w = 600, l = 8, about 30 pF together at the floor's gate voltage of 0.52 to
0.60 V.

The ring bench met every ring row on the new ring at the three corners (signoff sim,
schematic), as given below. The start-up kick of section 7.2 is off in this bench.

=============================== ========= ========= =========
Figure                           tt        ss_hot    ff_cold
=============================== ========= ========= =========
f_low_ladder_mhz                 379.9     266.8     545.0
f_high_ladder_mhz                1271.0    977.8     1652.4
overlap_ladder_min_pct           51.1      36.2      56.2
f_low_mhz                        369.3     261.9     524.6
f_high_mhz                       1300.0    1010.8    1671.5
overlap_min_pct                  61.8      52.8      65.1
band_step_max_pct                8.15      8.98      8.01
kvco_min_per_v                   0.226     0.200     0.231
kvco_max_per_v                   0.368     0.363     0.383
=============================== ========= ========= =========

7.2 Floor bypass and start-up kick
----------------------------------

The sequencer holds preset_en high from the start of every calibration until the loop
closes, and the ring takes it as a port after ibn_ring. Two parts of the ring use it.

- The bypass switch xnbypass (nfet, w = 2, l = 0.15) shorts the floor filter's resistor
  while preset_en is high. The gate line then follows the ibn_ring diode, whose 20 uA
  charged the filter's capacitance from 0.13 V to its final value in about 0.6 us in
  the ramp deck at tt (schematic), after which the line settles with the diode's
  transconductance. When preset_en falls, the switch's channel charge steps the line
  by about -35 uV, which the resistor drains back over the filter's time constant.
- Each rising edge of preset_en starts a kick. A NAND of preset_en and its copy
  delayed by three l = 1 inverters turns on xpkick (pfet, w = 2) for 1.0 to 2.0 ns,
  which pulls a1 up against the ring's starved NMOS and leaves a1 high and b1 low when
  it lets go. xpkickb, always off, gives b1 the same load. The sequencer raises
  preset_en one reference cycle after reset, so reset must be held until the bias has
  started, within its budget of 1 us.

The ramp bench (benches/ramp.sp) runs the bias and the ring with the ring bench's
loads: the divider's input buffer, the output buffer and the spine's first buffer. vdd
rises from 0 in 100 ns through 1 ohm, band 8 and preset_en come through kit buffers,
and vctrl sits at V_mid through about 1 kohm. preset_en rises at 1.1 us, the first band
count is taken 2 us later, and preset_en falls 5 ns after that. No ring node is pulled
and no .ic is set. The bench prints the figures below, and each one with a limit is a
row of the project's configuration at the three corners with two mismatch samples. The
table gives the range over the two samples (signoff sim, schematic).

================================ ================= ================= =================
Figure                            tt                ss_hot            ff_cold
================================ ================= ================= =================
floor_final (V)                   0.5688 to 0.5715  0.5192 to 0.5223  0.6022 to 0.6046
floor_error_pct, at most 0.1      0.0002 to 0.0005  0.0019 to 0.0037  0.0000 to 0.0001
floor_step_uv                     -35.6 to -32.1    -33.8 to -32.7    -39.0 to -36.7
floor_step_pct, at most 0.01      0.0056 to 0.0062  0.0063 to 0.0065  0.0061 to 0.0065
ab_correlation, at most -0.9      -0.992 to -0.989  -0.974 to -0.968  -0.997 to -0.995
ck_correlation, at most -0.5      -0.718 to -0.717  -0.714 to -0.697  -0.683 to -0.664
ck_swing_pct, at least 90         114.6 to 115.0    114.1 to 114.3    111.4 to 111.7
f_count_mhz                       676.8 to 683.9    491.2 to 495.5    945.9 to 951.1
cpu_min                           1.65 to 1.86      1.51 to 1.57      6.39 to 6.49
================================ ================= ================= =================

The correlations are taken over the 30 ns before the first count. A balanced ring reads
near 0 and rings that move together read +1. The outputs read about -0.7 rather than -1,
because the restorer holds ck and ckb both high for about 100 ps an edge and ck's duty
is near 60%. ck overshoots both rails by about 7% into the output buffer's input.

Two probes at tt on copies of the ring, with no mismatch, show what the bench catches.
Without the kick, the rings started by themselves and read -0.991, because the divider's
input buffer loads ck alone and breaks the symmetry. Without the kick and with each pair
of ring nodes tied (a1 to b1, a2 to b2, a3 to b3), the rings ran in phase at 395 MHz and
read ab_correlation +1.000 and ck_correlation -0.062, which fail ramp_ring_antiphase and
ramp_output_antiphase.

The rows cost about 19 CPU-minutes at two samples, the fewest that signoff takes. A
sample takes 1.65 to 1.86, 1.51 to 1.57 and 6.39 to 6.49 CPU-minutes at tt, ss_hot
and ff_cold. At ff_cold each time point needs about 7.5 Newton iterations against 4.2
at tt, and neither a shorter largest step (25 or 50 ps), KLU, a looser trtol or chgtol,
nor a supply decoupling capacitor cut that by more than 8% in a 1.5 us test run.

7.3 Benches on the low-noise ring
---------------------------------

The benches below were run on the low-noise ring with its bypass and kick (signoff sim
of each bench at each corner, schematic blocks with the extracted pump). The model
bench's runs also wrote the parameter files of tests/cases (make model-cases), and the
logic bench then ran on them. Every row was met. The pump bench ran at tt without its
mismatch samples.

=============================== ========== ========== ========== ============
Figure                           tt         ss_hot     ff_cold    limit
=============================== ========== ========== ========== ============
drift.vlock_min_v                0.6392     0.6429     0.7059     at least 0.5
drift.vlock_max_v                1.0525     1.0948     1.0835     at most 1.2
model.bw_narrow_min_mhz          1.0835     1.1125     0.9508     at least 0.6
model.bw_narrow_max_mhz          1.1398     1.2012     1.0242     at most 1.8
model.pm_narrow_min_deg          63.30      62.60      61.02      at least 50
model.pm_wide_min_deg            56.32      51.70      60.25      at least 45
model.relock_max_us              1.18       1.38       1.28       at most 5
model.gain_error_max_pct         7.88       10.76      12.71      at most 20
hold.vctrl_drift_mv              4.092      2.996      3.078      at most 5
power.total_mw                   4.185      not run    not run    at most 14
pump.spur_dbc                    -69.98     not run    not run    at most -35
pump.phase_error_ps              -70.85     not run    not run    -150 to 150
obuf.duty_min_pct                48.89      not run    not run    no row
obuf.duty_max_pct                49.86      not run    not run    no row
obuf.ring_mw                     2.475      not run    not run    no row
=============================== ========== ========== ========== ============

The power bench read 4.185 mW at 900.04 MHz, locked in its window, against 3.011 mW
for the first cut of the ring in the CI run of the tree that carried it, so the
low-noise chain adds about 1.17 mW. The logic bench ran 28 cases with no failure and no
unknown after reset.

7.4 The closed loop on the low-noise ring and the narrow-gear pump
------------------------------------------------------------------

With the pump of section 5.5 and the loop bench's start mended (section 2.6: the
warm-up ends after a falling feedback edge, the floor line starts at the ring's bias
line, and the shot is chosen with its offset held), the benches below were run on
this tree (signoff sim of each bench at each corner, schematic with the extracted
pump; the pump's samples run two at a time).

=============================== ========== ========== ========== ============
Figure                           tt         ss_hot     ff_cold    limit
=============================== ========== ========== ========== ============
loop.locked                      1          0          1          at least 1
loop.dj_walk_ps                  -0.76      -6.48      -0.72      2 for locked
loop.dj_pp_ps                    5.57       18.08      2.70       at most 20
loop.model_error_pct             13.74      14.98      10.75      at most 20
loop.start_shots                 8          8          8          at most 8
power.total_mw                   4.21       not run    not run    at most 14
pump.phase_error_ps, nominal     17.40      not run    not run    -150 to 150
pump, 3-sigma of 20 samples      78.45      not run    not run    -150 to 150
=============================== ========== ========== ========== ============

The loop figures of the first ring's tree were dj_pp_ps 2.37, 5.42 and 6.51 and
model_error_pct 5.92, 6.48 and 4.88. On this ring the step run less the jitter run
falls faster than the linear model over the first comparisons and settles nearer the
step's end, which puts model_error_pct near 14%, still within the row's 20%; its cause
was not probed. The power bench read 4.21 mW at 900.03 MHz, locked in its window, with
the warm-up ending after a falling feedback edge at 152.4 ns and no second warm-up.

