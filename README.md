# levelgear

levelgear is a fabric-clock PLL for SKY130. It makes 600 to 900 MHz (50 MHz × N, N = 12
to 18) from a 50 MHz reference at 1.8 V ±5% from -40 to 125 °C, and it is integer-N
whenever it is locked. The loop acquires in a wide gear that compares both reference
edges with a 100 MHz feedback clock divided by a MASH 1-1 modulator, settles in a middle
gear that is integer-N on rising edges, and holds lock in a narrow gear with a quarter of
the pump current and twice the series resistance. Every analog block is a hand-written
transistor subcircuit, and the logic is synthesisable SystemVerilog, co-simulated with
the transistors in ngspice through d_cosim and Icarus Verilog.

```
 ref 50 MHz ──50 Ω──► pfd ──up/dn──► cp ──► lf (vctrl) ──► ring ──► obuf ──► clk_out (spine)
                       ▲  │                     ▲            │
                       │  └──up/dn──► window    │ band       ▼
                       │               │ win    │           div ◄── p (ratio)
                       │ fb            ▼        │            │
                       └─────────────────── logic ◄──────────┘ fb
                                 (gear, MASH 1-1, lock, supervisor, registers)
                       bias ──► cp, ring, window
```

## Results

The table below gives every row of the sign-off configuration at the three sign-off
corners, from the CI run of this tree. It is written by `doc/results.py` from the logs
of that run's benches in `build/signoff/levelgear/spec`. Each value names the bench that made it and
whether it comes from the schematic or the model (the model bench's figures come from
the real-number model fitted to the block runs). The charge pump is the one drawn block,
and every bench that holds it simulates its extracted netlist, so its source reads
"schematic, extracted pump". A row that shows "not run" has no bench yet, and every row that is not met or
not run stands in `signoff/pending` with its reason.

The tables come from the CI run of this tree (fresh clone, copy of the shared folder,
empty HOME, CI=true, 8 cores): 92.1 minutes of wall time and 621.2 CPU-minutes (user plus
sys of `.ci/run`). It ended in SIGNOFF PASS for the drawn pump's configuration
(signoff/cp.toml) and SIGNOFF OPEN for signoff/levelgear.toml, 33 of 34 rows met
(38 of 39 items), with the one failed row (setup_slack_slow) in the pending list and
every planted fault caught (three in signoff/levelgear.toml, two in signoff/cp.toml).
After that run only documents, these tables, the plots and the wording of pending rows
changed. Only SIGNOFF PASS is signed off.

