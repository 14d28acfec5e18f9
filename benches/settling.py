# ------------------------------------------------------------------------
# settling.py   settling run with behavioural ring and divider
# ------------------------------------------------------------------------

import math
import re

import numpy as np

import loopdeck as deck
import measure
from loopdeck import BenchError

REMOVED = ("ring", "div", "obuf")
EDGE_GAIN = 40
DIVIDER_OHMS = 100
MAX_STEP = 100e-12
AIM_CYCLES = 10
AIM_TOLERANCE = 0.5e-9
COLUMNS = ["v(ref_in)", "v(xtop.fb)", "v(mon_lock)", "v(mon_gear1)", "v(mon_gear0)", "v(enable_l)",
           "v(xtop.vctrl)", "v(xtop.xlf.c1top)"]


# ---------------------------------------------------------------- deck
def settling_top():
    """The top netlist without the ring, divider and output buffer."""
    text = re.sub(r"\n\+", " ", deck.TOP.read_text())
    kept = [line for line in text.splitlines() if not re.match(rf"^x({'|'.join(REMOVED)})\s", line)]
    return "\n".join(kept) + "\n"


def oscillator(corner, operating, phase):
    """Behavioural ring and divider as one quadrature oscillator at the
    feedback rate.

    The pair (phx, phy) turns at 2 pi f(vctrl) / ratio, with f the band's
    fitted curve and the ratio read from the divider's p inputs, so the
    feedback edge comes from the integral of the ring's frequency and no
    VCO-rate edge sets the time step. Trapezoidal integration keeps the
    pair's radius, and the edge is taken from its angle. The divider's
    delay from ck to fb is a phase lag of the angle."""
    vdd = corner.vdd
    f0, f1, f2 = operating.fit
    ratio = "(" + " + ".join(f"{1 << bit}*v(xtop.p{bit})" for bit in range(5)) + f")/{vdd}"
    x = "(v(xtop.vctrl)-0.85)"
    lag = f"v(omega)*{operating.divider_delay * 1e9:.6e}"
    return f"""* ---------------------------------------------------------------- ring and divider, behavioural
* omega in 1e9 rad/s, so each 1 nF capacitor integrates omega times the other's voltage
bomega omega 0 v = 6.283185307*({f0 / 1e9:.9e} + {f1 / 1e9:.9e}*{x} + {f2 / 1e9:.9e}*{x}*{x}) / max(4, {ratio})
romega omega 0 1meg
cphx  phx 0 1n
cphy  phy 0 1n
rphx  phx 0 1e12
rphy  phy 0 1e12
bphx  phx 0 i = v(omega)*v(phy)
bphy  phy 0 i = -v(omega)*v(phx)
bfb   fb_source 0 v = {vdd / 2}*(1 + tanh({EDGE_GAIN}*(v(phy)*cos({lag}) - v(phx)*sin({lag}))/sqrt(v(phx)*v(phx) + v(phy)*v(phy))))
rfb   fb_source xtop.fb {DIVIDER_OHMS}
.ic v(phx)={math.cos(phase):.9f} v(phy)={math.sin(phase):.9f}

* outputs of the removed blocks
rck   xtop.ck  0 1meg
rckb  xtop.ckb 0 1meg
rclk  clk_out  0 1meg
"""


def settling_deck(corner, operating, ratio, phase, ref_delay, stop, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "settling_top.spice").write_text(settling_top())
    writes = [(0, ratio | deck.CTRL_FAST_START),
              (2, deck.BAND_OVERRIDE | operating.band),
              (3, deck.CODE_OVERRIDE | operating.code)]
    deck.stimulus_file(folder / "stimulus.txt", ref_delay, writes, deck.RELEASE_CYCLE)
    start = deck.start_state(corner, operating.vctrl, operating.vctrl, deck.reset_levels())
    return f"""* levelgear settling run, ring and divider behavioural, N = {ratio}, {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {folder / 'settling_top.spice'}

* ---------------------------------------------------------------- supply and reference
vdd  vdd 0 {corner.vdd}
vref ref_source 0 pulse(0 {corner.vdd} {ref_delay:.6e} 0.5n 0.5n 9.5n 20n)
rref ref_source ref_in 50

* ---------------------------------------------------------------- loop
xtop {deck.TOP_PORTS} vdd 0 levelgear
{oscillator(corner, operating, phase)}
{deck.logic_block(corner, folder / 'stimulus.txt')}
{start}
{deck.run_control(f"tran {MAX_STEP:.4e} {stop:.6e} 0 {MAX_STEP:.4e}", folder / 'settling.txt', COLUMNS)}"""


def run(corner, operating, ratio, phase, ref_delay, stop, folder, name):
    log, cpu = deck.run_ngspice(settling_deck(corner, operating, ratio, phase, ref_delay, stop, folder),
                                folder, name)
    start = deck.print_start(log, name)
    points = deck.printed_values(log, "points")
    if not points:
        raise BenchError(f"the {name} run printed no point count")
    shim = sum(1 for line in log.splitlines() if "in Icarus Shim VPI" in line)
    table = measure.read_table(folder / "settling.txt", COLUMNS, until=stop * 0.9999)
    return table, int(points[-1]), cpu, shim, start


# ---------------------------------------------------------------- aim
def aim(corner, operating, ratio, size, ref_delay, folder):
    """Initial angle of the oscillator that puts the first comparison after
    the pump's enable at an error of the given size, either sign, from one
    short run at angle zero.

    Moving the angle moves every feedback edge and leaves the reference's
    timing, and with it the logic's reset release, where it was. An angle
    moves the feedback edges by itself over the oscillator's rate at the
    reset ratio, which holds until the logic first changes the ratio. The
    edge that takes a new ratio can also move by one, which steps the error
    by the difference of the two periods (1.2 ns at tt), so the aim goes to
    the nearer of the two signs and the settling run measures what it got.
    The same step is why the aim run needs the fitted curve: one made with
    the band search's straight line beside the ring curve read 1.3 ns away
    from the settling run (tt)."""
    spacing = deck.REF_PERIOD / 2
    rate = -2 * math.pi * operating.frequency(operating.vctrl) / deck.RESET_RATIO
    stop = deck.release_time(ref_delay) + AIM_CYCLES * deck.REF_PERIOD
    table, points, cpu, _, _ = run(corner, operating, ratio, 0.0, ref_delay, stop, folder / "aim0", "aim0")
    error = deck.first_comparison_error(table, corner.vdd, "v(xtop.fb)")
    print(f"settling run aim: angle 0 rad, first comparison {error * 1e9:.3f} ns, {points} points, {cpu:.1f} s")
    if abs(abs(error) - size) < AIM_TOLERANCE:
        return 0.0
    shifts = [(target - error + spacing / 2) % spacing - spacing / 2 for target in (size, -size)]
    return rate * min(shifts, key=abs)
