===============================
levelgear design review results
===============================

1. Findings on the plan
=======================

The plan was reviewed before design work against the specification alone. Each finding
below was shown with a failing case, and the plan was changed before any block was
sized. The table gives the finding, its severity, the fix that is now in the design
and what covers it. A cover that names a key without a colon is a part listed in the
project's pending list and not yet built.

====== ============================================ ======== ================================================ ===============================================
ID     Failing case                                 Severity Fix                                              Cover
====== ============================================ ======== ================================================ ===============================================
DR-1   Beta-multiplier pump current makes I_cp R    serious  Unit current from a current-mode bandgap on      bias bench figure icp_r_v at every corner;
       rise 1.53x at 125 C; wide-gear margin                 res_high_po, so I_cp R is a resistor ratio       model bench rows bw_narrow_low, bw_narrow_high,
       42 to 45 degrees at ss_hot                            times a sum that rises 6% at 125 C               pm_narrow and pm_wide at every corner
DR-2   Trim from the secant slope misses the        serious  Three counts, a fit of f(vctrl) and the code     logic testbench curved-ring cases (slope code 5
       local gain by 0.64 to 1.20                            from the slope at the predicted lock voltage     against secant code 2); model bench rows
DR-3   One-sided band search at ss_hot, N = 18,     serious  Count the other bracketing band, keep the        ring bench figure band_step_max_pct; logic
       locks at 0.43 V                                       nearer, band steps of at most 9%, step the band  testbench bracketing and band-step cases
                                                             when the lock voltage is outside 0.6 to 1.1 V
DR-4   One-step change of N forces recalibration    serious  Keep the band when the fit's lock voltage lies   model bench row relock at every corner; logic
       and a 63 us relock                                    inside the taps                                  testbench keep-band cases near 0.6 and 1.1 V
DR-5   Shift to the middle gear lands on the wrong  serious  Held results with win, rise and seq; shift at    logic testbench cases at N = 13, 15 and 17;
       reference edge; flags raced the update                the fb edge after a falling-edge result          loop bench at N = 17 (lock_typical)
DR-6   Stopped feedback clock freezes lock          serious  Divider works to the ring's top frequency;       div bench at the top frequency (ratio_errors);
       detection with the flag high                          reference-domain supervision of the fb count;    logic testbench cases with fb stopped, at half
                                                             20 us limit on the wide gear                     and at double rate
DR-7   Every reset runs a 63 us calibration, so     serious  fast_start and start_narrow, sampled at reset    logic testbench start cases; loop and power
       no transistor run can start in lock                   release with band and code overridden; .ic on    benches start from preset codes
                                                             the filter
DR-8   Loop run time unbudgeted; fallback could     serious  Typical run records its points and seconds a     loop bench figures time_points, cpu_s;
       not measure deterministic jitter                      point; fallback starts from the settled state    README run table
                                                             and runs at least 40 cycles
DR-9   Crossing corners read as typical devices     serious  Crossings of ss with low R and C and ff with     make crossings (doc/crossings.rst); its misses
       with extreme passives                                 high R and C, each at -40 and 125 C              in pending: crossing_runs
DR-10  Spur budget at 250 MHz/V while K_vco         minor    K_vco/f at most 0.4 per volt; 2 mV ripple        ring bench figure kvco_max_per_v; pump bench
       reaches 450 MHz/V                                     budget; pump bench on the steepest band          on band 0 (ref_spur met at every corner)
DR-11  K_vco measurement error near 10%             minor    1024-cycle counts, 2 us wait after a preset,     logic testbench monitor (100-cycle wait before
                                                             vdd cancelled by the V/R bias                    every count, ratio 16)
DR-12  Ring jitter share ignored peaking            minor    Ring target of -93 dBc/Hz at 1 MHz               noise bench with the closed narrow loop;
                                                                                                              pending: integrated_jitter
DR-13  Leakage budgeted at the fast corner          minor    vctrl leakage below 3 nA at 125 C                cp and lf bench figures leak_na at ss_hot
DR-14  vctrl parasitics unbudgeted                  minor    C2 is the node's total capacitance               lf bench figure c2_pf
DR-15  Flow timed clk_fb too slowly                 minor    clk_fb timed at 5 ns                             flow bench (flow/constraint.sdc);
                                                                                                              pending: setup_slack_slow
DR-16  A write of 44 aliased to N = 12              minor    Range check on all eight data bits               logic testbench range-check case
DR-17  Ring nodes carried no wire load              minor    Estimated wire capacitance on every net          every block netlist (cw\_ capacitors)
====== ============================================ ======== ================================================ ===============================================