<!-- results: begin -->
| Row | tt | ss_hot | ff_cold | Limit | Bench | Source |
|---|---|---|---|---|---|---|
| lock_typical | 1 | n/a | n/a | at least 1 | loop | schematic, extracted pump |
| lock_corners | 1 | 1 | 1 | at least 1 | loop | schematic, extracted pump |
| deterministic_jitter | 3.25 | 3.58 | 2.16 | at most 20 ps | loop | schematic, extracted pump |
| model_agreement | 13.96 | 15.2 | 12.64 | at most 20 % | loop | schematic, extracted pump |
| power | 4.229 | n/a | n/a | at most 14 mW | power | schematic, extracted pump |
| integrated_jitter | 10.273 | n/a | n/a | at most 12 ps | noise | schematic, extracted pump |
| integrated_jitter_stretch (stretch) | 10.273 | n/a | n/a | at most 9 ps | noise | schematic, extracted pump |
| route_violations | 0 | n/a | n/a | at most 0 | flow | routed layout |
| setup_slack_slow | -0.282 | n/a | n/a | at least 0 ns | flow | routed layout |
| hold_slack_slow | 0.183 | n/a | n/a | at least 0 ns | flow | routed layout |
| setup_slack_fast | 0.621 | n/a | n/a | at least 0 ns | flow | routed layout |
| hold_slack_fast | 0.098 | n/a | n/a | at least 0 ns | flow | routed layout |
| range_low | 369.338 | 261.901 | 524.69 | at most 600 MHz | ring | schematic |
| range_high | 1303.21 | 1014.28 | 1670.39 | at least 900 MHz | ring | schematic |
| band_overlap | 62.3796 | 54.5687 | 66.04 | at least 10 % | ring | schematic |
| bw_narrow_low | 1.1747 | 1.27 | 1.1073 | at least 0.6 MHz | model | model |
| bw_narrow_high | 1.2974 | 1.3606 | 1.1904 | at most 1.8 MHz | model | model |
| pm_narrow | 62.2815 | 60.3697 | 61.544 | at least 50 deg | model | model |
| pm_wide | 53.4531 | 47.2037 | 58.9238 | at least 45 deg | model | model |
| relock (one-step change of N that keeps the band, datasheet section 5) | 1.18 | 1.34 | 1.26 | at most 5 us | model | model |
| ref_spur | -71.51 | -73.48 | -66.39 | at most -35 dBc | pump | schematic, extracted pump |
| ref_spur_stretch (stretch) | -71.51 | -73.48 | -66.39 | at most -42 dBc | pump | schematic, extracted pump |
| static_phase_error (code 4, 0.5 ns reference edges, worst over 0.5 to 1.2 V) | 20.63 | -15.095 | 17.009 | -150 to 150 ps | pump | schematic, extracted pump |
| static_phase_error_mismatch (3sigma of 20 samples) | 70.9091 | n/a | n/a | -150 to 150 ps | pump | schematic, extracted pump |
| logic_cases | 28 | n/a | n/a | at least 8 | logic | model |
| logic_failures | 0 | n/a | n/a | at most 0 | logic | model |
| logic_reset_unknowns | 0 | n/a | n/a | at most 0 | logic | model |
| range_low_ladder | 381.992 | 268.501 | 546.467 | at most 600 MHz | ring | schematic |
| range_high_ladder | 1273.68 | 981.107 | 1652.56 | at least 900 MHz | ring | schematic |
| band_overlap_ladder | 50.6418 | 37.0868 | 56.9672 | at least 10 % | ring | schematic |
| drift_lock_low | 0.6348 | 0.6112 | 0.6859 | at least 0.5 V | drift | schematic |
| drift_lock_high | 1.0238 | 1.035 | 1.0579 | at most 1.2 V | drift | schematic |
| ramp_floor_settled (every sample of 2 samples) | 0.000618909 | n/a | n/a | at most 0.1 % | ramp | schematic |
| ramp_floor_release (every sample of 2 samples) | 0.00608935 | n/a | n/a | at most 0.01 % | ramp | schematic |
| ramp_ring_antiphase (every sample of 2 samples) | -0.991761 | n/a | n/a | at most -0.9 | ramp | schematic |
| ramp_output_antiphase (every sample of 2 samples) | -0.743379 | n/a | n/a | at most -0.5 | ramp | schematic |
| ramp_output_swing (every sample of 2 samples) | 115.373 | n/a | n/a | at least 90 % | ramp | schematic |
| gain_error | 9.7055 | 8.2421 | 17.264 | at most 20 % | model | model |
| ring_lag | 0.315 | 0.741 | -0.267 | at most 4 deg | model | model |
| vctrl_hold | 4.822 | 4.068 | 1.887 | at most 5 mV | hold | schematic, extracted pump |
| bandgap_operating_point (every sample of 20 samples) | 0.999996 | n/a | 1 | 0.98 to 1.02 | bias | schematic |
<!-- results: end -->

The loop bench makes the two runs of the architecture's verification section at N = 17.
A settling run with the PFD, window detector, pump, filter and bias on transistors, the
logic co-simulated and the ring and divider behavioural (fitted to the whole deck's
open-loop curve at the corner) goes from preset codes through the three gears to lock
and on until it has settled. Every block then runs on transistors with the logic's
outputs held at their narrow-gear levels, in a jitter run of 22 reference cycles and a
step run of 30 with the reference 1 ns late. Both start from a steady state of the
closed deck, found by four-cycle shots of it beside the settling run: after the
restart, the chosen shot's phase error drifts by at most 0.12 ps a cycle and its net
charge is at most 0.06 fC a comparison. The
deterministic jitter is the error of clk_out against the ideal grid 1/(N f_ref) over the
jitter run's last 20 reference cycles, with only its mean removed, and locked is 0 when
the error's fitted slope walks more than 2 ps over that window. The model comparison
steps the model bench's linear model, with its parameters from the bench's own repeat of
the model bench's block runs (design notes, section 2.6). The power bench runs the same
held deck at N = 18, started in lock at its own zero-charge phase.

## Running it

