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
whether it comes from the schematic (the model bench's figures come from the
real-number model fitted to schematic block runs). No block is drawn yet, so nothing is
extracted. A row that shows "not run" has no bench yet, and every row that is not met or
not run stands in `signoff/pending` with its reason.

<!-- results: begin -->
<!-- results: end -->

The loop bench is still the whole transistor run at N = 17 described in the design notes
(section 2.6). The two-run bench that replaces it is not in this tree yet, so the
deterministic jitter is taken from a run that has not settled, and the model agreement
row has no figure.

## Running it

Two commands set up and run everything on a fresh machine with the tools listed below.
The first runs the main job, the closed loop at the typical corner, and prints lock,
gear order, output frequency and jitter. The second runs the whole test: the unit tests,
the logic testbench, `signoff run` on each configuration in `signoff/`, and the pending
list. It is the command that CI runs.

    python3 -m pip install numpy scipy matplotlib pytest && make loop CORNER=tt
    python3 -m pip install numpy scipy matplotlib pytest && make check

`make ring`, `make power`, `make model-cases` (the model parameters in tests/cases, from the model bench at each corner) and `signoff sim signoff/levelgear.toml BENCH --corner CORNER`
run a single bench. `make plots` redraws the plots in doc/ from the last runs at tt.

## Tools

The project needs ngspice 45 with XSPICE and its Icarus shim (ivlng), Icarus Verilog 13,
Yosys with read_slang, GNU make, Python 3.11 with numpy, scipy, matplotlib and pytest,
the SKY130 kit in `$PDK_ROOT/sky130A`, and `signoff`, the sign-off command installed on
the machine. signoff judges every row of the specification against the locked limits.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

## Run times

The table below gives the wall time of each bench at each corner in the CI run of this
tree, in minutes, from the first to the last file that the run wrote. It is written by
`doc/results.py` with the result table. Benches share the machine's eight cores, so the
times include waiting for a core.

<!-- run times: begin -->
<!-- run times: end -->

## Layout of the tree

| folder | contents |
|---|---|
| circuits | one subcircuit a block, and the top netlist levelgear.spice |
| rtl | the logic and its d_cosim wrapper |
| model | the real-number models of the analog blocks around the logic, and the run top of the model bench |
| benches | the sign-off benches, and the behavioural stand-ins used to bring the loop up |
| measure | waveform measurements used by the loop benches |
| signoff | the configuration, the locked limits and the pending list |
| tests | unit tests, the logic testbench and their cases |
| doc | datasheet, design review, design notes and plots |
