====================
levelgear datasheet
====================

1. Description
==============

levelgear is an integer-N charge-pump PLL for SKY130 that makes the fabric clock of a
switch ASIC, 50 MHz × N for N = 12 to 18 (600 to 900 MHz), from a 50 MHz reference at
1.8 V ±5% from -40 to 125 °C. It shifts through three bandwidth gears. It acquires in a
wide gear that compares both reference edges with a 100 MHz feedback clock, whose ratio
N/2 comes from a MASH 1-1 modulator, settles in a middle gear that is integer-N on
rising edges, and holds lock in a narrow gear with a quarter of the pump current and
twice the series resistance. Only the narrow gear is used for jitter and spur, and it is
always integer-N.

Every transistor figure in this datasheet comes from the schematic, with estimated
junction areas and wire loads, except the charge pump's. The pump is drawn, and every
bench that holds it simulates its extracted netlist. Every loop figure after trim comes
from the real-number model fitted to those block runs at the same corner.

2. Ports
========

The IP's top level (circuits/levelgear.spice with the logic in rtl/) has the ports below.

============= ========= ==================================================================
Port          Direction Function
============= ========= ==================================================================
ref_in        in        50 MHz reference, 50% duty, driven through 50 ohm
clk_out       out       50 MHz × N, rail to rail, into the spine's first buffer
por_n         in        power-on reset of the registers and the logic
rst_n         in        reset of the sequencer and the loop, registers kept
we, addr[1:0] in        register write strobe and address, on clk_ref
wdata[7:0]    in        register write data
rdata[7:0]    out       register read data
lock          out       lock flag
vdd, vss      supply    1.71 to 1.89 V
============= ========= ==================================================================

3. Registers
============

The registers are written synchronously to the reference clock. They are cleared by
por_n alone, so they can be written while rst_n holds the loop in reset.

======= ======== ============================================================================
Address Register Fields
======= ======== ============================================================================
0       CTRL     N[4:0] in bits 4 to 0, bit 5 zero, fast_start bit 6, start_narrow bit 7
1       STATUS   lock bit 0, gear[1:0] bits 2 and 1, busy, band_error, trim_error, n_rejected
2       BAND     band[3:0], override bit 4
3       CODE     code[2:0], override bit 3
======= ======== ============================================================================

A write of CTRL is accepted only when N is 12 to 18 and bit 5 is zero. Any other byte
is rejected, the previous N is kept and n_rejected is set until the next accepted write.
fast_start and start_narrow are sampled at the release of rst_n. fast_start closes the
loop at once in the wide gear with the band and code written, and start_narrow starts
in the narrow gear with the pump on.

4. Gears
========

The gears are defined below. The bandwidth targets are nominal at N = 15.

====== ===================== ====================== =========== ============ ========= =========
Gear   PFD edges             Divider ratio          Comparisons Pump current Series R  Bandwidth
====== ===================== ====================== =========== ============ ========= =========
wide   rising and falling    N/2 from MASH 1-1      100 MHz     I_cp         10 kohm   4.4 MHz
middle rising                N                      50 MHz      I_cp         10 kohm   2.3 MHz
narrow rising                N                      50 MHz      I_cp/4       20 kohm   1.15 MHz
====== ===================== ====================== =========== ============ ========= =========

A comparison is in the window when its two edges are less than 2.5 ns apart. Sixteen
in-window comparisons in a row move the loop from wide to middle and from middle to
narrow, and sixteen more raise the lock flag. Four comparisons in a row outside the
window return the loop to the wide gear and drop the lock flag, and so does a write of
N. The window detector updates its results 3 to 4 ns after each feedback edge, so the
logic samples them clear of any change. The PFD latches its both-edge enable while the
reference is high, so a mode change never creates or loses a reference event, and the
pump current and resistor change on falling reference edges, away from comparisons.

5. Calibration
==============