2. Second reading of the plan
=============================

A second reading of the plan and the specification, with no simulation, raised the five
cases below. Each was checked against the design as built, and the outcome is given.

====== ============================================ ======== ================================================ ===============================================
ID     Failing case                                 Severity Outcome                                          Cover
====== ============================================ ======== ================================================ ===============================================
SR-1   A recovery reset clears the fb edge counter  serious  Fixed. The Gray counter is outside the           logic testbench supervisor cases (N equals the
       and the fb domain's N, so the loop relocks            feedback domain's reset, and N is sent again     written value after recovery)
       at 750 MHz with the flag high                         from the reference domain before every close
SR-2   Drift of supply or temperature after         serious  Fixed. Band search keeps a band only when the    drift bench figures vlock_min_v and vlock_max_v
       calibration moves vctrl out of the window             fitted lock voltage lies between the taps; a     at every corner (project rows)
                                                             fixed-band bench holds the lock voltages of
                                                             600, 750 and 900 MHz, chosen at one end of
                                                             the ranges, to 0.5 to 1.2 V at the other ends
SR-3   Range rows use 0.5 to 1.2 V while            serious  Fixed. The ring bench reports the range and      ring bench figures f_low_ladder_mhz,
       calibration accepts only V_lo to V_hi at              overlap between the corner's own V_lo and V_hi   f_high_ladder_mhz and overlap_ladder_min_pct
       the corner's supply                                   taps, held to the specification's limits         (project rows)
SR-4   Trim spread of I K_vco/N reaches about 1.48  serious  The trim takes the slope of a quadratic fit at   model bench figure gain_error_max_pct (project
       and count error is 10% at N = 12                      the lock count and rounds 4 + code in the log    row, at most 20%); logic testbench trim cases
                                                             domain, and a bandgap holds the unit current
                                                             over supply and temperature (design notes,
                                                             section 3)
SR-5   The logic samples win, rise and seq while    serious  Fixed. The window detector takes fb and          window bench figures update_delay_ns and
       they change when the reference leads by               updates its results 3 to 4 ns after each fb      flag_errors
       about 4 ns                                            rising edge, clear of the next one
====== ============================================ ======== ================================================ ===============================================

3. Revision of the verification plan
====================================

The first transistor loop ended 0.8 us after lock, before the narrow gear had settled,
and the verification plan was revised to the two runs that the specification allows.
The revised plan was read once more for ways in which those runs fail to prove what they
claim, and for the drawn pump. The findings are given below with their state in this
design.

====== ============================================ ======== ================================================ ===============================================
ID     Failing case                                 Severity Fix                                              Cover
====== ============================================ ======== ================================================ ===============================================
DR-18  A jitter run started from a vctrl-only       serious  Move C1 and C2 together, correct the ring at     loop bench: start_drift_ps, start_charge_fc,
       correction loses 96% of it into C1 and                the runs' step size until the residual is below  start_reached and dj_walk_ps (DR-23, DR-36)
       starts out of lock                                    0.001% (DR-36)
DR-19  The loop bench's time did not fit CI         serious  Transistor runs share one correction and run     README run table of the CI run (loop bench
                                                             side by side; 50 minutes a corner, 75 for CI     46 to 47 minutes a corner, CI 66 minutes)
DR-20  locked = 1 could not tell a closed loop      serious  Step run less jitter run must fall below half    loop bench: the step run's half-step, hold,
       from an open one                                      the step in ten cycles, stay inside 30% from     window, count and charge-sign checks behind
                                                             cycle 20, every comparison in the window, the    locked
                                                             pump charge of the reducing sign
DR-21  The start transient used up the 20% model    serious  Compare the model with the step run less the     loop bench figure model_error_pct (step run
       comparison                                            jitter run, 1 ns step, same step size and code   less jitter run)
DR-22  The drawn pump was never judged as drawn     serious  The pump's cell gets its layout key, and a       signoff/cp.toml: DRC, LVS, pump_mismatch on
                                                             configuration of kind analog requires DRC, LVS   the extracted pump, layout fault
                                                             and the mismatch row on the extracted netlist    gate_pad_missing; the cp cell's layout key in
                                                                                                              signoff/levelgear.toml
====== ============================================ ======== ================================================ ===============================================

4. Review of the settled loop, the drawn pump, the flow and the noise budget
============================================================================

The settled loop, the drawn pump, the flow and the noise budget were read side by side
against the specification. The findings that concern the loop bench's measurements and
CI's time, the low-noise ring and the pump's narrow-gear switches are given below with
their state in this design. The other findings of that review (DR-25, DR-27, DR-28,
DR-32, DR-34 and DR-35) concern the window inputs, the model's counts, the timers at the
crossings and the block rows, and are not built yet.

