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

Every figure in this datasheet comes from the schematic, with estimated junction areas
and wire loads. No block is drawn yet, and the model is not built yet.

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
wide   rising and falling    N/2 from MASH 1-1      100 MHz     I_cp         10 kohm   3.9 MHz
middle rising                N                      50 MHz      I_cp         10 kohm   2.0 MHz
narrow rising                N                      50 MHz      I_cp/4       20 kohm   1.0 MHz
====== ===================== ====================== =========== ============ ========= =========

A comparison is in the window when its two edges are less than 2.5 ns apart. Sixteen
in-window comparisons in a row move the loop from wide to middle and from middle to
narrow, and sixteen more raise the lock flag. Four comparisons in a row outside the
window return the loop to the wide gear and drop the lock flag, and so does a write of
N. The window detector updates its results 3 to 4 ns after each feedback edge, so the
logic samples them clear of any change. The PFD latches its both-edge enable while the
reference is high, so a mode change never creates or loses a reference event, and the
pump current and resistor change on falling reference edges, away from comparisons.

5. Block results
================

The table below gives each block's bench figures on the schematic, from `signoff sim`
of the block's own bench at the three sign-off corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Bench
   * - bias start-up (us)
     - 0.384
     - 0.455
     - 0.324
     - bias
   * - I_cp R / vdd
     - 0.0695
     - 0.0695
     - 0.0695
     - bias
   * - pump current at code 4 (uA)
     - 99.6
     - 79.3
     - 125.1
     - cp, mean of up and down
   * - up/down mismatch (%)
     - 2.12
     - 1.71
     - 2.60
     - cp, worst over 0.5 to 1.2 V
   * - vctrl leakage (nA)
     - 0.007
     - 0.76
     - 0.008
     - cp, pump idle
   * - R wide and narrow (kohm)
     - 10.2, 20.0
     - 12.3, 23.9
     - 8.4, 16.7
     - lf
   * - C1 and C2 (pF)
     - 32.7, 1.30
     - 36.6, 1.43
     - 29.0, 1.18
     - lf
   * - PFD reset delay (ps)
     - 175
     - 229
     - 140
     - pfd
   * - window, reference and feedback leading (ns)
     - 2.55, 2.65
     - 2.45, 2.45
     - 2.45, 2.65
     - window, 0.1 ns grid
   * - result update after fb (ns)
     - 3.67
     - 3.74
     - 3.41
     - window
   * - divider ratio errors, 4 to 31 at 1.6 GHz
     - 0
     - 0
     - 0
     - div
   * - divider power at 900 MHz (mW)
     - 0.35
     - 0.33
     - 0.38
     - div

The ring figures below come from the ring bench, every band at eight points of the
0.5 to 1.2 V control window with the bias, divider and output buffer as its load. The
ladder rows read each band at the bias block's own V_lo and V_hi taps (0.570 and
1.045 V at ss_hot, 0.600 and 1.100 V at tt, 0.630 and 1.155 V at ff_cold), which bound
the lock voltages that calibration accepts.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - lowest frequency, 0.5 to 1.2 V (MHz)
     - 371.8
     - 263.4
     - 529.1
     - at most 600
   * - highest frequency, 0.5 to 1.2 V (MHz)
     - 1319.5
     - 1032.5
     - 1693.3
     - at least 900
   * - smallest overlap, 0.5 to 1.2 V (%)
     - 60.1
     - 53.8
     - 62.6
     - at least 10
   * - lowest frequency, V_lo to V_hi (MHz)
     - 383.0
     - 268.4
     - 549.9
     - at most 600
   * - highest frequency, V_lo to V_hi (MHz)
     - 1288.3
     - 996.2
     - 1674.0
     - at least 900
   * - smallest overlap, V_lo to V_hi (%)
     - 49.2
     - 36.0
     - 52.8
     - at least 10
   * - largest band step (%)
     - 8.88
     - 9.29
     - 8.72
     - at most 9
   * - K_vco/f (1/V)
     - 0.23 to 0.35
     - 0.22 to 0.36
     - 0.22 to 0.37
     - 0.2 to 0.4
   * - band 0 at vdd (MHz)
     - 1348
     - 1060
     - 1735
     - below the divider's limit
   * - output duty (%)
     - 49.3 to 50.0
     - 50.1 to 50.7
     - 46.4 to 47.0
     - 45 to 55 (obuf bench)

The output duty row comes from the output buffer bench on the previous ring and has not
been rerun on this one. The divider bench, run at ff_cold with its clock at 1.75 GHz
(above band 0 at vctrl = vdd, 1735 MHz), counted every ratio of its sequence from 4 to
31 without an error.

The drift bench keeps the band that calibration would choose at one end of the
temperature and supply ranges (-40 °C and 1.89 V, or 125 °C and 1.71 V), the band
whose lock voltage lies between the ladder taps and nearest their middle. It then finds
the lock voltage of that band at the other three ends for 600, 750 and 900 MHz. The
table below gives the extremes over every case.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - lowest lock voltage (V)
     - 0.619
     - 0.585
     - 0.653
     - at least 0.5
   * - highest lock voltage (V)
     - 1.035
     - 1.033
     - 1.002
     - at most 1.2

6. Closed loop
==============

The loop bench closes the whole loop with every block on transistors and the logic
co-simulated, at N = 17 from fast_start with the band, code and vctrl chosen by its own
short ring sweep at the corner, and the first comparison aimed at 4 ns. The figures
below come from the CI run of this tree. The power bench starts at N = 18 in the
narrow gear and averages the supply over ten reference cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - locked
     - yes
     - yes
     - yes
     - 1
   * - first comparison (ns)
     - 2.942
     - -3.301
     - -4.209
     - aimed at 4
   * - lock time from reset release (us)
     - 1.065
     - 1.365
     - 1.245
     - none
   * - output frequency, last 20 cycles (MHz)
     - 849.4487
     - 849.6457
     - 849.9641
     - 850 within 0.1%
   * - deterministic jitter, last 20 cycles (ps)
     - 62.67
     - 138.61
     - 52.45
     - at most 20
   * - power at 900 MHz (mW)
     - 2.782
     - 
     - 
     - at most 14 (power bench)
