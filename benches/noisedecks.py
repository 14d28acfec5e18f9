# ------------------------------------------------------------------------
# noisedecks.py   decks and raw files of the noise bench
# ------------------------------------------------------------------------

import re
from dataclasses import dataclass

import numpy as np

import blockruns
from loopdeck import BenchError

RING_NODES = ("a1", "a2", "a3", "b1", "b2", "b3")
# ring nets that carry the ring's current from vctrl to vbot
CHAIN_NODES = {"vctrl", "pd", "deg", "degb", "ibn_ring", "floor_gate", "nt", "pc0", "pc1", "pc2", "pc3",
               "band0", "band1", "band2", "band3", "vbot", "vdd", "vss"}
NOISE_SWEEP = "dec 20 10k 100meg"
# the last field of a device's noise vector that names one of its parts
NOISE_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
KICK_NODE = "xring.a1"
REF_PERIOD = 20e-9
# the feedback driver's delay at tt, so the edges meet at the PFD
FB_LEAD = 0.16e-9


# ---------------------------------------------------------------- netlist
@dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    params: str

    @property
    def is_fet(self):
        return "fet" in self.model and len(self.nodes) == 4


def subckt_devices(netlist, cell):
    """Kit devices of one subcircuit, as written in the netlist."""
    devices, inside = [], False
    for line in re.sub(r"\n\+", " ", netlist).splitlines():
        words = line.split("$", 1)[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword.startswith(".ends"):
            if inside:
                break
            continue
        if inside and keyword.startswith("x"):
            split = next((k for k, word in enumerate(words) if "=" in word), len(words))
            if split < 3:
                continue
            devices.append(Device(words[0], tuple(words[1:split - 1]), words[split - 1], " ".join(words[split:])))
    if not devices:
        raise BenchError(f"no devices of {cell} in the netlist")
    return devices


def subckt_ports(netlist, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", re.sub(r"\n\+", " ", netlist), re.M | re.I)
    if match is None:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    return match.group(1).split()


def flat_name(node, instance, ports, connections):
    """A subcircuit node as ngspice names it in the flat deck."""
    if node in ports:
        return connections[ports.index(node)]
    return f"{instance}.{node}"


# ---------------------------------------------------------------- raw files
def read_raw(path):
    """Vectors of a binary or ascii raw file of one real plot, by name."""
    try:
        data = path.read_bytes()
    except OSError:
        raise BenchError(f"missing raw file {path}")
    marker = data.find(b"Binary:\n")
    ascii_marker = data.find(b"Values:\n")
    split = marker if marker >= 0 else ascii_marker
    if split < 0:
        raise BenchError(f"{path}: no data section")
    header = data[:split].decode(errors="replace")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
        points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
        flags = re.search(r"Flags:\s*(.*)", header).group(1)
    except AttributeError:
        raise BenchError(f"{path}: garbled header")
    if "complex" in flags:
        raise BenchError(f"{path}: complex data where real was expected")
    listing = header.split("\nVariables:", 1)[-1]
    names = re.findall(r"^[ \t]*\d+[ \t]+(\S+)[ \t]+\S+", listing, re.M)[:count]
    if len(names) != count:
        raise BenchError(f"{path}: {len(names)} variable names for {count}")
    if marker >= 0:
        body = np.frombuffer(data[split + 8:], dtype="<f8")
    else:
        text = data[split + 8:].decode(errors="replace").split()
        try:
            body = np.array([float(word) for k, word in enumerate(text) if k % (count + 1) != 0])
        except ValueError:
            raise BenchError(f"{path}: garbled values")
    if body.size < count * points:
        raise BenchError(f"{path}: {body.size} values for {points} points of {count} vectors")
    table = body[:count * points].reshape(points, count)
    vectors = {}
    for k, name in enumerate(names):
        # node voltages by their node's name, branch currents as NAME#branch
        voltage = re.fullmatch(r"v\((.+)\)", name.lower())
        current = re.fullmatch(r"i\((.+)\)", name.lower())
        key = voltage.group(1) if voltage else f"{current.group(1)}#branch" if current else name.lower()
        vectors[key] = table[:, k]
    return vectors


# ---------------------------------------------------------------- ring with kicks
def ring_kick_deck(corner, band, vlock, kicks, charge, width, stop, step, table, extra_columns=()):
    """The ring at the lock voltage with the ring bench's loads, and a
    triangular current kick of the given charge into one ring node at each
    kick time. vctrl comes through 1 kohm, as in the ring bench."""
    vdd = corner.vdd
    peak = 2 * charge / width
    points = ["0 0"]
    for time in kicks:
        points += [f"{time - width / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + width / 2:.6e} 0"]
    lines = blockruns.deck_head(corner, f"ring kicks of {charge * 1e15:.2f} fC in band {band} at {vlock:.4f} V")
    lines += [f"vsrc vsrc 0 {vlock:.5f}", "rvctrl vsrc vctrl 1k"]
    lines += [f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(4)]
    lines += blockruns.divider_input(corner.netlist.read_text())
    lines += [
        "xdivin ck vdd 0 div_input",
        "xbias ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd 0 bias",
        "vpreset preset_l 0 0",
        "xb_preset preset_l 0 0 vdd vdd preset_en sky130_fd_sc_hd__buf_2",
        "xring vctrl band3 band2 band1 band0 ibn_ring preset_en ck ckb vdd 0 ring",
        "xobuf ck ckb clk_out vdd 0 obuf",
        "xspine clk_out 0 0 vdd vdd spine sky130_fd_sc_hd__clkbuf_16",
        "cw_spine clk_out 0 50f",
        "rcp ibn_cp 0 1meg",
        "rwin ibn_win 0 1meg",
        "ramp ibp_amp vdd 1meg",
        f"ikick 0 {KICK_NODE} pwl(" + " ".join(points) + ")",
        f".ic v({KICK_NODE})=0 v(ck)=0 v(ckb)={vdd - 0.1:.2f}",
    ]
    columns = [f"v(xring.{node})" for node in RING_NODES] + ["v(xring.vbot)"] + list(extra_columns)
    lines += blockruns.control_head()
    lines += [f"tran {step / 2:.4e} {stop:.4e} 0 {step:.4e}",
              f"wrdata {table} {' '.join(columns)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", columns


# ---------------------------------------------------------------- device noise at frozen states
def device_noise_deck(corner, entries, raw_noise, raw_op):
    """Every entry is one kit transistor with its four terminals held at a
    sampled state. The current of the terminal named in the entry is sensed
    and copied into a 1 ohm summing node, so each device's noise vector is
    its own current density in A/sqrt(Hz). Nothing else in the deck is
    noisy."""
    lines = [f"* device noise at sampled states, {corner.name}",
             f".include {corner.header}",
             "vin in 0 dc 0 ac 1",
             "rin in sum 1e12 noisy=0",
             "rsum sum 0 1 noisy=0"]
    for index, entry in enumerate(entries):
        terminals = dict(zip("dgsb", entry["voltages"]))
        nodes = []
        for terminal in "dgsb":
            lines.append(f"v{terminal}{index} e{index}{terminal} 0 {terminals[terminal]:.6f}")
            nodes.append(f"e{index}{terminal}")
        sensed = "dgsb".index(entry["sense"])
        lines.append(f"vm{index} {nodes[sensed]} e{index}{entry['sense']}m 0")
        nodes[sensed] = f"e{index}{entry['sense']}m"
        lines.append(f"xe{index} {' '.join(nodes)} {entry['model']} {entry['params']}")
        lines.append(f"fe{index} 0 sum vm{index} 1")
    lines += [".control", "set num_threads=1", "op", "set filetype=binary", f"write {raw_op}",
              f"noise v(sum) vin {NOISE_SWEEP} 1", "setplot noise1", f"write {raw_noise}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_densities(noise, op, count):
    """Frequency, then white (A^2/Hz) and flicker (A^2/Hz at each
    frequency) densities and the sensed DC current of each entry."""
    frequency = noise.get("frequency")
    if frequency is None:
        raise BenchError("the device noise run wrote no frequency")
    white = np.empty((count, frequency.size))
    flicker = np.empty((count, frequency.size))
    current = np.empty(count)
    for index in range(count):
        prefix = f"onoise.m.xe{index}."
        totals = [name for name in noise if name.startswith(prefix) and not is_part(name)]
        flickers = [name for name in noise if name.startswith(prefix) and name.endswith(".1overf")]
        if len(totals) != 1 or len(flickers) != 1:
            raise BenchError(f"device {index}: no noise vectors in the device noise run")
        total = noise[totals[0]] ** 2
        flicker[index] = noise[flickers[0]] ** 2
        white[index] = np.maximum(total - flicker[index], 0.0)
        sensed = op.get(f"vm{index}#branch")
        if sensed is None:
            raise BenchError(f"device {index}: no sensed current in the operating point")
        current[index] = sensed[0]
    if not (np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise BenchError("a device noise density is NaN")
    return frequency, white, flicker, current


# ---------------------------------------------------------------- ring's current chain
def chain_deck(corner, netlist, band, vlock, vbot, raw_noise):
    """The ring's V-to-I stage, mirrors and sink with the bias generator.
    The ring core is left out and vbot is held at its mean over a cycle,
    which the sink's high output resistance makes a small error. The sink
    current is the output and vctrl the input, so the input-referred noise
    is in volts on vctrl."""
    vdd = corner.vdd
    chain = [device for device in subckt_devices(netlist, "ring") if set(device.nodes) <= CHAIN_NODES]
    body = [f"{device.name} {' '.join(device.nodes)} {device.model} {device.params}" for device in chain]
    ports = "vctrl band3 band2 band1 band0 ibn_ring vbot vdd vss"
    lines = [f"* ring current chain noise, band {band}, {corner.name}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".subckt ring_chain {ports}", *body, ".ends ring_chain",
             f"vdd vdd 0 {vdd}",
             f"vctrl vctrl 0 dc {vlock:.5f} ac 1"]
    lines += [f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(4)]
    lines += [
        "xbias ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd 0 bias",
        "xchain vctrl band3 band2 band1 band0 ibn_ring vbot_sink vdd 0 ring_chain",
        "* the bias outputs that the ring does not use, as in the ring bench",
        "rcp ibn_cp 0 1meg noisy=0",
        "rwin ibn_win 0 1meg noisy=0",
        "ramp ibp_amp vdd 1meg noisy=0",
        f"vbot vbot 0 {vbot:.5f}",
        "vsink vbot vbot_sink 0",
        "fsink 0 sum vsink 1",
        "rsum sum 0 1 noisy=0",
        ".control", "set num_threads=1", "op", "print i(vsink)",
        f"noise v(sum) vctrl {NOISE_SWEEP} 1", "setplot noise1", "set filetype=binary", f"write {raw_noise}",
        ".endc", ".end"]
    return "\n".join(lines) + "\n", len(chain)


# ---------------------------------------------------------------- pump
def pump_noise_deck(corner, code, vlock, raw_noise):
    """The pump in the narrow gear with both branches on, as in the reset
    pulse at lock, into vctrl held at the lock voltage. The output is the
    pump's net current."""
    vdd = corner.vdd
    levels = {"up": vdd, "upb": 0, "dn": vdd, "dnb": 0, "narrow": vdd, "enable": vdd,
              "preset_en": 0, "preset1": 0, "preset0": 0}
    levels.update({f"code{bit}": vdd * ((code >> bit) & 1) for bit in range(3)})
    sources = "\n".join(f"v{name:<9} {name:<9} 0 {level:.4f}" for name, level in levels.items())
    return f"""* pump noise, narrow gear, code {code}, both branches on, {corner.name}
.include {corner.header}
.include {corner.netlist}

vdd vdd 0 {vdd}
{sources}
xbias ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd 0 bias
xlr   ibn_ring ibn_ring 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlw   ibn_win  ibn_win  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp   up upb dn dnb code2 code1 code0 narrow enable ibn_cp ibp_amp vctrl vdd 0 cp
cring vctrl 0 1.04p

* vctrl held at the lock voltage, its current copied into the summing node
vhold hold 0 dc {vlock:.5f} ac 1
vout  vctrl hold 0
fout  0 sum vout 1
rsum  sum 0 1 noisy=0

.nodeset v(xcp.vidle)={vlock:.4f}
.control
set num_threads=1
op
print i(vout)
noise v(sum) vhold {NOISE_SWEEP} 1
setplot noise1
set filetype=binary
write {raw_noise}
.endc
.end
"""


def is_part(name):
    """Whether a noise vector is one part of a device's noise, not its total."""
    if name.startswith("onoise_"):
        return name.endswith(("_thermal", "_1overf"))
    return name.rsplit(".", 1)[-1] in NOISE_PARTS


def is_flicker(name):
    return name.endswith((".1overf", "_1overf"))


def grouped_densities(noise, groups):
    """Total and flicker output density (A^2/Hz at the 1 ohm output) of
    each group of devices, found by instance names in the noise vectors."""
    totals = {group: 0.0 for group in groups}
    flickers = {group: 0.0 for group in groups}
    for name, values in noise.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        group = next((group for group, prefixes in groups.items() if any(p in name for p in prefixes)), None)
        if group is None:
            continue
        if is_flicker(name):
            flickers[group] = flickers[group] + values ** 2
        elif not is_part(name):
            totals[group] = totals[group] + values ** 2
    for group, value in totals.items():
        if np.isscalar(value):
            raise BenchError(f"no noise vectors of {group} in the run")
    return totals, flickers


# ---------------------------------------------------------------- reference path
def pfd_deck(corner, code, vlock, ref_delay, cycles, late, step, raw):
    """PFD, window detector, pump and filter with the reference through
    50 ohm and the feedback through a two-inverter driver. The feedback
    edges meet the reference edges until the last comparison, where the
    feedback is late by `late`, so the two paths switch apart. The last
    two comparisons are written with every node."""
    vdd = corner.vdd
    levels = {"both_edges": 0, "narrow": vdd, "enable": vdd, "preset_en": 0, "preset1": 0, "preset0": 0}
    levels.update({f"code{bit}": vdd * ((code >> bit) & 1) for bit in range(3)})
    sources = "\n".join(f"v{name:<10} {name:<10} 0 {level:.4f}" for name, level in levels.items())
    starts = [ref_delay + FB_LEAD + k * REF_PERIOD + (late if k == cycles - 1 else 0.0) for k in range(cycles)]
    feedback = blockruns.pwl(blockruns.pulses(starts, [REF_PERIOD / 2] * cycles, vdd, 0.1e-9))
    stop = ref_delay + cycles * REF_PERIOD
    return f"""* reference path edges, narrow gear, code {code}, {corner.name}
.include {corner.header}
.include {corner.netlist}

vdd vdd 0 {vdd}
{sources}
vref  ref_source 0 pulse(0 {vdd} {ref_delay:.4e} 0.5n 0.5n 9.5n 20n)
rref  ref_source ref_in 50
vfb   fb_source  0 {feedback}
xfb1n fb_b fb_source 0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xfb1p fb_b fb_source vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xfb2n fb   fb_b      0   0   sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58
xfb2p fb   fb_b      vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16  ad=1.16  ps=8.58 pd=8.58

xbias   ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd 0 bias
xlr     ibn_ring ibn_ring 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfd    ref_in fb both_edges up upb dn dnb vdd 0 pfd
xwindow up dn ref_in fb ibn_win win rise seq vdd 0 window
xcp     up upb dn dnb code2 code1 code0 narrow enable ibn_cp ibp_amp vctrl vdd 0 cp
xlf     vctrl narrow preset1 preset0 preset_en v_lo v_mid v_hi vdd 0 lf
cring   vctrl 0 1.04p
xb_fb   fb   0 0 vdd vdd clk_fb_l sky130_fd_sc_hd__buf_2
xb_win  win  0 0 vdd vdd win_l    sky130_fd_sc_hd__buf_2
xb_rise rise 0 0 vdd vdd rise_l   sky130_fd_sc_hd__buf_2
xb_seq  seq  0 0 vdd vdd seq_l    sky130_fd_sc_hd__buf_2

.ic v(vctrl)={vlock:.4f} v(xlf.c1top)={vlock:.4f}
.nodeset v(xcp.vidle)={vlock:.4f}
.options klu
.control
set num_threads=1
tran {step / 2:.4e} {stop:.4e} {stop - 2 * REF_PERIOD:.4e} {step:.4e}
set filetype=binary
write {raw}
.endc
.end
""", stop


def divider_deck(corner, ratio, band, vlock, stop, step, raw):
    """The ring with the whole divider at the ratio, loaded as in the ring
    sweep; the last feedback cycle is written with every node."""
    vdd = corner.vdd
    bits = [(ratio >> bit) & 1 for bit in range(5)]
    lines = blockruns.deck_head(corner, f"divider edges at ratio {ratio}, band {band}")
    lines += [f"vsrc vsrc 0 {vlock:.5f}", "rvctrl vsrc vctrl 1k"]
    lines += [f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(4)]
    lines += [f"vp{bit} p{bit} 0 {vdd * bits[bit]}" for bit in range(5)]
    lines += [
        "xbias ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd 0 bias",
        "vpreset preset_l 0 0",
        "xb_preset preset_l 0 0 vdd vdd preset_en sky130_fd_sc_hd__buf_2",
        "xring vctrl band3 band2 band1 band0 ibn_ring preset_en ck ckb vdd 0 ring",
        "xdiv ck p4 p3 p2 p1 p0 fb vdd 0 div",
        "xobuf ck ckb clk_out vdd 0 obuf",
        "xspine clk_out 0 0 vdd vdd spine sky130_fd_sc_hd__clkbuf_16",
        "cw_spine clk_out 0 50f",
        "xb_fb fb 0 0 vdd vdd clk_fb_l sky130_fd_sc_hd__buf_2",
        "rcp ibn_cp 0 1meg",
        "rwin ibn_win 0 1meg",
        "ramp ibp_amp vdd 1meg",
        f".ic v({KICK_NODE})=0 v(ck)=0 v(ckb)={vdd - 0.1:.2f}",
    ]
    lines += blockruns.control_head()
    lines += [f"tran {step / 2:.4e} {stop:.4e} {stop - 22e-9:.4e} {step:.4e}",
              "set filetype=binary", f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"
