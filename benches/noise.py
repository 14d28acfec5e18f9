#!/usr/bin/env python3
# ------------------------------------------------------------------------
# noise.py   random jitter estimate of the narrow gear
# ------------------------------------------------------------------------

"""Random jitter of the locked narrow gear at N = 17, an estimate.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so no run here is noisy. The ring's impulse sensitivity comes
from 30 small charge kicks in a transient, the device noise from .noise at
32 states of one cycle, and the two give the ring's phase noise by
Hajimiri's formula. The current chain from vctrl to the ring's sink is
referred to vctrl by .noise and enters through K_vco. The pump's .noise
with both branches on is scaled by the reset pulse's duty, the filter
resistor adds 4kTR, and the reference buffer, PFD and divider add each
edge's device noise referred through its slew. The linear loop model of
the trimmed narrow gear shapes every source, and the sum is integrated
from 100 kHz to 25 MHz.
"""

import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loopdeck as deck
import loopmodel
import loopparts
import measure
import noisedecks as decks
import ringsweep
from loopdeck import BenchError
from measure import phasenoise

# ---------------------------------------------------------------- settings
RATIO         = 17
REF_FREQUENCY = 50e6
BAND_LOW      = 100e3
BAND_HIGH     = 25e6
BOLTZMANN     = 1.380649e-23

# kicks: about 2% of the kicked node's charge swing, far below the
# amplitude at which the shift stops being linear in the charge
KICKS         = 30
KICK_CHARGE   = 1e-15
KICK_WIDTH    = 10e-12
KICK_SPACING  = 6
KICK_START    = 15e-9
STEPS         = 200
SAMPLES       = 32
CURVE_POINTS  = 64

PFD_REF_DELAY = 2e-9
PFD_CYCLES    = 3
PFD_LATE      = 1.5e-9
DIVIDER_STOP  = 85e-9

SOURCES = ("ring", "pump", "resistor", "bias", "reference")


# ---------------------------------------------------------------- ring
def ring_kicks(corner, operating, folder):
    """The two kick runs, +q and -q, side by side."""
    period = 1 / operating.frequency(operating.vctrl)
    kicks = [KICK_START + k * KICK_SPACING * period + (k + 0.5) / KICKS * period for k in range(KICKS)]
    stop = float(f"{kicks[-1] + KICK_SPACING * period:.4e}")
    step = period / STEPS
    jobs, columns = [], None
    for sign, name in ((1, "plus"), (-1, "minus")):
        text, columns = decks.ring_kick_deck(corner, operating.band, operating.vctrl, kicks, sign * KICK_CHARGE,
                                             KICK_WIDTH, stop, step, folder / name / "kick.txt")
        jobs.append((text, folder / name, "kick"))
    deck.run_many(jobs)
    tables = [measure.read_table(folder / name / "kick.txt", columns, until=stop) for name in ("plus", "minus")]
    return np.array(kicks), tables


def ring_sensitivity(kicks, tables):
    """The kicked node's sensitivity curve, the ring's states through one
    cycle before the first kick, and each ring node's delay behind the
    kicked node as a share of the cycle."""
    plus, minus = tables
    time_ = plus["time"]
    node = f"v({decks.KICK_NODE})"
    steady = (time_ > KICK_START / 2) & (time_ < kicks[0])
    threshold = (plus[node][steady].min() + plus[node][steady].max()) / 2
    edges = [measure.edge_times(table["time"], table[node], threshold) for table in tables]
    phases, values = phasenoise.kick_sensitivity(edges[0], edges[1], kicks, KICK_CHARGE)
    curve = phasenoise.periodic_curve(phases, values, CURVE_POINTS)

    before = edges[0][(edges[0] > KICK_START / 2) & (edges[0] < kicks[0] - 0.2e-9)]
    if before.size < 3:
        raise BenchError("too few ring cycles before the first kick")
    start, period = before[-3], before[-2] - before[-3]
    times = start + np.arange(SAMPLES) / SAMPLES * period
    states = [{"vbot": float(np.interp(t, time_, plus["v(xring.vbot)"]))} for t in times]
    delays = {}
    for ring_node in decks.RING_NODES:
        wave = plus[f"v(xring.{ring_node})"]
        level = (wave[steady].min() + wave[steady].max()) / 2
        crossings = measure.edge_times(time_, wave, level)
        after = crossings[crossings >= start]
        if after.size == 0:
            raise BenchError(f"ring node {ring_node} does not switch")
        delays[ring_node] = float(((after[0] - start) / period) % 1.0)
        for state, t in zip(states, times):
            state[ring_node] = float(np.interp(t, time_, wave))
    return phases, values, curve, states, delays, 1 / period


