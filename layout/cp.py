#!/usr/bin/env python3
# ------------------------------------------------------------------------
# cp.py   layout of the current-steering charge pump
# ------------------------------------------------------------------------

# Run by make layout under $PYTHON_EXE, which holds KLayout's module.

import sys
from pathlib import Path

import klayout.db as db

# Every length is in nm, on the kit's 5 nm grid.

# ---------------------------------------------------------------- layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "poly_res": (66, 13), "met1_label": (68, 5),
}

# ---------------------------------------------------------------- device template
SD = 290              # source or drain strip between gates
CONTACT = 170         # licon and mcon
LICON_PITCH = 340
MCON_PITCH = 360
STRIP = 230           # met1 over a source or drain
BAR = 320             # met1 bar joining strips, holds a via1
OUTER_BAR = (-620, -300)
GATE_BAR = 200        # poly bar starts this far above the diffusion
INNER_BAR = 700       # inner bar starts this far above the diffusion
EXTENSION = 430       # outer bar carried past the device for a riser toward the inner side
WIDE_EXTENSION = 650  # the same for a met3 riser

# ---------------------------------------------------------------- rows and channels
RING = 450            # tap, li and met1 width of a guard ring
RING_GAP = 400        # device bars to the ring's inner edge
RING_SIDE_GAP = 500
TRACK = 280
TRACK_PITCH = 480
RISER = 260
UPPER_TRACK = 340     # met4
UPPER_PITCH = 680
UPPER_RISER = 340     # met3
NWELL_OVER_TAP = 180
TRUNK_PITCH = 700
GATE_GAP = 1000       # upper gating ring to the lower gating ring, in x
JOIN_PITCH = 900      # met4 track down to met1, clear of the next join's met3 pad
MINIMUM_LENGTH = {"met2": 0, "met3": 720}   # met3 riser length for its minimum area

# ---------------------------------------------------------------- resistors and capacitors
HEAD = 2100           # res_high_po contact head beyond the body, as the kit's generator draws it
IDLE_SIDE = 31500     # cap_mim_m3_1 w = l = 31.5
MILLER_SIDE = 12000   # cap_mim_m3_1 w = l = 12
CAPACITOR = {"nf": 5, "wf": 4000, "l": 8000}   # nfet gate capacitor of the replica node
PLATE_GAP = 1200      # between bottom plates, and from a bottom plate to other met3


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cp")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.risers = []

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def region(self, layer, region):
        self.top.shapes(self.index[layer]).insert(region)

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, text, x, y):
        self.top.shapes(self.index["met1_label"]).insert(db.Text(text, db.Trans(x, y)))


class Place:
    """Local device coordinates to the drawing: a P row item is turned by 180 degrees."""

    def __init__(self, drawing, x, y, turned):
        self.drawing, self.x, self.y, self.turned = drawing, x, y, turned

    def at(self, x, y):
        return (self.x - x, self.y - y) if self.turned else (self.x + x, self.y + y)

    def box(self, layer, x1, y1, x2, y2):
        ax1, ay1 = self.at(x1, y1)
        ax2, ay2 = self.at(x2, y2)
        self.drawing.box(layer, ax1, ay1, ax2, ay2)

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        self.square("via1", x, y, 150)

    def riser(self, net, x, y, inward, group):
        ax, ay = self.at(x, y)
        step = -1 if self.turned else 1
        self.drawing.risers.append((net, ax, ay, step if inward else -step, group))