====== ============================================ ======== ================================================ ===============================================
ID     Failing case                                 Severity Fix                                              Cover
====== ============================================ ======== ================================================ ===============================================
DR-23  A clock 0.0099% fast read 0.00 ps of         serious  Error against the ideal grid 1/(N f_ref),        loop bench figures dj_pp_ps and dj_walk_ps at
       deterministic jitter, because a fitted                anchored to the reference edges, mean removed    every corner; tests/test_measure_jitter.py
       slope was removed                                     only, walk of the fitted slope printed           (the 0.0099% clock reads 39.6 ps)
DR-24  model_error_pct used the loop bench's own    serious  The loop bench repeats the model bench's pump,   loop bench figure model_error_pct, with its
       K_vco, 1.5% off the model bench's                     filter and ring runs and derives the linear      parameters and their source printed
                                                             model's parameters as the model bench does
DR-26  The pump's static phase error sloped with    serious  A steering pair of a quarter width for the       static_phase_error and
       vctrl: -2.46 to +0.11 fC of net charge a              narrow gear, each switch gate driven by its own  static_phase_error_mismatch (pump bench, 20
       comparison from 0.5 to 1.2 V, about 103 ps            NAND or NOR so that the pair not in use injects  samples at tt, extracted pump); the cp bench's
                                                             nothing; the full pair kept for the wide and     net_charge figures at 0.5, 0.85 and 1.2 V,
                                                             middle gears; a net-charge run in the cp bench   printed without a row (pending net_charge while
                                                                                                              the architecture's 0.5 fC is missed)
DR-29  The low-noise ring's filtered floor settled  serious  An nfet (w = 2, l = 0.15) shorts the floor       rows ramp_floor_settled and ramp_floor_release
       in 45 to 64 us against a 2 us wait before             filter's resistor while preset_en is high        (ramp bench, every corner, two mismatch
       the first band count                                                                                   samples)
DR-30  CI ran the loop benches last and took 154    serious  Loop rows first in the locked limits, a pool     README run table with each bench's wall and CPU
       minutes on a slower host                              of nproc less two, bench minutes at three times  time; pending ci_time (attempt 3) while CI
                                                             their wall time, pump samples without the        takes over 60 minutes and its CPU is not halved
                                                             spur's ring run, shorter jitter runs, the
                                                             pump's levels side by side, block runs on
                                                             three workers
DR-31  Nothing started the ring: two coupled rings  serious  A pulse of 1 to 2 ns on each rising edge of      rows ramp_ring_antiphase, ramp_output_antiphase
       moving together have a stage gain near 2.5,           preset_en pulls ring node a1 up, with an off     and ramp_output_swing (ramp bench from a supply
       so an in-phase mode was not ruled out                 twin on b1 for balance                           ramp, no node pulled, every corner, two
                                                                                                              mismatch samples)
DR-33  The power bench borrowed the loop bench's    serious  The power bench finds its own deck's             power bench figure settled_phase_ps
       settled phase                                         zero-charge phase by charge runs
DR-36  A figure without a fitted slope measures     serious  Start from shots of the held closed deck with    loop bench figures start_drift_ps,
       the bench's start                                     no drift of the phase error and no net charge    start_charge_fc, start_phase_ps and dj_walk_ps;
                                                             after the restart (at most 0.12 ps a cycle and   locked, which is 0 when the walk exceeds 2 ps
                                                             0.06 fC), the jitter run continuing the chosen
                                                             shot; locked = 0 when the walk exceeds 2 ps;
                                                             pending lock_corners (attempt 3) at ff_cold
DR-37  The loop bench's budget did not add up       serious  45 minutes a loop bench with the block runs and  README run table (loop bench wall and CPU at
                                                             the tighter start inside it; 60 minutes for CI   each corner); pending ci_time (attempt 3)
DR-38  The pump's planted fault would stop reaching serious  The fault is re-made on the narrow pair's idle   faults check of the pump's own configuration
       a row once the narrow gear has its own pair           sink switch (xqdni) and judged by pump_mismatch, (tests/faults/cp_idle_sink_on_dn.patch fails
                                                             which covers both gears and every code           spec:pump_mismatch)
BR-1   The ring's mirrors lag 7.4 deg at the wide   serious  MIM from vctrl to the sink gate; the model       rows ring_lag and pm_wide
       crossing, which the static K_vco missed;              adds the measured lag
       pm_wide 39.6 deg at ss_hot
====== ============================================ ======== ================================================ ===============================================