def core_entries(netlist, states, vdd):
    """Each ring core transistor with a channel terminal on a ring node, at
    every sampled state. The start-up kick's devices are left out, because
    their gates are off in lock."""
    devices = [device for device in decks.subckt_devices(netlist, "ring")
               if device.is_fet and device.nodes[1] in decks.RING_NODES
               and (device.nodes[0] in decks.RING_NODES or device.nodes[2] in decks.RING_NODES)]
    if len(devices) < len(decks.RING_NODES) * 2:
        raise BenchError(f"{len(devices)} ring core transistors found")
    entries, owners = [], []
    for device in devices:
        sense = "d" if device.nodes[0] in decks.RING_NODES else "s"
        owner = device.nodes["dgsb".index(sense)]
        owners.append(owner)
        for state in states:
            known = dict(state, vdd=vdd, vss=0.0)
            try:
                voltages = [known[node] for node in device.nodes]
            except KeyError as missing:
                raise BenchError(f"ring device {device.name}: no state for node {missing}")
            entries.append({"voltages": voltages, "sense": sense, "model": device.model, "params": device.params})
    return owners, entries


def ring_core_noise(frequency, curve, delays, owners, white, flicker):
    """White and flicker parts of the ring core's SSB phase noise."""
    count = len(owners)
    white = white.reshape(count, SAMPLES, -1)
    flicker = flicker.reshape(count, SAMPLES, -1)
    step = CURVE_POINTS // SAMPLES
    sensitivity = np.array([phasenoise.shifted(curve, delays[owner])[::step] for owner in owners])
    return phasenoise.ring_phase_noise(frequency, sensitivity, np.median(white, axis=2), flicker)


# ---------------------------------------------------------------- reference path
def crossings(time_, wave, level, start, stop):
    """Times and slews of every crossing of the level inside the window."""
    above = wave > level
    found = np.flatnonzero(above[:-1] != above[1:])
    result = []
    for k in found:
        share = (level - wave[k]) / (wave[k + 1] - wave[k])
        t = time_[k] + share * (time_[k + 1] - time_[k])
        if start <= t <= stop:
            result.append((t, abs(wave[k + 1] - wave[k]) / (time_[k + 1] - time_[k])))
    return result


def edge_entries(raw, netlist, cell, instance, connections, start, stop, vdd, tag):
    """Every node of the cell that drives a gate or leaves the cell and
    crosses mid-rail inside the window, and the transistors with a channel
    terminal on it at that instant. Nodes inside a series stack drive no
    gate and set no edge's time, so they are left out."""
    ports = decks.subckt_ports(netlist, cell)
    devices = [device for device in decks.subckt_devices(netlist, cell) if device.is_fet]
    time_ = raw["time"]

    def voltage(node, t):
        name = decks.flat_name(node, instance, ports, connections)
        if name == "0":
            return 0.0
        wave = raw.get(name)
        if wave is None:
            raise BenchError(f"no node {name} in the {tag} edge run")
        return float(np.interp(t, time_, wave))

    gates = {device.nodes[1] for device in devices}
    nodes = {node for device in devices for k, node in enumerate(device.nodes)
             if k in (0, 2) and (node in gates or node in ports)}
    entries, edges = [], []
    for node in sorted(nodes):
        name = decks.flat_name(node, instance, ports, connections)
        if name in ("0", "vdd") or name not in raw:
            continue
        for t, slew in crossings(time_, raw[name], vdd / 2, start, stop):
            members = []
            for device in devices:
                for sense, index in (("d", 0), ("s", 2)):
                    if device.nodes[index] == node:
                        members.append(len(entries))
                        entries.append({"voltages": [voltage(n, t) for n in device.nodes], "sense": sense,
                                        "model": device.model, "params": device.params})
                        break
            edges.append({"node": name, "time": t, "slew": slew, "members": members, "tag": tag})
    return entries, edges