After reset the logic holds the pump disabled, presets vctrl to V_mid and searches the
band. Every count is of the feedback clock at ratio 16 over 1024 reference cycles
(64N at the target), taken at least 100 reference cycles after a change of band or
preset. The search is binary over four steps, and the other band that brackets the
target is then counted and the nearer one kept. Counts at V_lo and V_hi follow, and a
quadratic through the three counts gives the lock count's slope, from which 4 + code is
set for I·K_vco/N of 112.5 uA × 200 MHz/V / 15, rounded in the log domain. A lock voltage
outside the taps steps the band and repeats the counts. The loop then closes in the wide
gear.

The timing of the sequence is given below in reference cycles of 20 ns.

=================================== ============ =======
Step                                Cycles       Time
=================================== ============ =======
reset release to loop closed        8,078        162 us
each further band step              about 3,380  68 us
code update after a write of N      about 80     1.6 us
=================================== ============ =======

A write of N that the stored fit places between V_lo and V_hi keeps the band and
recomputes the code. Any other write restarts the sequence. band_error is set when the
fit puts the lock voltage outside 0.5 to 1.2 V in every band it reaches, and trim_error
when the nearest code leaves I·K_vco/N more than 20% from nominal. Both are kept until
the next trim result, and the nearest band and code are used.

The trim cannot see the pump's unit current. A bandgap in the bias block holds that
current over supply and temperature, so I·K_vco/N after trim moves only with R's process
spread and the code's rounding. The design notes (section 3) give the analysis and the
model bench's figures.

6. Results
==========

The table below gives the main figures of each bench at the three sign-off corners,
from the CI run of this tree. It is written by doc/results.py from that run's logs. The
transistor benches simulate the schematic with the charge pump extracted from its
layout, and the model rows come from the real-number model fitted to that corner's
block runs. The loop bench's settling run has
the ring and divider behavioural and the logic co-simulated; its jitter and step runs
and the power run have every block on transistors with the logic's outputs held at
their narrow-gear levels (loop at N = 17, power at N = 18 at tt).
The CI run behind the table took 92.1 minutes and 621.2 CPU-minutes (fresh clone, 8 cores). Every failed row of
signoff/levelgear.toml stood on the pending list, and the drawn pump's own configuration
passed. The deterministic jitter is the error of clk_out against the ideal grid
1/(N f_ref) with only its mean removed, and the walk of its fitted slope is given beside
it. The loop bench reads locked = 0 when that walk exceeds 2 ps.

6.1 Gears
---------

The table below gives each gear's bandwidth over N = 12 to 18 at the trimmed band and
code, its lowest phase margin, and the lock and relock times, from the model bench of the
same CI run. The bandwidth is the open-loop unity-gain frequency of the linear model, and
the phase margin includes the sampling delay and the ring's lag from vctrl to frequency.
The lag and the ring's load on vctrl are measured on the transistor ring, loaded by the
divider and the output buffer, with a 10 mV sine on vctrl at the wide-gear crossing of
N = 12, 15 and 18, each in its band and at its lock voltage, and interpolated linearly
in N between them. The lag enters the model as a delay. All
figures are model figures, fitted to that corner's block runs (schematic, extracted
pump).

.. gear figures: begin

.. list-table::
   :header-rows: 1

   * - Gear
     - Figure
     - tt
     - ss_hot
     - ff_cold
   * - wide
     - bandwidth (MHz)
     - 4.32 to 4.75
     - 4.57 to 4.87
     - 4.10 to 4.41
   * - 
     - phase margin, lowest (deg)
     - 53.5
     - 47.2
     - 58.9
   * - middle
     - bandwidth (MHz)
     - 2.30 to 2.54
     - 2.50 to 2.69
     - 2.17 to 2.33
   * - 
     - phase margin, lowest (deg)
     - 57.9
     - 55.4
     - 57.7
   * - narrow
     - bandwidth (MHz)
     - 1.17 to 1.30
     - 1.27 to 1.36
     - 1.11 to 1.19
   * - 
     - phase margin, lowest (deg)
     - 62.3
     - 60.4
     - 61.5
   * - all
     - ring's lag behind vctrl at the wide gear's crossing (deg)
     - -1.4 to 0.3
     - 0.1 to 0.7
     - -2.2 to -0.3
   * - all
     - lock from reset release, calibration included, longest (us)
     - 162.55
     - 162.57
     - 162.63
   * - all
     - relock after a one-step change of N that keeps the band, datasheet section 5 (us)
     - 1.18
     - 1.34
     - 1.26