Two commands set up and run everything on a fresh machine with the tools listed below.
The first runs the main job, the closed loop at the typical corner, and prints lock,
gear order, output frequency and jitter. The second runs the whole test: the unit tests,
the logic testbench, `signoff run` on each configuration in `signoff/`, and the pending
list. It is the command that CI runs. `make check` gives `signoff run` a pool of the
machine's cores less two, because each loop bench runs up to six ngspice processes while
signoff counts it as one job, and every bench but the loop bench runs at nice 5.

    python3 -m pip install numpy scipy matplotlib pytest && make loop CORNER=tt
    python3 -m pip install numpy scipy matplotlib pytest && make check

`make ring`, `make power`, `make pump`, `make noise` (the random jitter estimate at tt),
`signoff sim signoff/levelgear.toml ramp --corner CORNER` (the ring's start from a supply ramp),
`make flow` (the logic through the stock OpenROAD flow on sky130hd at its slow and fast
corners), `make layout` (the drawn pump's GDS), `make model-cases` (the model parameters
in tests/cases, from the model bench at each corner) and
`signoff sim signoff/levelgear.toml BENCH --corner CORNER` run a single bench.
`make plots` and `make noise-plot` redraw the plots in doc/ from the last runs at tt.
`make crossings` runs each block's bench at the six crossing corners of
benches/crossing_corners.toml and writes the table doc/crossings.rst. It takes about
40 minutes on two cores, and CI never runs it.

## Tools

The project needs ngspice 45 with XSPICE and its Icarus shim (ivlng), Icarus Verilog 13,
Yosys with read_slang, OpenROAD-flow-scripts in `$FLOW_HOME` with its sky130hd platform,
GNU make, Python 3.11 with numpy, scipy, matplotlib and pytest,
the SKY130 kit in `$PDK_ROOT/sky130A`, KLayout's Python module in `$PYTHON_EXE` (it
draws the pump), and `signoff`, the sign-off command installed on the machine, which
runs DRC, extraction and LVS of the drawn pump with KLayout, Magic and netgen. signoff judges every row of the specification against the locked limits.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

## Run times

The table below gives the wall and CPU time of each bench at each corner in the CI run
of this tree, in minutes. The wall time runs from the first to the last file that the
run wrote, and the CPU time is the one each bench prints (user plus sys of the bench and
its simulations). It is written by `doc/results.py` with the result table. Benches share
the machine's eight cores, so the wall times include waiting for a core. The whole CI
run took 92.1 minutes and 621.2 CPU-minutes, with the planted faults (about 14 minutes
after the rows) and the pump's configuration included, over CI's 60 minutes (pending:
ci_time). The ramp and bias benches run only mismatch samples, whose times the table
leaves out.

<!-- run times: begin -->
| Bench | tt wall | tt CPU | ss_hot wall | ss_hot CPU | ff_cold wall | ff_cold CPU | no corner wall | no corner CPU |
|---|---|---|---|---|---|---|---|---|
| bias |  |  |  |  |  |  |  |  |
| drift | 2.9 | 2.8 | 3.8 | 3.7 | 3.7 | 3.6 |  |  |
| flow | 31.6 | 16.5 |  |  |  |  |  |  |
| hold | 6.0 | 6.0 | 5.4 | 5.4 | 6.6 | 6.6 |  |  |
| logic | 0.3 | 0.3 |  |  |  |  |  |  |
| loop | 53.9 | 96.2 | 50.8 | 90.1 | 56.0 | 97.4 |  |  |
| model | 19.1 | 19.7 | 18.3 | 18.6 | 13.8 | 19.4 |  |  |
| noise | 12.0 | 7.3 |  |  |  |  |  |  |
| power | 42.3 | 27.9 |  |  |  |  |  |  |
| pump | 7.1 | 6.0 | 2.0 | 3.0 | 5.7 | 7.2 |  |  |
| ramp |  |  |  |  |  |  |  |  |
| ring | 3.8 | 3.3 | 5.9 | 2.9 | 4.7 | 3.9 |  |  |

Total CPU time: 560.5 min over 84 runs, 62 of them mismatch samples.
<!-- run times: end -->

## Layout of the tree

| folder | contents |
|---|---|
| circuits | one subcircuit a block, and the top netlist levelgear.spice |
| rtl | the logic and its d_cosim wrapper |
| layout | the charge pump's layout script (`make layout` writes build/gds/cp.gds) |
| model | the real-number models of the analog blocks around the logic, and the run top of the model bench |
| benches | the sign-off benches, and the behavioural stand-ins used to bring the loop up |
| measure | waveform measurements used by the loop benches |
| signoff | the configuration, the locked limits and the pending list |
| tests | unit tests, the logic testbench and their cases |
| doc | datasheet, design review, design notes and plots |