def edge_timing(edges, white, flicker, current, vdd):
    """Timing noise of one comparison: the white variance (s^2) and the
    flicker density (s^2/Hz) at each frequency.

    A noise current on a switching node moves its crossing by the charge
    it adds over the edge's first half, (vdd / 2) / slew, divided by the
    node's charging current, which is the sum of the sensed device
    currents at the crossing."""
    variance = 0.0
    density = np.zeros(flicker.shape[1])
    for edge in edges:
        members = edge["members"]
        charging = abs(np.sum(current[members]))
        if charging <= 0:
            raise BenchError(f"{edge['node']} crosses with no device current")
        window = vdd / 2 / edge["slew"]
        edge["sigma"] = np.sqrt(np.sum(np.median(white[members], axis=1)) * window / 2) / charging
        variance += edge["sigma"] ** 2
        density += np.sum(flicker[members], axis=0) * (window / charging) ** 2
    return variance, density


def rising(raw, name, level, start, stop):
    """Rising crossings of a node inside the window."""
    wave = raw.get(name)
    if wave is None:
        raise BenchError(f"no node {name} in the edge run")
    time_ = raw["time"]
    found = []
    for t, _ in crossings(time_, wave, level, start, stop):
        k = min(np.searchsorted(time_, t), wave.size - 1)
        if wave[k] > level:
            found.append(t)
    return found


def reference_path(corner, pfd_raw, divider_raw):
    """Device entries of the PFD's reference and feedback edges and of the
    divider's edge that ends its count, and the reset pulse's width.

    The pulse is the mean width of up and dn at the comparison with edges
    aligned. In the last comparison the feedback is late, so the
    reference's edge runs from ref_in to up and the feedback's from fb to
    dn with neither path switching in the other's window. The divider's
    edge runs from the rising ck edge before fb to fb."""
    netlist = corner.netlist.read_text()
    vdd = corner.vdd
    half = vdd / 2
    pfd = decks.read_raw(pfd_raw)
    begin, end = pfd["time"][0], pfd["time"][-1]
    middle = begin + decks.REF_PERIOD
    widths = []
    for output in ("up", "dn"):
        starts = rising(pfd, output, half, begin, middle)
        if not starts:
            raise BenchError(f"no {output} pulse at the aligned comparison")
        falls = [t for t, _ in crossings(pfd["time"], pfd[output], half, starts[0], middle) if t > starts[0]]
        if not falls:
            raise BenchError(f"the {output} pulse at the aligned comparison does not end")
        widths.append(falls[0] - starts[0])

    connections = ["ref_in", "fb", "both_edges", "up", "upb", "dn", "dnb", "vdd", "0"]
    entries, edges = [], []

    def add(found, crossing):
        for edge in crossing:
            edge["members"] = [member + len(entries) for member in edge["members"]]
        entries.extend(found)
        edges.extend(crossing)

    for reference, output in (("ref_in", "up"), ("fb", "dn")):
        edge = rising(pfd, reference, half, middle, end)
        if not edge:
            raise BenchError(f"no {reference} edge at the last comparison")
        after = rising(pfd, output, half, edge[0], end)
        if not after:
            raise BenchError(f"{output} does not rise after {reference} at the last comparison")
        add(*edge_entries(pfd, netlist, "pfd", "xpfd", connections, edge[0], after[0] + 1e-12, vdd,
                          f"pfd {reference}"))

    divider = decks.read_raw(divider_raw)
    start = divider["time"][0]
    fb = rising(divider, "fb", half, start, divider["time"][-1])
    if not fb:
        raise BenchError("no feedback edge in the divider run")
    ck = rising(divider, "ck", half, start, fb[0])
    if not ck:
        raise BenchError("no ring edge before the divider's edge")
    connections = ["ck", "p4", "p3", "p2", "p1", "p0", "fb", "vdd", "0"]
    add(*edge_entries(divider, netlist, "div", "xdiv", connections, ck[-1], fb[0] + 1e-12, vdd, "div"))
    return entries, edges, float(np.mean(widths))