.. gear figures: end

6.2 Narrow gear in the loop
---------------------------

The narrow gear's figures on transistors are given below, from the same CI run. Power and
the random jitter estimate are judged at tt alone. The pump bench drives the reference
with 0.5 ns edges through 50 ohm and fb from a copy of the divider's output stage, at
pump code 4. The static phase error moves by tens of picoseconds with the code that the
trim picks and with the reference's edge rate, so its figure holds for those conditions.

.. narrow figures: begin

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Bench and source
   * - reference spur (dBc)
     - -71.51
     - -73.48
     - -66.39
     - pump, schematic, extracted pump
   * - static phase error, code 4, 0.5 ns reference edges, worst over 0.5 to 1.2 V (ps)
     - 20.63
     - -15.095
     - 17.009
     - pump, schematic, extracted pump
   * - deterministic jitter against the ideal grid, N = 17 (ps pp)
     - 3.25
     - 3.58
     - 2.16
     - loop, schematic, extracted pump
   * - walk of that error's fitted slope over the window (ps)
     - -0.92
     - 0.16
     - -0.29
     - loop, schematic, extracted pump
   * - supply power at 900 MHz (mW)
     - 4.229
     - n/a
     - n/a
     - power, schematic, extracted pump
   * - random jitter estimate, 100 kHz to 25 MHz (ps rms)
     - 10.273
     - n/a
     - n/a
     - noise, estimate from .noise and the ring's impulse sensitivity, schematic, extracted pump

.. narrow figures: end

6.3 Area
--------

The charge pump is the only drawn analog block. The logic's area comes from the flow
bench. Every other block's area is an estimate from its netlist, with the transistor
area scaled by the drawn pump's ratio of cell area to transistor area.

.. area figures: begin

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - cp
     - 18048
     - drawn, from the cp configuration's sign-off run
   * - logic
     - 28959
     - cell area without tap cells, from the flow bench (sky130hd, routed)
   * - bias
     - 12072
     - estimate, transistor area times 6.74 plus resistors, PNPs and MIM
   * - pfd
     - 1097
     - estimate, transistor area times 6.74 plus resistors, PNPs and MIM
   * - window
     - 1363
     - estimate, transistor area times 6.74 plus resistors, PNPs and MIM
   * - lf
     - 20108
     - estimate, transistor area times 6.74 plus resistors, PNPs and MIM
   * - ring
     - 70411
     - estimate, transistor area times 6.74 plus resistors, PNPs and MIM
   * - div
     - 1660
     - estimate, transistor area times 6.74 plus resistors, PNPs and MIM
   * - obuf
     - 319
     - estimate, transistor area times 6.74 plus resistors, PNPs and MIM
   * - total
     - 154036
     - sum, estimates included

.. area figures: end

6.4 Bench figures
-----------------

The table below lists each bench's main figures at the three corners.


