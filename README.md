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

The table below gives the figures of the first closed loop. Each names the run that
made it and whether it comes from the schematic, the model or an extracted layout. No
block is drawn yet, so nothing is extracted, and the model is not built yet.

| Figure | tt | ss_hot | ff_cold | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Lowest frequency in the control window (MHz) | 371.8 | 263.4 | 529.1 | at most 600 | ring bench | schematic |
| Highest frequency in the control window (MHz) | 1319.5 | 1032.5 | 1693.3 | at least 900 | ring bench | schematic |
| Smallest band overlap (% of span) | 60.1 | 53.8 | 62.6 | at least 10 | ring bench | schematic |
| Lowest frequency between V_lo and V_hi (MHz) | 383.0 | 268.4 | 549.9 | at most 600 (project) | ring bench | schematic |
| Highest frequency between V_lo and V_hi (MHz) | 1288.3 | 996.2 | 1674.0 | at least 900 (project) | ring bench | schematic |
| Smallest band overlap between V_lo and V_hi (%) | 49.2 | 36.0 | 52.8 | at least 10 (project) | ring bench | schematic |
| Largest band step (%) | 8.88 | 9.29 | 8.72 | at most 9 (project) | ring bench | schematic |
| K_vco/f over the window (1/V) | 0.23 to 0.35 | 0.22 to 0.36 | 0.22 to 0.37 | 0.2 to 0.4 (project) | ring bench | schematic |
| Band 0 at vctrl = vdd (MHz) | 1348 | 1060 | 1735 | below the divider's limit | ring bench | schematic |
| Lock voltage of a kept band at the other ends, process tt, ss, ff (V) | 0.619 to 1.035 | 0.585 to 1.033 | 0.653 to 1.002 | 0.5 to 1.2 (project) | drift bench | schematic |
| Lock at N = 17, gears in order | yes | yes | yes | locked = 1 | loop bench | schematic |
| Lock time from reset release (us) | 1.065 | 1.365 | 1.245 | none | loop bench | schematic |
| Output frequency, last 20 cycles (MHz) | 849.4487 | 849.6457 | 849.9641 | 850 within 0.1% | loop bench | schematic |
| Deterministic jitter, last 20 cycles (ps pp) | 62.67 | 138.61 | 52.45 | at most 20 | loop bench | schematic |
| Power at 900 MHz (mW) | 2.782 | | | at most 14 | power bench | schematic |
| Lock at N = 17, ring and divider behavioural | yes, 1.265 us | | | none | settling run of the two-run replacement, outside CI | schematic and model |

The ring and drift figures come from `signoff sim` of those benches at each corner on
this tree's ring. With the machine fully loaded the ring bench took 14 (ss_hot) to 20
minutes a corner, and the drift bench, one simulation at a time, 17 (tt), 25 (ff) and 28
(ss) minutes. The loop and power figures come from the last full CI run, made with
the previous ring, which had no band current steps and a floor that rose with
temperature. They have not been rerun on this ring.

Every specification row not yet met or not yet built is listed with its reason in
`signoff/pending`, which CI prints.

## Running it

Two commands set up and run everything on a fresh machine with the tools listed below.
The first runs the main job, the closed loop at the typical corner, and prints lock,
gear order, output frequency and jitter. The second runs the whole test: the unit tests,
the logic testbench, `signoff run` on each configuration in `signoff/`, and the pending
list. It is the command that CI runs.

    python3 -m pip install numpy scipy matplotlib pytest && make loop CORNER=tt
    python3 -m pip install numpy scipy matplotlib pytest && make check

`make ring`, `make power` and `signoff sim signoff/levelgear.toml BENCH --corner CORNER`
run a single bench. `make plots` redraws the plots in doc/ from the last runs at tt.

## Tools

The project needs ngspice 45 with XSPICE and its Icarus shim (ivlng), Icarus Verilog 13,
Yosys with read_slang, GNU make, Python 3.11 with numpy, scipy, matplotlib and pytest,
the SKY130 kit in `$PDK_ROOT/sky130A`, and `signoff`, the sign-off command installed on
the machine. signoff judges every row of the specification against the locked limits.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

## Run times

The table below gives the cost of the closed-loop runs, one thread each, all at tt.
The loop with every block on transistors exceeds the 30 minutes of one thread that
the two-run replacement of the settling run and a short transistor run was meant to
avoid. That replacement was built, but its transistor run could not yet be started in
lock (doc/design_notes.rst, section 2.6), so the loop bench makes the whole run and the
replacement stays on the pending list.

| Run | Time points | ms a point | CPU (min) | Wall (min) |
|---|---|---|---|---|
| loop bench, whole run on transistors | 132,097 | 17.21 | 37.9 | 47 |
| settling run, ring and divider behavioural | 112,865 | 8.4 | 15.8 | 16 |
| every block a stand-in, bring-up | 245,698 | 2.7 | 10.9 | 17 |

The last full CI run took 51 minutes of wall time on 8 cores, the loop bench at each
corner being the longest part. It ended SIGNOFF FAIL for two reasons that are corrected
in this tree: the ring bench at ss_hot ran past the default 30-minute limit of a run
while the machine was fully loaded (it now has 90 minutes), and goals on the block
benches' figures named figures that no specification row measures (the block benches
are now run with `signoff sim` during design, not by CI). This tree's ring bench was
run again at ss_hot and met its rows, but the tree as a whole was not run through CI
again before submission.

## Layout of the tree

| folder | contents |
|---|---|
| circuits | one subcircuit a block, and the top netlist levelgear.spice |
| rtl | the logic and its d_cosim wrapper |
| benches | the sign-off benches, and the behavioural stand-ins used to bring the loop up |
| measure | waveform measurements used by the loop benches |
| signoff | the configuration, the locked limits and the pending list |
| tests | unit tests, the logic testbench and their cases |
| doc | datasheet, design review, design notes and plots |