# ---------------------------------------------------------------- one transistor
def contacts(low, high, size, pitch):
    """Centres of as many contacts as fit between low and high."""
    count = max(1, (high - low - size) // pitch + 1)
    first = (low + high) // 2 - ((count - 1) * pitch) // 2
    return [first + i * pitch for i in range(count)]


def transistor(place, nf, wf, length):
    """Fingers upward from y = 0; sources (even strips) to the outer bar below, drains
    to the inner bar above, and the gate bar between the drains and the inner bar."""
    width = nf * length + (nf + 1) * SD
    place.box("diff", 0, 0, width, wf)

    # gates and gate bar
    for finger in range(nf):
        left = SD + finger * (length + SD)
        place.box("poly", left, -130, left + length, wf + GATE_BAR + 330)
    place.box("poly", 10, wf + GATE_BAR, width - 10, wf + GATE_BAR + 330)
    centres = [strip * (length + SD) + SD // 2 for strip in range(nf + 1)]
    for x in centres:
        place.box("licon", x - 85, wf + GATE_BAR + 80, x + 85, wf + GATE_BAR + 250)
    place.box("npc", -40, wf + GATE_BAR - 20, width + 40, wf + GATE_BAR + 350)
    place.box("li", -20, wf + GATE_BAR + 80, width + 20, wf + GATE_BAR + 250)

    # source and drain strips
    licons = contacts(60, wf - 60, CONTACT, LICON_PITCH)
    mcons = contacts(60, wf - 60, CONTACT, MCON_PITCH)
    for strip, x in enumerate(centres):
        for y in licons:
            place.square("licon", x, y, CONTACT)
        for y in mcons:
            place.square("mcon", x, y, CONTACT)
        place.box("li", x - 85, min(licons[0], mcons[0]) - 165, x + 85, max(licons[-1], mcons[-1]) + 165)
        if strip % 2 == 0:
            place.box("met1", x - STRIP // 2, OUTER_BAR[1], x + STRIP // 2, mcons[-1] + 145)
        else:
            place.box("met1", x - STRIP // 2, mcons[0] - 145, x + STRIP // 2, wf + INNER_BAR)

    # bars and gate pad
    place.box("met1", 0, OUTER_BAR[0], width, OUTER_BAR[1])
    place.box("met1", 0, wf + INNER_BAR, width, wf + INNER_BAR + BAR)
    gate_y = wf + GATE_BAR + 165
    place.square("mcon", SD // 2, gate_y, CONTACT)
    place.box("met1", SD // 2 - 130, gate_y - 160, SD // 2 + 130, gate_y + 160)
    return width


def single(place, spec, group):
    """A transistor whose three terminals rise to the channels or the ring."""
    width = transistor(place, spec["nf"], spec["wf"], spec["l"])
    wf = spec["wf"]
    gate_y = wf + GATE_BAR + 165
    inner_y = wf + INNER_BAR + BAR // 2
    outer_y = (OUTER_BAR[0] + OUTER_BAR[1]) // 2

    place.via1(SD // 2, gate_y)
    place.riser(spec["gate"], SD // 2, gate_y, spec.get("gate_in", True), group)
    place.via1(width - SD // 2, inner_y)
    place.riser(spec["inner"], width - SD // 2, inner_y, True, group)
    if spec.get("outer_in", False):
        extension = spec.get("extension", EXTENSION)
        place.box("met1", width, OUTER_BAR[0], width + extension, OUTER_BAR[1])
        place.via1(width + extension - 130, outer_y)
        place.riser(spec["outer"], width + extension - 130, outer_y, True, group)
        return width + extension
    place.via1(width - SD // 2, outer_y)
    place.riser(spec["outer"], width - SD // 2, outer_y, False, group)
    return width


def stack(place, spec, group):
    """A current unit with its series switch above it, sharing the unit's drain bar."""
    unit, switch = spec["unit"], spec["switch"]
    width = transistor(place, unit["nf"], unit["wf"], unit["l"])
    lift = unit["wf"] + INNER_BAR - OUTER_BAR[0]
    upper = Place(place.drawing, *place.at(0, lift), place.turned)
    switch_width = transistor(upper, switch["nf"], switch["wf"], switch["l"])
    outer_y = (OUTER_BAR[0] + OUTER_BAR[1]) // 2

    # unit gate and source
    gate_y = unit["wf"] + GATE_BAR + 165
    place.via1(SD // 2, gate_y)
    place.riser(unit["gate"], SD // 2, gate_y, False, group)
    place.via1(width - SD // 2, outer_y)
    place.riser(spec["outer"], width - SD // 2, outer_y, False, group)

    # switch gate and drain
    gate_y = switch["wf"] + GATE_BAR + 165
    inner_y = switch["wf"] + INNER_BAR + BAR // 2
    upper.via1(SD // 2, gate_y)
    upper.riser(switch["gate"], SD // 2, gate_y, True, group)
    upper.via1(switch_width - SD // 2, inner_y)
    upper.riser(spec["inner"], switch_width - SD // 2, inner_y, True, group)
    return width


def resistors(place, spec, group):
    """res_high_po bodies lying along x, one above the other, each with a contact head at
    both ends; the upper one's vias sit further in so its risers clear the lower one's."""
    length = spec["l"] + 2 * HEAD
    for index, (left_net, right_net) in enumerate(spec["bodies"]):
        y = index * spec["pitch"]
        middle = y + spec["w"] // 2
        x = spec["margin"]
        place.box("poly", x, y, x + length, y + spec["w"])
        place.box("poly_res", x + HEAD, y, x + HEAD + spec["l"], y + spec["w"])
        place.box("rpm", x - 200, middle - 635, x + length + 200, middle + 635)
        place.box("psdm", x - 110, y - 110, x + length + 110, y + spec["w"] + 110)
        place.box("npc", x - 95, y - 95, x + length + 95, y + spec["w"] + 95)
        for end, net, inward in ((x, left_net, 1), (x + length, right_net, -1)):
            def reach(near, far):
                return sorted((end + inward * near, end + inward * far))

            licon, li, metal = reach(20, 2020), reach(-60, HEAD), reach(-35, HEAD - 35)
            place.box("licon", licon[0], middle - 95, licon[1], middle + 95)
            place.box("li", li[0], y, li[1], y + spec["w"])
            place.box("met1", metal[0], middle - 295, metal[1], middle + 295)
            for mcon in contacts(*reach(100, HEAD - 100), CONTACT, 360):
                place.square("mcon", mcon, middle, CONTACT)
            via = end + inward * (600 + 800 * index)
            place.via1(via, middle)
            place.riser(net, via, middle, True, group)
    return spec["width"]


def height(spec):
    if "bodies" in spec:
        return (len(spec["bodies"]) - 1) * spec["pitch"] + spec["w"]
    if "unit" in spec:
        return spec["unit"]["wf"] + INNER_BAR - OUTER_BAR[0] + spec["switch"]["wf"] + INNER_BAR + BAR
    return spec["wf"] + INNER_BAR + BAR


# ---------------------------------------------------------------- guard rings and implants
def frame(x1, y1, x2, y2, width):
    outer = db.Region(db.Box(x1, y1, x2, y2))
    return outer - db.Region(db.Box(x1 + width, y1 + width, x2 - width, y2 - width))


def ring(drawing, x1, y1, x2, y2, kind, inside):
    """Tap ring with li and met1 over it, x1..y2 its outer edge; inside lists the layers
    that cover the whole group within it (implant, low-threshold marker)."""
    tap_implant = "psdm" if kind == "n" else "nsdm"
    drawing.region("tap", frame(x1, y1, x2, y2, RING))
    drawing.region("li", frame(x1, y1, x2, y2, RING))
    drawing.region("met1", frame(x1, y1, x2, y2, RING))
    drawing.region(tap_implant, frame(x1 - 125, y1 - 125, x2 + 125, y2 + 125, RING + 250))
    for layer in inside:
        drawing.box(layer, x1 + RING + 200, y1 + RING + 200, x2 - RING - 200, y2 - RING - 200)
    middle = RING // 2
    for y in (y1 + middle, y2 - middle):
        for x in contacts(x1 + 600, x2 - 600, CONTACT, 500):
            drawing.square("licon", x, y, CONTACT)
            drawing.square("mcon", x, y, CONTACT)
    for x in (x1 + middle, x2 - middle):
        for y in contacts(y1 + 600, y2 - 600, CONTACT, 500):
            drawing.square("licon", x, y, CONTACT)
            drawing.square("mcon", x, y, CONTACT)


# ---------------------------------------------------------------- current arrays
# Both orders are mirror symmetric about the array's middle, with the code groups in
# pairs and the wide-gear reference nr1 beside code0's unit at the centre. The
# narrow-gear references and the source reference copy are spread over both halves.
SINK_ORDER = ["ns8", "ns1", "nr2", "ns6", "ns3", "ns10", "nr4", "nr1", "nq",
              "ns5", "np", "ns11", "ns4", "ns7", "nr3", "ns2", "ns9"]
SOURCE_ORDER = ["ps1", "ps8", "ps6", "ps10", "ps3", "pr", "pq",
                "ps5", "ps4", "ps11", "ps7", "ps9", "ps2"]

SINK_UNIT = {"nf": 2, "wf": 2000, "l": 2000}
SINK_SWITCH = {"nf": 2, "wf": 1000, "l": 150}
SOURCE_UNIT = {"nf": 2, "wf": 10000, "l": 2000}
SOURCE_SWITCH = {"nf": 2, "wf": 5350, "l": 200}
CODE_OF_UNIT = {1: "vdd", 2: "vdd", 3: "vdd", 4: "vdd", 5: "code0", 6: "code1", 7: "code1",
                8: "code2", 9: "code2", 10: "code2", 11: "code2"}


def sink_stack(name):
    if name.startswith("nr"):
        gate, drain, switch_gate = "ibn_cp", "ibn_cp", "vdd" if name == "nr1" else "narrow"
    elif name == "np":
        gate, drain, switch_gate = "ibn_cp", "pref", "vdd"
    elif name == "nq":
        gate, drain, switch_gate = "ibn_cp", "replica_ns", "vdd"
    else:
        gate, drain, switch_gate = "ng", "ns", CODE_OF_UNIT[int(name[2:])]
    return {"unit": dict(SINK_UNIT, gate=gate), "switch": dict(SINK_SWITCH, gate=switch_gate),
            "outer": "vss", "inner": drain}


def source_stack(name):
    if name == "pr":
        gate, drain, switch_gate = "pref", "pref", "vss"
    elif name == "pq":
        gate, drain, switch_gate = "pref", "replica_ps", "vss"
    else:
        code = CODE_OF_UNIT[int(name[2:])]
        gate, drain, switch_gate = "pg", "ps", "vss" if code == "vdd" else "codeb" + code[-1]
    return {"unit": dict(SOURCE_UNIT, gate=gate), "switch": dict(SOURCE_SWITCH, gate=switch_gate),
            "outer": "vdd", "inner": drain}


def dummy(unit, rail):
    return dict(unit, outer=rail, inner=rail, gate=rail, gate_in=False)


def sink_array():
    return ([dummy(SINK_UNIT, "vss")] + [sink_stack(name) for name in SINK_ORDER]
            + [dummy(SINK_UNIT, "vss")])


def source_array():
    return ([dummy(SOURCE_UNIT, "vdd")] + [source_stack(name) for name in SOURCE_ORDER]
            + [dummy(SOURCE_UNIT, "vdd")])


# ---------------------------------------------------------------- steering switches
# Each switch is split in two halves, placed ABBA with its idle-side twin, the full
# pair first and the quarter pair of the narrow gear beside it. The replica stack's
# switch stands at the end where its gate rail lies across the channel, the sink's
# under the amplifier's PMOS group and the source's over the sink array.
def steering_sinks():
    half = {"nf": 2, "wf": 1500, "l": 150, "outer": "ns", "outer_in": True}
    quarter = {"nf": 1, "wf": 750, "l": 150, "outer": "ns", "outer_in": True}
    out = dict(half, inner="vctrl", gate="full_dn")
    idle = dict(half, inner="vidle", gate="full_dnb")
    quarter_out = dict(quarter, inner="vctrl", gate="quarter_dn")
    quarter_idle = dict(quarter, inner="vidle", gate="quarter_dnb")
    replica = {"nf": 1, "wf": 420, "l": 150, "outer": "replica_ns", "outer_in": True, "inner": "replica",
               "gate": "vdd"}
    return [quarter_out, quarter_idle, quarter_idle, quarter_out, out, idle, idle, out, replica]


def steering_sources():
    half = {"nf": 2, "wf": 4000, "l": 150, "outer": "ps", "outer_in": True}
    quarter = {"nf": 1, "wf": 2000, "l": 150, "outer": "ps", "outer_in": True}
    out = dict(half, inner="vctrl", gate="full_upb")
    idle = dict(half, inner="vidle", gate="full_up")
    quarter_out = dict(quarter, inner="vctrl", gate="quarter_upb")
    quarter_idle = dict(quarter, inner="vidle", gate="quarter_up")
    replica = {"nf": 1, "wf": 1000, "l": 150, "outer": "replica_ps", "outer_in": True, "inner": "replica",
               "gate": "vss"}
    return [replica, out, idle, idle, out, quarter_out, quarter_idle, quarter_idle, quarter_out]


# ---------------------------------------------------------------- gear gating
# The NAND and NOR gates that drive the eight switch gates, the UP side nearest the
# upper steering group and the DN side nearest the lower one. A series pair shares
# its middle node on one track.
def nand_sinks(out, data, enable, wf):
    pair = {"nf": 1, "wf": wf, "l": 150}
    return [dict(pair, outer=out + "_stack", outer_in=True, inner=out, gate=data),
            dict(pair, outer="vss", inner=out + "_stack", gate=enable)]


def nor_sinks(out, data, disable, wf):
    pair = {"nf": 1, "wf": wf, "l": 150, "outer": "vss"}
    return [dict(pair, inner=out, gate=data), dict(pair, inner=out, gate=disable)]


def nand_sources(out, data, enable, wf):
    pair = {"nf": 1, "wf": wf, "l": 150, "outer": "vdd"}
    return [dict(pair, inner=out, gate=data), dict(pair, inner=out, gate=enable)]


def nor_sources(out, data, disable, wf):
    pair = {"nf": 1, "wf": wf, "l": 150}
    return [dict(pair, outer=out + "_stack", outer_in=True, inner=out, gate=data),
            dict(pair, outer="vdd", inner=out + "_stack", gate=disable)]


def gating_sinks():
    return (nand_sinks("quarter_upb", "up", "narrow", 4000) + nand_sinks("quarter_up", "upb", "narrow", 1000)
            + nand_sinks("full_upb", "up", "narrowb", 2000) + nand_sinks("full_up", "upb", "narrowb", 2000)
            + [{"nf": 1, "wf": 420, "l": 150, "outer": "vss", "inner": "narrowb", "gate": "narrow"}]
            + nor_sinks("full_dn", "dnb", "narrow", 1000) + nor_sinks("full_dnb", "dn", "narrow", 1000)
            + nor_sinks("quarter_dn", "dnb", "narrowb", 1000) + nor_sinks("quarter_dnb", "dn", "narrowb", 500))


def gating_sources():
    return (nand_sources("quarter_upb", "up", "narrow", 1200) + nand_sources("quarter_up", "upb", "narrow", 1000)
            + nand_sources("full_upb", "up", "narrowb", 2000) + nand_sources("full_up", "upb", "narrowb", 2000)
            + [{"nf": 1, "wf": 840, "l": 150, "outer": "vdd", "inner": "narrowb", "gate": "narrow"}]
            + nor_sources("full_dn", "dnb", "narrow", 4000) + nor_sources("full_dnb", "dn", "narrow", 4000)
            + nor_sources("quarter_dn", "dnb", "narrowb", 8000) + nor_sources("quarter_dnb", "dn", "narrowb", 2000))


# ---------------------------------------------------------------- control inverters and gate lines
def control_sinks():
    inverter = {"nf": 1, "wf": 420, "l": 150, "outer": "vss"}
    line = {"nf": 1, "wf": 1000, "l": 150}
    return [dict(inverter, inner="enb", gate="enable"),
            dict(inverter, inner="codeb0", gate="code0"),
            dict(inverter, inner="codeb1", gate="code1"),
            dict(inverter, inner="codeb2", gate="code2"),
            dict(line, outer="ibn_cp", outer_in=True, inner="ng", gate="enable"),
            dict(line, outer="vss", inner="ng", gate="enb"),
            dict(line, outer="pref", outer_in=True, inner="pg", gate="enable")]


def control_sources():
    inverter = {"nf": 1, "wf": 840, "l": 150, "outer": "vdd"}
    line = {"nf": 1, "wf": 2000, "l": 150}
    return [dict(inverter, inner="enb", gate="enable"),
            dict(inverter, inner="codeb0", gate="code0"),
            dict(inverter, inner="codeb1", gate="code1"),
            dict(line, outer="ibn_cp", outer_in=True, inner="ng", gate="enb"),
            dict(inverter, inner="codeb2", gate="code2"),
            dict(line, outer="pref", outer_in=True, inner="pg", gate="enb"),
            dict(line, wf=1000, outer="vdd", inner="pg", gate="enable")]


# ---------------------------------------------------------------- replica amplifier
def replica_amplifier():
    """Devices of the class-AB replica amplifier and the trim by group: NMOS, the two
    nulling resistors, standard PMOS mirrors, low-threshold PMOS and the trim's standard
    PMOS, which stand in a group of their own so that the others keep their places against
    the NMOS group. Matched pairs are split in
    halves and placed ABBA, the NMOS tail halves either side of the bias diode. The NMOS
    input pairs and xnbot are moved right by their space, so that their met3 risers to gp
    and gn clear the PMOS groups' risers."""
    tail = {"nf": 2, "wf": 4000, "l": 2000, "outer": "vss", "gate": "nb"}
    bias = {"nf": 2, "wf": 2000, "l": 2000, "outer": "vss", "gate": "nb"}
    load = {"nf": 2, "wf": 4000, "l": 500, "outer": "vss", "gate": "an"}
    pair = {"nf": 2, "wf": 2000, "l": 1000, "outer": "tn", "outer_in": True}
    stack = {"nf": 1, "wf": 2000, "l": 500, "outer_in": True}
    sinks = [dict(tail, inner="tn"), dict(bias, inner="nb"), dict(bias, nf=1, inner="vbp"), dict(tail, inner="tn"),
             dict(load, inner="an"), dict(load, inner="gn"), dict(load, inner="gn"), dict(load, inner="an"),
             dict(pair, inner="ap", gate="vidle", space=1600), dict(pair, inner="gp", gate="vctrl"),
             dict(pair, inner="gp", gate="vctrl"), dict(pair, inner="ap", gate="vidle"),
             dict(bias, inner="gn", space=500), dict(stack, outer="gn", inner="gp", gate="vbn", extension=WIDE_EXTENSION),
             dict(stack, outer="dn2", inner="vbn", gate="vbn"),
             dict(stack, wf=4000, outer_in=False, outer="vss", inner="dn2", gate="dn2"),
             {"nf": 10, "wf": 4000, "l": 500, "outer": "vss", "inner": "vidle", "gate": "gn"}]

    # trim pair's mirrors and the replica node's gate capacitor
    trim = {"nf": 1, "wf": 2000, "l": 2000, "outer": "vss"}
    sinks += [dict(trim, inner="trim_a", gate="trim_a"), dict(trim, inner="pref", gate="trim_a"),
              dict(trim, inner="trim_push", gate="trim_b"), dict(trim, inner="trim_b", gate="trim_b"),
              dict(CAPACITOR, inner="vss", outer="vss", gate="replica")]

    nulling = [{"bodies": [("czp", "vidle"), ("czn", "vidle")], "l": 6000, "w": 690,
                "pitch": 2400, "margin": 300, "width": 6000 + 2 * HEAD + 600}]

    mirror = {"nf": 1, "wf": 16000, "l": 2000, "outer": "vdd", "gate": "ibp_amp"}
    sources = [dict(mirror, nf=2, inner="tp"), dict(mirror, inner="nb"), dict(mirror, inner="ibp_amp"),
               dict(mirror, nf=2, inner="tp"), dict(mirror, wf=8000, inner="vbn"), dict(mirror, inner="gp")]
    push = {"nf": 1, "wf": 4000, "l": 2000, "outer": "vdd", "gate": "trim_push"}
    trim_sources = [dict(mirror, wf=2000, inner="trim_tail"), dict(push, inner="trim_push"), dict(push, inner="pref")]

    load = {"nf": 2, "wf": 4000, "l": 500, "outer": "vdd", "gate": "ap"}
    pair = {"nf": 2, "wf": 4000, "l": 1000, "outer": "tp", "outer_in": True, "extension": WIDE_EXTENSION}
    stack = {"nf": 1, "wf": 4000, "l": 500, "outer_in": True, "extension": WIDE_EXTENSION}
    low_threshold = [dict(load, inner="ap"), dict(load, inner="gp"), dict(load, inner="gp"), dict(load, inner="ap"),
                     dict(pair, inner="an", gate="vidle"), dict(pair, inner="gn", gate="vctrl"),
                     dict(pair, inner="gn", gate="vctrl"), dict(pair, inner="an", gate="vidle"),
                     dict(stack, outer="gp", inner="gn", gate="vbp"), dict(stack, outer="dp2", inner="vbp", gate="vbp"),
                     dict(stack, nf=2, outer_in=False, outer="vdd", inner="dp2", gate="dp2"),
                     {"nf": 8, "wf": 10000, "l": 500, "outer": "vdd", "inner": "vidle", "gate": "gp"}]
    trim = {"nf": 1, "wf": 4000, "l": 1000, "outer": "trim_tail", "outer_in": True, "extension": WIDE_EXTENSION}
    low_threshold += [dict(trim, inner="trim_a", gate="replica"), dict(trim, inner="trim_b", gate="vctrl"),
                      dict(trim, inner="trim_b", gate="vctrl"), dict(trim, inner="trim_a", gate="replica")]
    return sinks, nulling, sources, low_threshold, trim_sources


# ---------------------------------------------------------------- channel tracks
# Nets sharing a track lie in separate stretches of the channel.
TRACKS = {
    "below": [["ng"], ["ibn_cp"]],
    "middle": [["ns"], ["ps", "czn"], ["pref"], ["ibn_cp", "vidle"], ["ng", "vbn"],
               ["pg", "vbp"], ["narrow"], ["code0", "dn2"], ["code1", "an"],
               ["code2", "ap"], ["codeb0", "nb"], ["codeb1", "tn"], ["codeb2"], ["enable", "ibp_amp"],
               ["enb"], ["czp"], ["up"], ["upb"], ["dn"], ["dnb"], ["narrowb"], ["full_upb"], ["full_up"],
               ["full_dn"], ["full_dnb"], ["quarter_upb"], ["quarter_up"], ["quarter_dn"], ["quarter_dnb"],
               ["quarter_upb_stack", "quarter_up_stack", "full_upb_stack", "full_up_stack", "full_dn_stack",
                "full_dnb_stack", "quarter_dn_stack", "quarter_dnb_stack"],
               ["vctrl"], ["replica"], ["replica_ps"], ["replica_ns"], ["trim_a"], ["trim_b"], ["trim_push"]],
    "upper": [["gn"], [], ["ibp_amp"], ["tp"], ["nb"], ["vbn"], ["ap"], ["an"], ["vidle"], ["vctrl"], ["vbp"],
              [], ["gp"], ["dp2"], ["trim_tail"], ["replica"], ["trim_a"], ["trim_b"], ["trim_push"], ["pref"]],
    "above": [["pg"], ["pref"]],
}
TRUNKS = [("ng", "below"), ("ibn_cp", "below"), ("pg", "above"), ("pref", "above")]

# The amplifier's PMOS groups rise on met3 to met4 tracks, so their risers cross those
# of the amplifier's NMOS group freely. The output gates gp and gn rise on met3 from the
# NMOS group too and have no met1 track, which keeps their wiring short.
UPPER_GROUPS = {"amp_p", "amp_lvt", "trim_p"}
UPPER_NETS = {"gp", "gn"}
PORTS = ["up", "upb", "dn", "dnb", "code2", "code1", "code0", "narrow", "enable", "ibn_cp",
         "ibp_amp", "vctrl"]


def item_width(spec):
    if "bodies" in spec:
        return spec["width"]
    return spec["nf"] * spec["l"] + (spec["nf"] + 1) * SD if "nf" in spec else item_width(spec["unit"])


def group_width(items, gap):
    widths = [item_width(spec) + (spec.get("extension", EXTENSION) if spec.get("outer_in") else 0)
              + spec.get("space", 0) for spec in items]
    return 2 * (RING + RING_SIDE_GAP) + sum(widths) + gap * (len(items) - 1)


def place_row(drawing, groups, x, base, turned):
    """Places groups of items side by side from x, each in its own ring, neighbours
    sharing a ring side; returns the rings' names and outer x edges."""
    tallest = max(height(spec) for _, items, _ in groups for spec in items)
    rings = []
    for name, items, gap in groups:
        left = x
        x += RING + RING_SIDE_GAP
        for spec in items:
            x += spec.get("space", 0)
            width = item_width(spec)
            extension = spec.get("extension", EXTENSION) if spec.get("outer_in") else 0
            # The amplifier's PMOS devices stand at the channel side of their row, so
            # their met3 risers stay short.
            if turned and name in UPPER_GROUPS:
                place = Place(drawing, x + extension + width, base - tallest + height(spec), True)
            elif turned:
                place = Place(drawing, x + extension + width, base, True)
            else:
                place = Place(drawing, x, base, False)
            draw_item = resistors if "bodies" in spec else stack if "unit" in spec else single
            draw_item(place, spec, name)
            x += width + extension + gap
        x += RING_SIDE_GAP - gap + RING
        rings.append((name, left, x))
        x -= RING
    return rings


def draw(drawing):
    """The whole pump."""
    amp_sinks, nulling, amp_sources, low_threshold, trim_sources = replica_amplifier()
    bottom_left = [("control_n", control_sinks(), 400), ("sinks", sink_array(), 600)]
    bottom_gating = [("gate_n", gating_sinks(), 400), ("steer_n", steering_sinks(), 400)]
    bottom_amp = [("amp_n", amp_sinks, 400), ("amp_r", nulling, 400)]
    top_left = [("control_p", control_sources(), 400), ("sources", source_array(), 600)]
    top_gating = [("steer_p", steering_sources(), 400), ("gate_p", gating_sources(), 400)]
    top_amp = [("amp_p", amp_sources, 400), ("amp_lvt", low_threshold, 400), ("trim_p", trim_sources, 400)]
    bottom_groups = bottom_left + bottom_gating + bottom_amp
    top_groups = top_left + top_gating + top_amp
    inside = {"amp_r": [], "amp_lvt": ["psdm", "lvtn"]}

    # ---------------------------------------------------------------- vertical plan
    n_tall = max(height(spec) for _, items, _ in bottom_groups for spec in items)
    p_tall = max(height(spec) for _, items, _ in top_groups for spec in items)
    lanes = {"below": 300}
    n_bottom = lanes["below"] + (len(TRACKS["below"]) - 1) * TRACK_PITCH + 600
    n_base = n_bottom + RING + RING_GAP - OUTER_BAR[0]
    n_top = n_base + n_tall + RING_GAP + RING
    lanes["middle"] = n_top + 600
    lanes["upper"] = n_top + 500
    p_bottom = lanes["middle"] + (len(TRACKS["middle"]) - 1) * TRACK_PITCH + 600
    p_base = p_bottom + RING + RING_GAP + p_tall
    p_top = p_base - OUTER_BAR[0] + RING_GAP + RING
    lanes["above"] = p_top + 600

    # ---------------------------------------------------------------- rows
    # The source array sits over sink columns 2 to 15 and its control group over
    # columns 0 and 1. The upper row's steering and gating groups stand over an empty
    # stretch of the lower row, and the lower row's over an empty stretch of the upper
    # row, so no riser of one row meets a riser of the other there. The amplifier's
    # groups keep the offset between the rows that the arrays give them.
    start = len(TRUNKS) * TRUNK_PITCH + 1000
    pitch = item_width(SINK_UNIT) + 600
    sinks_left = start + group_width(*bottom_left[0][1:]) - RING
    n_rings = place_row(drawing, bottom_left, start, n_base, False)
    p_start = sinks_left + 2 * pitch - group_width(*top_left[0][1:]) + RING
    p_rings = place_row(drawing, top_left, p_start, p_base, True)
    offset = n_rings[-1][2] - p_rings[-1][2]
    p_rings += place_row(drawing, top_gating, p_rings[-1][2] - RING, p_base, True)
    n_rings += place_row(drawing, bottom_gating, p_rings[-1][2] + GATE_GAP, n_base, False)
    n_rings += place_row(drawing, bottom_amp, n_rings[-1][2] - RING, n_base, False)
    p_rings += place_row(drawing, top_amp, n_rings[-3][2] - RING - offset, p_base, True)

    for name, left, right in n_rings:
        ring(drawing, left, n_bottom, right, n_top, "n", inside.get(name, ["nsdm"]))
    for name, left, right in p_rings:
        ring(drawing, left, p_bottom, right, p_top, "p", inside.get(name, ["psdm"]))
    well = NWELL_OVER_TAP
    drawing.box("nwell", p_rings[0][1] - well, p_bottom - well, p_rings[-1][2] + well, p_top + well)
    # Rings facing each other across an empty stretch are joined along their outer
    # sides in met1.
    p_edges = {name: (left, right) for name, left, right in p_rings}
    drawing.box("met1", p_edges["gate_p"][1] - RING, p_top - RING, p_edges["amp_p"][0] + RING, p_top)
    drawing.box("met1", n_rings[1][2] - RING, n_bottom, n_rings[2][1] + RING, n_bottom + RING)

    # ---------------------------------------------------------------- risers to rings and tracks
    lane_of = {}
    for channel, rows in TRACKS.items():
        pitch = UPPER_PITCH if channel == "upper" else TRACK_PITCH
        for index, nets in enumerate(rows):
            for net in nets:
                lane_of[(channel, net)] = lanes[channel] + index * pitch
    half = RING // 2
    n_sides = {"down": n_bottom + half, "up": n_top - half}
    p_sides = {"down": p_bottom + half, "up": p_top - half}
    ring_net = {name: "vss" for name, _, _ in n_rings}
    ring_net.update({name: "vdd" for name, _, _ in p_rings})
    segments = {"met2": [], "met3": []}
    points = {}

    def inside(x, rings):
        return any(left + 300 <= x <= right - 300 for _, left, right in rings)

    for net, x, y, step, group in drawing.risers:
        bottom_row = group in {name for name, _, _ in n_rings}
        direction = "up" if step > 0 else "down"
        channel = None
        if net == ring_net[group]:
            end = (n_sides if bottom_row else p_sides)[direction]
        elif bottom_row and direction == "up" and net == "vdd":
            end = p_sides["down"]
            assert inside(x, p_rings), f"vdd riser at {x} misses the source ring"
        elif not bottom_row and direction == "down" and net == "vss":
            end = n_sides["up"]
            assert inside(x, n_rings), f"vss riser at {x} misses the sink ring"
        else:
            channel = "middle" if (direction == "up") == bottom_row else ("below" if bottom_row else "above")
            if channel == "middle" and (group in UPPER_GROUPS or net in UPPER_NETS):
                channel = "upper"
            end = lane_of[(channel, net)]
            points.setdefault((channel, net), []).append(x)
        if channel == "upper":
            drawing.box("met2", x - 140, y - 185, x + 140, y + 185)
            drawing.square("via2", x, y, 200)
            drawing.square("via3", x, end, 200)
            segments["met3"].append((x, min(y, end), max(y, end), net))
        else:
            drawing.square("via1", x, end, 150)
            segments["met2"].append((x, min(y, end), max(y, end), net))

    # trunks left of the rows
    for index, (net, channel) in enumerate(TRUNKS):
        x = start - 1000 - index * TRUNK_PITCH
        y1, y2 = sorted((lane_of[(channel, net)], lane_of[("middle", net)]))
        drawing.square("via1", x, y1, 150)
        drawing.square("via1", x, y2, 150)
        segments["met2"].append((x, y1, y2, net))
        points.setdefault((channel, net), []).append(x)
        points.setdefault(("middle", net), []).append(x)

    # met4 tracks down to their met1 tracks, above the nulling resistors
    # Each join steps right past the resistors' risers.
    x = max(n_rings[-2][2], p_rings[-1][2]) + 1000
    for channel, net in sorted(points):
        if channel != "upper" or ("middle", net) not in lane_of:
            continue
        low, high = lane_of[("middle", net)], lane_of[("upper", net)]
        while any(abs(x - other[0]) < 700 and other[1] < max(low, high) + 500 and min(low, high) - 500 < other[2]
                  for other in segments["met2"]):
            x += 100
        drawing.square("via1", x, low, 150)
        drawing.square("met2", x, high, 370)
        drawing.square("via2", x, high, 200)
        drawing.square("met3", x, high, 500)
        drawing.square("via3", x, high, 200)
        segments["met2"].append((x, min(low, high), max(low, high), net))
        points.setdefault(("middle", net), []).append(x)
        points[("upper", net)].append(x)
        x += JOIN_PITCH

    # ---------------------------------------------------------------- capacitors
    # The gp plate stands right of the joins, because the trim nets' tracks above gp
    # join below it, and the gn plate clears the gp plate's tab down to czp.
    gp_x = max(p_rings[-1][2] + NWELL_OVER_TAP, x) + PLATE_GAP + 140
    miller_x = max(x + 2000, n_rings[-1][2] + 1500, gp_x + 900 + PLATE_GAP + 280)
    capacitors(drawing, miller_x, n_bottom + 600, gp_x, n_rings[-1][2], n_bottom, lane_of, points)

    # ---------------------------------------------------------------- risers and tracks drawn, with their checks
    collisions = []
    for layer, width, spacing, end in (("met2", RISER, 140, 160), ("met3", UPPER_RISER, 300, 190)):
        risers = sorted(segments[layer])
        for index, (x, y1, y2, net) in enumerate(risers):
            if y2 - y1 + 2 * end < MINIMUM_LENGTH[layer]:
                y1, y2 = (y1 + y2) // 2 - MINIMUM_LENGTH[layer] // 2, (y1 + y2) // 2 + MINIMUM_LENGTH[layer] // 2
                risers[index] = (x, y1, y2, net)
            drawing.box(layer, x - width // 2, y1 - end, x + width // 2, y2 + end)
            for other in risers[index + 1:]:
                if other[0] - x >= width + spacing:
                    break
                apart = other[0] != x or other[3] != net
                if apart and other[1] - end < y2 + end + spacing and y1 - end < other[2] + end + spacing:
                    collisions.append(f"{layer}: {net} and {other[3]} at x = {x / 1000} and {other[0] / 1000} um")
    if collisions:
        raise SystemExit("cp.py: risers collide:\n  " + "\n  ".join(collisions))

    spans = {}
    for (channel, net), xs in points.items():
        y = lane_of[(channel, net)]
        layer, width = ("met4", UPPER_TRACK) if channel == "upper" else ("met1", TRACK)
        x1, x2 = min(xs) - 200, max(xs) + 200
        drawing.box(layer, x1, y - width // 2, x2, y + width // 2)
        for other, (ox1, ox2, oy) in spans.items():
            if other[0] == channel and oy == y and x1 < ox2 + 300 and ox1 < x2 + 300:
                raise SystemExit(f"cp.py: tracks of {net} and {other[1]} overlap in the {channel} channel")
        spans[(channel, net)] = (x1, x2, y)

    # ---------------------------------------------------------------- port labels
    for net in PORTS:
        x1, x2, y = spans[("middle", net)]
        drawing.label(net, x2 - 200, y)
    drawing.label("vss", n_rings[0][1] + half, (n_bottom + n_top) // 2)
    drawing.label("vdd", p_rings[0][1] + half, (p_bottom + p_top) // 2)


def plate(drawing, x, y, side):
    drawing.box("capm", x, y, x + side, y + side)
    drawing.box("met3", x - 140, y - 140, x + side + 140, y + side + 140)
    drawing.box("met4", x, y, x + side, y + side)
    for via_x in contacts(x + 400, x + side - 400, 200, 2000):
        for via_y in contacts(y + 400, y + side - 400, 200, 2000):
            drawing.square("via3", via_x, via_y, 200)


def down_to_track(drawing, x, y, top):
    """Via stack from a track's met1 to met3, and to met4 over a met3 island when top."""
    drawing.square("via1", x, y, 150)
    drawing.square("met2", x, y, 400)
    drawing.square("via2", x, y, 200)
    if top:
        drawing.square("met3", x, y, 600)
        drawing.square("via3", x, y, 200)


def capacitors(drawing, x, y, gp_x, ring_right, ring_bottom, lane_of, points):
    """The gn Miller capacitor over czn, then the 2 pF idle capacitor (met3 bottom plate on
    vss, met4 top plate on vidle), and the gp Miller capacitor over czp above the channel
    from gp_x. A Miller top plate takes its met4 track straight in. The gn bottom plate
    takes a met3 tab out to its met1 track, the gp bottom plate one down to it."""
    plate(drawing, x, y, MILLER_SIDE)
    for channel, net in (("upper", "gn"), ("middle", "czn")):
        assert y + 300 <= lane_of[(channel, net)] <= y + MILLER_SIDE - 300, f"the {net} track misses its plate"
    tab_y = lane_of[("middle", "czn")]
    drawing.box("met3", x - 1040, tab_y - 300, x - 140, tab_y + 300)
    down_to_track(drawing, x - 640, tab_y, False)
    points[("middle", "czn")].append(x - 640)
    points[("upper", "gn")].append(x + 300)

    # gp plate with its track 600 in from the bottom edge, czp just below it
    gp_y = lane_of[("upper", "gp")] - 600
    tab_y = lane_of[("middle", "czp")]
    plate(drawing, gp_x, gp_y, MILLER_SIDE)
    drawing.box("met3", gp_x + 300, tab_y - 300, gp_x + 900, gp_y)
    down_to_track(drawing, gp_x + 600, tab_y, False)
    points[("middle", "czp")].append(gp_x + 600)
    points[("upper", "gp")].append(gp_x + 300)

    # idle plate, its vidle island a plate gap clear of both columns
    vidle_x, vidle_y = x + MILLER_SIDE + 140 + PLATE_GAP + 300, lane_of[("middle", "vidle")]
    idle_x = vidle_x + 300 + PLATE_GAP + 140
    plate(drawing, idle_x, y, IDLE_SIDE)
    drawing.box("met4", vidle_x - 300, vidle_y - 300, idle_x, vidle_y + 300)
    down_to_track(drawing, vidle_x, vidle_y, True)
    points[("middle", "vidle")].append(vidle_x)

    # idle bottom plate down to the sink ring's bottom side, carried right in met1
    drawing.box("met1", ring_right - RING, ring_bottom, idle_x + 2000, ring_bottom + RING)
    drawing.box("met3", idle_x + 200, ring_bottom, idle_x + 1800, y)
    for tie_x in (idle_x + 600, idle_x + 1400):
        drawing.square("via1", tie_x, ring_bottom + RING // 2, 150)
        drawing.square("met2", tie_x, ring_bottom + RING // 2, 400)
        drawing.square("via2", tie_x, ring_bottom + RING // 2, 200)


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cp.gds")
    drawing = Drawing()
    draw(drawing)
    target.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(target))
    box = drawing.top.dbbox()
    print(f"cp.py: wrote {target}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