.. bench figures: begin

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Bench
   * - bias start-up (us)
     - not run
     - not run
     - not run
     - bias
   * - pump unit current times R over vdd
     - not run
     - not run
     - not run
     - bias
   * - bias power (mW)
     - not run
     - not run
     - not run
     - bias
   * - pump up current, code 4, wide gear (uA)
     - not run
     - not run
     - not run
     - cp
   * - pump down current, code 4, wide gear (uA)
     - not run
     - not run
     - not run
     - cp
   * - pump current, code 4, narrow gear (uA)
     - not run
     - not run
     - not run
     - cp
   * - up/down mismatch over 0.5 to 1.2 V, every code and gear (%)
     - not run
     - not run
     - not run
     - cp
   * - idle node off vctrl, one branch on alone (mV)
     - not run
     - not run
     - not run
     - cp
   * - vctrl leakage, pump idle (nA)
     - not run
     - not run
     - not run
     - cp
   * - static phase error, narrow gear, code 4, 0.5 ns reference edges, worst over 0.5 to 1.2 V (ps)
     - 20.63
     - -15.095
     - 17.009
     - pump
   * - reference spur, narrow gear (dBc)
     - -71.51
     - -73.48
     - -66.39
     - pump
   * - ring gain in the pump bench, band 0 (MHz/V)
     - 355.8
     - 263.2
     - 459.9
     - pump
   * - series R, wide and middle gear (kohm)
     - not run
     - not run
     - not run
     - lf
   * - series R, narrow gear (kohm)
     - not run
     - not run
     - not run
     - lf
   * - C1 (pF)
     - not run
     - not run
     - not run
     - lf
   * - C2 on vctrl (pF)
     - not run
     - not run
     - not run
     - lf
   * - PFD reset delay (ps)
     - not run
     - not run
     - not run
     - pfd
   * - window, reference leading (ns)
     - not run
     - not run
     - not run
     - window
   * - window, feedback leading (ns)
     - not run
     - not run
     - not run
     - window
   * - result update after fb (ns)
     - not run
     - not run
     - not run
     - window
   * - divider ratio errors, 4 to 31
     - not run
     - not run
     - not run
     - div
   * - divider power at 900 MHz (mW)
     - not run
     - not run
     - not run
     - div
   * - output duty, lowest (%)
     - not run
     - not run
     - not run
     - obuf
   * - output duty, highest (%)
     - not run
     - not run
     - not run
     - obuf
   * - ring, lowest frequency over 0.5 to 1.2 V (MHz)
     - 369.338
     - 261.901
     - 524.69
     - ring
   * - ring, highest frequency over 0.5 to 1.2 V (MHz)
     - 1303.21
     - 1014.28
     - 1670.39
     - ring
   * - ring, lowest frequency between the taps (MHz)
     - 381.992
     - 268.501
     - 546.467
     - ring
   * - ring, highest frequency between the taps (MHz)
     - 1273.68
     - 981.107
     - 1652.56
     - ring
   * - ring, smallest band overlap between the taps (%)
     - 50.6418
     - 37.0868
     - 56.9672
     - ring
   * - ring, largest band step (%)
     - 8.1801
     - 8.78293
     - 7.87704
     - ring
   * - ring, smallest K_vco/f (1/V)
     - 0.229168
     - 0.202819
     - 0.243958
     - ring
   * - ring, largest K_vco/f (1/V)
     - 0.356831
     - 0.364646
     - 0.363198
     - ring
   * - kept band, lowest lock voltage (V)
     - 0.6348
     - 0.6112
     - 0.6859
     - drift
   * - kept band, highest lock voltage (V)
     - 1.0238
     - 1.035
     - 1.0579
     - drift
   * - narrow bandwidth after trim, lowest (MHz)
     - 1.1747
     - 1.27
     - 1.1073
     - model
   * - narrow bandwidth after trim, highest (MHz)
     - 1.2974
     - 1.3606
     - 1.1904
     - model
   * - narrow phase margin, lowest (deg)
     - 62.2815
     - 60.3697
     - 61.544
     - model
   * - wide phase margin, lowest (deg)
     - 53.4531
     - 47.2037
     - 58.9238
     - model
   * - relock after a one-step change of N that keeps the band, datasheet section 5 (us)
     - 1.18
     - 1.34
     - 1.26
     - model
   * - I K_vco / N off nominal after trim, worst (%)
     - 9.7055
     - 8.2421
     - 17.264
     - model
   * - ring's lag behind vctrl at the wide gear's crossing, largest (deg)
     - 0.315
     - 0.741
     - -0.267
     - model
   * - lock time from reset release, N = 17 (us)
     - not printed
     - not printed
     - not printed
     - loop
   * - output frequency, last 20 cycles (MHz)
     - not printed
     - not printed
     - not printed
     - loop
   * - time-interval error against the ideal grid, last 20 cycles (ps pp)
     - 3.25
     - 3.58
     - 2.16
     - loop
   * - supply power at N = 18 (mW)
     - 4.229
     - not run
     - not run
     - power
   * - output frequency in the power window (MHz)
     - 900.003
     - not run
     - not run
     - power
   * - lock flag high over the power window
     - 1
     - not run
     - not run
     - power
   * - drawn pump area (um2)
     - 18048
     - same
     - same
     - cp layout

.. bench figures: end
