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

Replica amplifier cannot absorb one branch alone (open)
   With one branch on alone, the other branch's current (up to 137 uA) exceeds what the
   replica amplifier can drive, so the idle node runs to a rail and the kick cuts the
   up current by about 4% for 50 ns. The source reference now comes from the ibn_cp
   node, away from the switched gate line. The pump bench measures up as down plus the
   net current with both branches on, the state of a locked loop. A class-AB replica
   output is the planned fix.
