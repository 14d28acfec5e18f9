# levelgear real-number model

## 1 Design

The model closes the loop around the real logic (levelgear_logic) in Icarus. It holds the PFD, window detector, charge pump, loop filter, ring and divider as real-number equations, with parameters measured by the block benches at one corner. Only events are simulated: reference and feedback edges, pump switching and control changes. The VCO phase is integrated between them, so a calibration of 160 µs runs in about two seconds of one core.

The blocks are modelled as follows.

| block | model |
|---|---|
| PFD | tri-state on rising reference edges, and on falling edges too while both_edges is high; the mode passes only while the reference is high; both outputs clear pfd_reset_delay after both are set |
| pump | up current minus down current of the present code and gear (narrow selects the narrow currents); no current while disabled or presetting, and no current towards a rail within 0.15 V of it |
| filter | series R (r_narrow in the narrow gear, r_wide otherwise) with C1, and C2 on vctrl, solved exactly for a constant current between events; preset_en holds both capacitors at the selected ladder tap |
| ring | monotone cubic through the measured points of the selected band, extended by the end slope outside them; linearised at vctrl between events |
| divider | counts VCO cycles, takes p one VCO cycle into each count (4 at least), and sets fb div_delay after the last VCO edge of the count |
| window detector | 3.5 ns after each rising fb edge: win is set when that edge's comparison finished with its two edges less than window apart, rise when its reference edge was rising, and seq toggles |
| reference | 50 MHz, with a phase step that delays every edge from the next rising one |

The ring's curvature is lost only while vctrl moves by more than a few millivolts between events, which happens during acquisition and not in lock.

## 2 Parameter file

Each corner has one file of `key value` lines in SI units. A `#` starts a comment. Every key below is required except leak, and an unknown, repeated or unparsed key stops the run.

| key | unit | meaning |
|---|---|---|
| corner | | name printed in the log |
| vdd, v_lo, v_mid, v_hi | V | supply and ladder taps |
| r_wide, r_narrow | Ω | series resistor in the wide and middle gears, and in the narrow gear |
| c1, c2 | F | series capacitor, and the total capacitance on vctrl |
| i_up_wide_k, i_dn_wide_k, i_up_narrow_k, i_dn_narrow_k | A | pump currents at v_mid for code k = 0 to 7 |
| pfd_reset_delay | s | PFD reset delay |
| window | s | window of the detector, below 3.3 ns |
| div_delay | s | ck edge to fb edge |
| points | | number of vctrl points, 2 to 32 |
| vctrl_k | V | rising vctrl points |
| f_b_k | Hz | frequency of band b = 0 to 15 at vctrl_k |
| leak | A | constant current drawn from vctrl, 0 when absent |

## 3 Run top

model/model_run.sv runs one start from reset to lock. It is built by `make model` and run as `vvp -n build/model/model_run.vvp +params=FILE +n=N` with the options below.

| option | effect |
|---|---|
| +next=M | writes N = M once locked, and reports the relock |
| +fast_start +band=B +code=C | skips calibration, closes the loop in the wide gear from v_mid |
| +start_narrow +band=B +code=C | starts in the narrow gear at the ring's lock voltage for N |
| +step_ps=X +band=B +code=C | starts as start_narrow, then delays the reference by X ps once locked |
| +start_error_ps=X | places the first feedback edge X ps after a rising reference edge in the start modes |
| +ring_scale=X | scales every ring frequency by X |
| +trace | prints each change of gear and lock |

The run prints the lines below, then `assert_failures = K`. A run that does not lock within 20,000 reference cycles reports lock_us=-1, with band_error and trim_error as they were at any time during the run.

| line | fields |
|---|---|
| cal | n, band, code, vlock (C1 voltage 100 cycles after lock), kvco (ring slope at vlock, Hz/V), gain_ratio (I·K_vco/N over 112.5 µA × 200 MHz/V / 15, with I the mean of the middle gear's up and down currents at the code), lock_us (from the release of reset), band_error, trim_error |
| relock | from, to, us (from the register write to the lock flag, -1 when it does not return) |
| relock_band | from and to (band before and after the relock), calibrated (1 when the sequence preset vctrl again, so the relock was not inside a band) |
| step | k (comparison from the first delayed reference edge), error_ps (reference edge less feedback edge, so a late reference reads positive, less its mean over 16 comparisons before the step) |

## 4 Assertions

The monitor counts a failure for a gear change other than wide to middle, middle to narrow or any gear to wide (a start_narrow run may enter the narrow gear once as its loop closes), a lock flag outside the narrow gear, a lock flag raised after fewer than 16 in-window comparisons counted from the status register's change to the narrow gear (a correct flag is seen after 17 in this count), a first middle-gear comparison outside the window, and, after a calibration that reports no error, I·K_vco/N outside 0.8 to 1.2 of nominal.

## 5 Logic bench

tests/logic/logic_bench.sv runs the cases below around the model, and `python3 benches/logic.py` builds and runs it and prints cases, failures and reset_unknowns. It reads tests/cases/model_tt.txt, model_ss_hot.txt and model_ff_cold.txt, and fails when one is missing.

| case | passes when |
|---|---|
| reset | no output bit is unknown under reset, after the power-on release and after the reset release |
| cold start, N = 12, 15 and 18 at each corner | lock, no calibration error, lock held 200 cycles, vlock inside 0.5 to 1.2 V, the trim assertion, and a first middle comparison checked |
| one-step relock, 15 to 16 and back at each corner, 16 to 17 and back at tt | lock returns, within 5 µs with the band kept when the new lock voltage lies more than 30 mV inside the V_lo and V_hi taps, and by calibrating again when it lies more than 30 mV outside them |
| writes of 44, 11, 19 and 236 | each is rejected with n_rejected set, N kept and lock held |
| clk_fb stopped, at half rate and at double rate | the sequence restarts, lock drops, and lock returns once the clock is restored |
| ring scaled to 0.6 at N = 18 | band_error is set and the lock flag never rises in 20,000 cycles |
| fast_start at N = 13 and at N = 17 with a 4 ns error | lock within 20 µs, with the first middle comparison checked |
| start_narrow at N = 15 | the narrow gear from the release and lock within 2 µs |
| single misses every eighth comparison in the middle gear | the gear holds for 160 comparisons, and lock follows once they stop |
| three and four misses in lock | three keep lock, four return to the wide gear, and lock returns |
