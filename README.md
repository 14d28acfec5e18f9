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
| Lowest frequency in the control window (MHz) | 451.7 | 367.1 | 571.3 | at most 600 | ring bench | schematic |
| Highest frequency in the control window (MHz) | 1159.0 | 968.4 | 1406.3 | at least 900 | ring bench | schematic |
| Smallest band overlap (% of span) | 64.7 | 48.9 | 67.6 | at least 10 | ring bench | schematic |
| Largest band step (%) | 7.09 | 8.55 | 7.27 | at most 9 (project) | ring bench | schematic |
| K_vco/f over the window (1/V) | 0.26 to 0.32 | 0.21 to 0.27 | 0.27 to 0.36 | 0.2 to 0.4 (project) | ring bench | schematic |
| Lock at N = 17, gears in order | yes | LOOP_SS_LOCK | LOOP_FF_LOCK | locked = 1 | loop bench, settling run | schematic, behavioural ring and divider |
| Lock time from reset release (us) | 1.265 | LOOP_SS_TIME | LOOP_FF_TIME | none | loop bench, settling run | schematic, behavioural ring and divider |
| Output frequency, last 20 cycles (MHz) | 850.11 | LOOP_SS_F | LOOP_FF_F | 850 within 0.1% | loop bench, settling run | schematic, behavioural ring and divider |
| Held in the narrow gear, all transistors | TT_HELD | LOOP_SS_HELD | LOOP_FF_HELD | locked = 1 | loop bench, transistor run | schematic |
| Deterministic jitter, last 20 cycles (ps pp) | TT_DJ | LOOP_SS_DJ | LOOP_FF_DJ | at most 20 | loop bench, transistor run | schematic |
| Power at 900 MHz (mW) | TT_POWER | | | at most 14 | power bench | schematic |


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

The table below gives the CPU time of the closed-loop runs, one thread each.

RUN_TABLE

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