# ---------------------------------------------------------------- bench
def main():
    started = time.time()
    corner = deck.Corner.from_environment()
    folder = corner.folder / "noise"
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set to a number")
    kelvin = temperature + 273.15
    netlist = corner.netlist.read_text()
    carrier = RATIO * REF_FREQUENCY

    # ---------------------------------------------------------------- operating point
    operating = ringsweep.operating_point(corner, RATIO, folder / "sweep", processes=2)
    operating.report()
    up, down = loopparts.pump_currents(corner, operating.code, operating.vctrl, folder / "pump_current")
    r, c1, c2 = loopparts.filter_values(corner, operating.band, operating.code, operating.vctrl, folder / "filter")
    current = (up + down) / 2
    print(f"narrow gear: I_up {up * 1e6:.3f} uA, I_dn {down * 1e6:.3f} uA, R {r / 1e3:.3f} kohm, "
          f"C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF, K_vco {operating.kvco / 1e6:.1f} MHz/V")

    # ---------------------------------------------------------------- impulse sensitivity
    kicks, tables = ring_kicks(corner, operating, folder / "kicks")
    phases, values, curve, states, delays, ring_frequency = ring_sensitivity(kicks, tables)
    isf_rms, isf_dc = phasenoise.isf_figures(curve)
    print("ring sensitivity (phase, rad/fC): "
          + ", ".join(f"{p:.3f} {v * 1e-15:.4f}" for p, v in sorted(zip(phases, values))))
    print("ring node delays (cycle): " + ", ".join(f"{n} {d:.3f}" for n, d in delays.items()))
    vbot = float(np.mean([state["vbot"] for state in states]))

    # ---------------------------------------------------------------- edge runs
    step = 1 / (carrier * STEPS)
    pfd_text, _ = decks.pfd_deck(corner, operating.code, operating.vctrl, PFD_REF_DELAY, PFD_CYCLES, PFD_LATE,
                                 10e-12, folder / "pfd" / "pfd.raw")
    deck.run_many([
        (pfd_text, folder / "pfd", "pfd"),
        (decks.divider_deck(corner, RATIO, operating.band, operating.vctrl, DIVIDER_STOP, step,
                            folder / "divider" / "divider.raw"), folder / "divider", "divider"),
    ])
    edge_list, edges, pulse = reference_path(corner, folder / "pfd" / "pfd.raw", folder / "divider" / "divider.raw")
    # every node of both edge runs is written, over 100 MB, so they go once read
    for raw in (folder / "pfd" / "pfd.raw", folder / "divider" / "divider.raw"):
        raw.unlink()
    duty = pulse * REF_FREQUENCY

    # ---------------------------------------------------------------- noise runs
    owners, core_list = core_entries(netlist, states, corner.vdd)
    runs = {
        "core": (decks.device_noise_deck(corner, core_list, folder / "core" / "noise.raw", folder / "core" / "op.raw"),
                 folder / "core"),
        "chain": (decks.chain_deck(corner, netlist, operating.band, operating.vctrl, vbot,
                                   folder / "chain" / "noise.raw")[0], folder / "chain"),
        "pump": (decks.pump_noise_deck(corner, operating.code, operating.vctrl, folder / "pump" / "noise.raw"),
                 folder / "pump"),
        "edges": (decks.device_noise_deck(corner, edge_list, folder / "edges" / "noise.raw",
                                          folder / "edges" / "op.raw"), folder / "edges"),
    }
    names = list(runs)
    for first in range(0, len(names), 2):
        deck.run_many([(runs[name][0], runs[name][1], name) for name in names[first:first + 2]])

    frequency, white, flicker, _ = decks.device_densities(decks.read_raw(folder / "core" / "noise.raw"),
                                                          decks.read_raw(folder / "core" / "op.raw"), len(core_list))
    core_white, core_flicker = ring_core_noise(frequency, curve, delays, owners, white, flicker)

    chain = decks.read_raw(folder / "chain" / "noise.raw")
    check_grid(frequency, chain, "chain")
    gain = (chain["onoise_spectrum"] / chain["inoise_spectrum"]) ** 2
    chain_totals, _ = decks.grouped_densities(chain, {"ring": ["xchain."], "bias": ["xbias."]})
    report_chain(chain, gain, frequency)
    ring_chain = phasenoise.frequency_noise(frequency, operating.kvco, chain_totals["ring"] / gain)
    bias_chain = phasenoise.frequency_noise(frequency, operating.kvco, chain_totals["bias"] / gain)

    pump = decks.read_raw(folder / "pump" / "noise.raw")
    check_grid(frequency, pump, "pump")
    pump_totals, pump_flickers = decks.grouped_densities(pump, {"pump": ["xcp."], "bias": ["xbias."]})

    def pumped(group):
        # white noise of the reset pulse averages over the cycle by the duty,
        # flicker stays correlated through the pulse and scales by its square
        flicker_part = pump_flickers[group] if not np.isscalar(pump_flickers[group]) else 0.0
        return duty * (pump_totals[group] - flicker_part) + duty ** 2 * flicker_part

    edge_frequency, edge_white, edge_flicker, edge_current = decks.device_densities(
        decks.read_raw(folder / "edges" / "noise.raw"), decks.read_raw(folder / "edges" / "op.raw"), len(edge_list))
    if edge_frequency.size != frequency.size or not np.allclose(edge_frequency, frequency, rtol=1e-9):
        raise BenchError("the edge noise run used another frequency grid")
    variance, timing_flicker = edge_timing(edges, edge_white, edge_flicker, edge_current, corner.vdd)
    timing = 2 * variance / REF_FREQUENCY + timing_flicker

    # ---------------------------------------------------------------- loop shaping
    open_loop = loopmodel.open_loop_gain(frequency, current, r, c1, c2, operating.kvco, RATIO,
                                         loopmodel.NARROW_COMPARE)
    impedance = loopmodel.filter_impedance(frequency, r, c1, c2)
    vco = phasenoise.vco_shaping(open_loop)
    pump_path = phasenoise.current_shaping(frequency, open_loop, impedance, operating.kvco) / 2
    ring_free = core_white + core_flicker + ring_chain
    shaped = {
        "ring": ring_free * vco,
        "pump": pumped("pump") * pump_path,
        "resistor": 4 * BOLTZMANN * kelvin * r
                    * phasenoise.resistor_shaping(frequency, open_loop, r, c1, c2, operating.kvco) / 2,
        "bias": bias_chain * vco + pumped("bias") * pump_path,
        "reference": 0.5 * (2 * np.pi * carrier) ** 2 * timing * phasenoise.reference_shaping(open_loop),
    }
    total = sum(shaped.values())
    jitter = {name: phasenoise.rms_jitter(frequency, profile, BAND_LOW, BAND_HIGH, carrier)
              for name, profile in shaped.items()}
    total_jitter = phasenoise.rms_jitter(frequency, total, BAND_LOW, BAND_HIGH, carrier)
    corner_khz = phasenoise.corner_frequency(frequency, core_white, core_flicker) / 1e3

    table = {"ring_free": ring_free, **shaped, "total": total}
    phasenoise.write_profile(folder / "noise_profile.txt", frequency, table,
                             f"SSB phase noise by source at N = {RATIO}, narrow gear, {corner.name}, "
                             f"noise bench (estimate from .noise and the ring's impulse sensitivity)")

    # ---------------------------------------------------------------- figures
    bandwidth, margin = loopmodel.bandwidth_phase_margin(current, r, c1, c2, operating.kvco, RATIO,
                                                         loopmodel.NARROW_COMPARE)
    print(f"ring in the kick runs: {ring_frequency / 1e6:.2f} MHz, ISF rms {isf_rms * 1e-15:.4f} rad/fC, "
          f"DC {isf_dc * 1e-15:.4f} rad/fC")
    print(f"reset pulse {pulse * 1e12:.1f} ps, duty {duty * 100:.3f}%; "
          f"{len(edges)} switching nodes on the reference, feedback and divider edges, "
          f"{np.sqrt(variance) * 1e15:.1f} fs rms white per comparison")
    for edge in sorted(edges, key=lambda e: -e["sigma"])[:5]:
        print(f"  {edge['tag']:<10} {edge['node']:<28} slew {edge['slew'] * 1e-9:.2f} V/ns "
              f"sigma {edge['sigma'] * 1e15:.1f} fs")
    print(f"random jitter {BAND_LOW / 1e3:.0f} kHz to {BAND_HIGH / 1e6:.0f} MHz at N = {RATIO}, narrow gear, "
          f"{corner.name}: an estimate from .noise and the ring's impulse sensitivity (schematic blocks, "
          f"extracted pump), not a noisy simulation")
    print(f"vlock_v = {operating.vctrl:.4f}")
    print(f"kvco_mhz_per_v = {operating.kvco / 1e6:.1f}")
    print(f"i_cp_narrow_ua = {current * 1e6:.3f}")
    print(f"r_narrow_kohm = {r / 1e3:.3f}")
    print(f"bw_narrow_mhz = {bandwidth / 1e6:.4f}")
    print(f"pm_narrow_deg = {margin:.2f}")
    print(f"isf_rms_rad_per_fc = {isf_rms * 1e-15:.5f}")
    print(f"isf_dc_rad_per_fc = {isf_dc * 1e-15:.5f}")
    print(f"ring_flicker_corner_khz = {corner_khz:.1f}")
    print(f"ring_pn_1mhz_dbc = {phasenoise.to_dbc(phasenoise.at_frequency(frequency, ring_free, 1e6)):.2f}")
    print(f"ring_pn_1mhz_900mhz_dbc = "
          f"{phasenoise.to_dbc(phasenoise.at_frequency(frequency, ring_free, 1e6) * (900e6 / carrier) ** 2):.2f}")
    for name, profile in (("ring_core", core_white + core_flicker), ("ring_chain", ring_chain),
                          ("bias_chain", bias_chain)):
        print(f"{name}_pn_1mhz_dbc = {phasenoise.to_dbc(phasenoise.at_frequency(frequency, profile, 1e6)):.2f}")
    print(f"reset_pulse_ps = {pulse * 1e12:.1f}")
    for name in SOURCES:
        print(f"jitter_{name}_ps = {jitter[name] * 1e12:.3f}")
    print(f"noise_wall_min = {(time.time() - started) / 60:.2f}")
    print(f"jitter_rms_ps = {total_jitter * 1e12:.3f}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_min = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.2f}")


def report_chain(chain, gain, frequency, count=6):
    """The chain's largest sources at 1 MHz, referred to vctrl."""
    k = int(np.argmin(np.abs(frequency - 1e6)))
    found = [(name, values[k] ** 2 / gain[k]) for name, values in chain.items()
             if name.startswith("onoise") and name != "onoise_spectrum" and not decks.is_part(name)]
    found.sort(key=lambda item: -item[1])
    print("largest sources of the ring's current chain at 1 MHz, referred to vctrl (nV/sqrt(Hz)): "
          + ", ".join(f"{device_label(name)} {np.sqrt(value) * 1e9:.0f}" for name, value in found[:count]))


def device_label(name):
    """Instance path of a noise vector, without the model's name."""
    label = re.sub(r"^onoise[._](?:[mr]\.)?", "", name)
    return re.sub(r"\.msky130_fd_pr__\w+$", "", label)


def check_grid(frequency, raw, name):
    grid = raw.get("frequency")
    if grid is None or grid.size != frequency.size or not np.allclose(grid, frequency, rtol=1e-9):
        raise BenchError(f"the {name} noise run used another frequency grid")


if __name__ == "__main__":
    deck.run_bench(main, "noise")
