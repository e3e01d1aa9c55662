"""Sampler quad layout for IHP SG13G2: the kit's npn13G2, rppd and ptap1 PCells, placed and wired by hand."""

import os
import sys
from pathlib import Path

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOP_VIA, TOP_METAL = (125, 0), (126, 0)
PIN, TEXT = 2, 25
CUT, CUT_SPACE, CUT_MARGIN = 0.19, 0.29, 0.06

# track widths: 0.8 um where a branch carries up to 1 mA (kit LEF: 2 mA/um on Metal2 to Metal5, 1 mA/um on
# Metal1, 0.4 mA a via), 0.4 um for base and clock nets
WIDE, NARROW, SPACE = 0.8, 0.4, 0.35
# tracks of a differential pair, or of nets that swing against each other, are kept further apart
PAIR_SPACE = 1.0
STUB = 1.0
RAIL = 3.0

layout = pya.Layout()
layout.dbu = 0.001


def dbu(value):
    """um to database units, on the kit's 5 nm drawing grid."""
    return 5 * int(round(value * 200))


def layer(pair):
    return layout.layer(*pair)


def box(cell, metal, x1, y1, x2, y2, pair=None):
    lo_x, hi_x, lo_y, hi_y = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    cell.shapes(layer(pair or METAL[metal])).insert(pya.Box(dbu(lo_x), dbu(lo_y), dbu(hi_x), dbu(hi_y)))


def cuts(cell, pair, x1, y1, x2, y2, margin=CUT_MARGIN):
    """A via array centred in the box, at the kit's array spacing."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    columns = int((x2 - x1 - 2 * margin + CUT_SPACE + 1e-6) // (CUT + CUT_SPACE))
    rows = int((y2 - y1 - 2 * margin + CUT_SPACE + 1e-6) // (CUT + CUT_SPACE))
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a via in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
    width = columns * CUT + (columns - 1) * CUT_SPACE
    height = rows * CUT + (rows - 1) * CUT_SPACE
    left, bottom = dbu((x1 + x2 - width) / 2), dbu((y1 + y2 - height) / 2)
    size, pitch = dbu(CUT), dbu(CUT + CUT_SPACE)
    shapes = cell.shapes(layer(pair))
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            shapes.insert(pya.Box(x, y, x + size, y + size))


def stack(cell, low, high, x1, y1, x2, y2):
    """Vias from metal `low` up to metal `high` over one box, with every metal between."""
    for metal in range(low, high + 1):
        box(cell, metal, x1, y1, x2, y2)
    for metal in range(low, high):
        cuts(cell, VIA[metal], x1, y1, x2, y2)


def label(cell, metal, name, x1, y1, x2, y2):
    """A port: pin shape and text on the metal's pin purpose."""
    pair = (METAL[metal][0], PIN)
    box(cell, 0, x1, y1, x2, y2, pair)
    text = pya.Text(name, pya.Trans(dbu((x1 + x2) / 2), dbu((y1 + y2) / 2)))
    text.size = 300
    cell.shapes(layer(pair)).insert(text)


# devices

def pin_boxes(device, pair):
    boxes = []
    iterator = device.begin_shapes_rec(layer(pair))
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            bounds = shape.bbox().transformed(iterator.trans())
            boxes.append((bounds.left / 1000, bounds.bottom / 1000, bounds.right / 1000, bounds.top / 1000))
        iterator.next()
    return boxes


VARIANTS = {}


def variant_cell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in VARIANTS:
        VARIANTS[key] = layout.create_cell(name, "SG13_dev", params)
    return VARIANTS[key]


def place(cell, name, params, x, y):
    """A PCell with its origin at (x, y): its bounding box and terminal boxes, in the parent's um."""
    device = variant_cell(name, params)
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(dbu(x), dbu(y))))
    bounds = device.bbox()
    placed = {"bbox": (x + bounds.left / 1000, y + bounds.bottom / 1000, x + bounds.right / 1000, y + bounds.top / 1000)}

    def shift(found):
        return [(a + x, b + y, c + x, d + y) for a, b, c, d in found]

    metal1 = sorted(shift(pin_boxes(device, (8, PIN))), key=lambda found: found[1])
    if name == "npn13G2":
        placed["B"], placed["C"] = metal1
        placed["E"] = shift(pin_boxes(device, METAL[2]))[0]
    elif name == "rppd":
        placed["low"], placed["high"] = metal1
    return placed


NPN_LEFT, NPN_BOTTOM, NPN_HEIGHT, NPN_STEP = 3.35, 3.33, 7.11, 1.85
RES_LEFT, RES_BOTTOM = 0.2, 0.61
DEVICE_GAP, RES_GAP, ROW_GAP = 0.6, 0.6, 0.4


def npn_width(emitters):
    return 2 * NPN_LEFT + NPN_STEP * (emitters - 1)


def npn(cell, emitters, left, bottom):
    """npn13G2 by the lower left corner of its bounding box."""
    return place(cell, "npn13G2", {"Nx": emitters}, left + NPN_LEFT, bottom + NPN_BOTTOM)


def res_width(width):
    return width + 2 * RES_LEFT


def res_height(length):
    return length + 2 * RES_BOTTOM


def rppd(cell, width, length, left, bottom):
    return place(cell, "rppd", {"w": f"{width}u", "l": f"{length}u"}, left + RES_LEFT, bottom + RES_BOTTOM)


def centre(found):
    return (found[0] + found[2]) / 2


def top(found):
    return found["bbox"][3]


# wiring

def tracks(cell, bottom, nets, x1, x2, space=SPACE):
    """Horizontal Metal2 tracks of one channel, bottom to top: {net: (y1, y2)} and the channel's top. A net may
    give its own extent in x."""
    found, y = {}, bottom
    for net, width, *extent in nets:
        found[net] = (y, y + width)
        left, right = extent[0] if extent else (x1, x2)
        box(cell, 2, left, y, right, y + width)
        y += width + space
    return found, y - space


def up(cell, terminal, track, width=STUB):
    """Metal1 from a terminal up to a track above it, Via1 onto the track."""
    x, width = centre(terminal), min(width, terminal[2] - terminal[0])
    box(cell, 1, x - width / 2, terminal[1], x + width / 2, track[1])
    cuts(cell, VIA[1], x - width / 2, track[0], x + width / 2, track[1])


def down(cell, terminal, track, width=STUB):
    x, width = centre(terminal), min(width, terminal[2] - terminal[0])
    box(cell, 1, x - width / 2, track[0], x + width / 2, terminal[3])
    cuts(cell, VIA[1], x - width / 2, track[0], x + width / 2, track[1])


def emitter(cell, device, track, width=1.0):
    """Metal3 from an emitter's Metal2 plate down to a track of the channel below, Via2 at both ends."""
    plate = device["E"]
    x = centre(plate)
    box(cell, 3, x - width / 2, track[0], x + width / 2, plate[3] - 0.05)
    cuts(cell, VIA[2], x - width / 2, plate[1] + 0.05, x + width / 2, plate[3] - 0.05)
    cuts(cell, VIA[2], x - width / 2, track[0], x + width / 2, track[1])


def link(cell, x, low, high, width=1.0):
    """Metal3 between two tracks at x, Via2 at both ends."""
    box(cell, 3, x - width / 2, low[0], x + width / 2, high[1])
    cuts(cell, VIA[2], x - width / 2, low[0], x + width / 2, low[1])
    cuts(cell, VIA[2], x - width / 2, high[0], x + width / 2, high[1])


def rail(cell, x1, x2, y1, y2, taps=False):
    """Metal1 and Metal2 rail joined by Via1 every 4 um, with substrate ties under an AVSS rail."""
    box(cell, 1, x1, y1, x2, y2)
    box(cell, 2, x1, y1, x2, y2)
    x = x1 + 0.5
    while x + 3.5 < x2:
        cuts(cell, VIA[1], x, y1 + 0.3, x + 1.5, y2 - 0.3)
        if taps:
            place(cell, "ptap1", {}, x + 2.0, (y1 + y2) / 2 - 0.39)
        x += 4.0


def to_rail(cell, terminal, y, width=STUB):
    """Metal1 from a terminal to a rail edge at y."""
    x, width = centre(terminal), min(width, terminal[2] - terminal[0])
    box(cell, 1, x - width / 2, min(y, terminal[1]), x + width / 2, max(y, terminal[3]))


def tail(cell, transistor, resistors):
    """A tail's emitter plate joined on Metal2 to the tops of its emitter resistors."""
    plate = transistor["E"]
    y = (plate[1] + plate[3]) / 2
    ends = [plate[0], plate[2]] + [value for resistor in resistors for value in (resistor["high"][0], resistor["high"][2])]
    box(cell, 2, min(ends), y - 0.45, max(ends), y + 0.45)
    for resistor in resistors:
        terminal = resistor["high"]
        # the terminal is 0.3 um tall: the kit's 0.05 um end enclosure on both long sides
        cuts(cell, VIA[1], terminal[0], terminal[1], terminal[2], terminal[3], margin=0.05)


def tail_row(cell, emitters, centre_x, bottom, units, sides=(1, 1)):
    """A tail transistor with `units` 1 um x 1 um emitter resistors beside it, split over both sides."""
    width = npn_width(emitters)
    transistor = npn(cell, emitters, centre_x - width / 2, bottom)
    # resistor tops sit on the emitter plate's centre line, so one Metal2 strip joins them
    plate_y = (transistor["E"][1] + transistor["E"][3]) / 2
    res_bottom = plate_y - (1.0 + 0.28) - RES_BOTTOM
    resistors = []
    left_count = units * sides[0] // (sides[0] + sides[1])
    for index in range(units):
        if index < left_count:
            left = centre_x - width / 2 - 1.0 - (index + 1) * res_width(1) - index * RES_GAP
        else:
            step = index - left_count
            left = centre_x + width / 2 + 1.0 + step * (res_width(1) + RES_GAP)
        resistors.append(rppd(cell, 1, 1, left, res_bottom))
    tail(cell, transistor, resistors)
    return transistor, resistors


def footing(cell, width):
    """A cell's AVSS rail with its substrate ties, and the vbias track above it: their ports."""
    ports = {"avss": (0, RAIL)}
    rail(cell, 0, width, 0, RAIL, taps=True)
    ports.update(tracks(cell, RAIL + SPACE, [("vbias", NARROW)], 0, width)[0])
    return ports


def crown(cell, width, bottom, terminals, ports):
    """A cell's AVDD rail from bottom, with Metal1 from each terminal up into it. Returns the cell's height."""
    for terminal in terminals:
        to_rail(cell, terminal, bottom + 0.5)
    rail(cell, 0, width, bottom, bottom + RAIL)
    ports["avdd"] = (bottom, bottom + RAIL)
    return bottom + RAIL


# cells

LATCH_WIDTH = 42.6
MARGIN = 3.3


def latch_cell(role):
    """One CML latch (units=4, rl=1.9u) with AVSS at the bottom and AVDD at the top. A master takes its data at
    the left margin, a slave at the right one, where the master's outputs come down."""
    cell = layout.create_cell(f"quad_{role}")
    width = LATCH_WIDTH
    ports = footing(cell, width)

    # x centres: Q5 Q6 in the clock row, Q3 Q1 Q2 Q4 in the pair row
    pair_width = 2 * npn_width(4) + DEVICE_GAP
    x5 = (width - pair_width) / 2
    x6 = (width + DEVICE_GAP) / 2
    c5, c6 = x5 + npn_width(4) / 2, x6 + npn_width(4) / 2
    step = npn_width(2) + DEVICE_GAP
    left = {name: MARGIN + index * step for index, name in enumerate(("q3", "q1", "q2", "q4"))}
    c = {name: x + npn_width(2) / 2 for name, x in left.items()}

    def around(*centres):
        return (min(centres) - STUB / 2, max(centres) + STUB / 2)

    # tail
    bottom = ports["vbias"][1] + ROW_GAP
    q7, r3 = tail_row(cell, 4, width / 2, bottom, 4)
    down(cell, q7["B"], ports["vbias"])
    for resistor in r3:
        to_rail(cell, resistor["low"], RAIL)

    # clock pair; the clock tracks start at the cell's left edge, where the trunks are
    nets = [("tail", WIDE, around(c5, c6)), ("ckp", NARROW, (0, c5 + STUB / 2)), ("ckn", NARROW, (0, c6 + STUB / 2))]
    channel, last = tracks(cell, top(q7) + ROW_GAP, nets, 0, width, space=PAIR_SPACE)
    ports.update(channel)
    up(cell, q7["C"], channel["tail"])
    bottom = last + ROW_GAP
    q5 = npn(cell, 4, x5, bottom)
    q6 = npn(cell, 4, x6, bottom)
    down(cell, q5["B"], channel["ckp"])
    down(cell, q6["B"], channel["ckn"])
    emitter(cell, q5, channel["tail"])
    emitter(cell, q6, channel["tail"])

    # track and hold pairs
    if role == "master":
        data = {"dp": (0.3, c["q1"] + STUB / 2), "dn": (0.3, c["q2"] + STUB / 2)}
    else:
        data = {"dp": (c["q1"] - STUB / 2, 40.8), "dn": (c["q2"] - STUB / 2, 42.3)}
    nets = [("track", WIDE, around(c5, c["q1"], c["q2"])), ("hold", WIDE, around(c6, c["q3"], c["q4"])),
            ("dp", NARROW, data["dp"]), ("dn", NARROW, data["dn"]),
            ("qp", WIDE, (1.8, c["q3"] + STUB / 2)), ("qn", WIDE, (0.3, c["q4"] + STUB / 2))]
    channel, last = tracks(cell, top(q5) + ROW_GAP, nets, 0, width, space=PAIR_SPACE)
    ports.update({net: channel[net] for net in ("dp", "dn")})
    up(cell, q5["C"], channel["track"])
    up(cell, q6["C"], channel["hold"])
    bottom = last + ROW_GAP
    q3, q1, q2, q4 = (npn(cell, 2, left[name], bottom) for name in ("q3", "q1", "q2", "q4"))
    for device, base in ((q1, "dp"), (q2, "dn"), (q3, "qp"), (q4, "qn")):
        down(cell, device["B"], channel[base])
    for device, net in ((q1, "track"), (q2, "track"), (q3, "hold"), (q4, "hold")):
        emitter(cell, device, channel[net])
    inner = channel

    # loads, R2 (qn) between Q3 and Q1, R1 (qp) between Q2 and Q4
    nets = [("qp", WIDE, (0.3, width - 0.3)), ("qn", WIDE, (0.3, width - 0.3))]
    channel, last = tracks(cell, top(q1) + ROW_GAP, nets, 0, width, space=PAIR_SPACE)
    ports["qp"], ports["qn"] = channel["qp"], channel["qn"]
    for device, net in ((q3, "qn"), (q1, "qn"), (q2, "qp"), (q4, "qp")):
        up(cell, device["C"], channel[net])
    bottom = last + ROW_GAP
    loads = {}
    for net, (a, b) in (("qn", (q3, q1)), ("qp", (q2, q4))):
        x = (centre(a["C"]) + centre(b["C"])) / 2
        loads[net] = rppd(cell, 2, 1.9, x - res_width(2) / 2, bottom)
        down(cell, loads[net]["low"], channel[net])
    height = crown(cell, width, top(loads["qp"]) + ROW_GAP, [resistor["high"] for resistor in loads.values()], ports)

    # qp and qn between the two channels, in the left margin
    link(cell, 0.8, inner["qn"], channel["qn"])
    link(cell, 2.3, inner["qp"], channel["qp"])
    return cell, width, height, ports


def follower_cell(units):
    """Differential emitter follower: Q1 and Q2 at 2 x units emitters, units drop resistors and tail units a side.
    The p side is on the left."""
    cell = layout.create_cell(f"quad_follower{units}")
    pair = npn_width(2 * units)
    sink = npn_width(units)
    half = max(pair, sink + 1.0 + units * (res_width(1) + RES_GAP)) + 1.0
    width = 2 * half + DEVICE_GAP
    ports = footing(cell, width)

    # current sinks, emitter resistors on the outer side
    bottom = ports["vbias"][1] + ROW_GAP
    q3, r3 = tail_row(cell, units, half - 1.0 - sink / 2, bottom, units, sides=(1, 0))
    q4, r4 = tail_row(cell, units, width - half + 1.0 + sink / 2, bottom, units, sides=(0, 1))
    for transistor, resistors in ((q3, r3), (q4, r4)):
        down(cell, transistor["B"], ports["vbias"])
        for resistor in resistors:
            to_rail(cell, resistor["low"], RAIL)

    # drop resistors
    sinks, last = tracks(cell, top(q3) + ROW_GAP, [("sinkp", WIDE), ("sinkn", WIDE)], 0, width)
    up(cell, q3["C"], sinks["sinkp"])
    up(cell, q4["C"], sinks["sinkn"])
    bottom = last + ROW_GAP
    drops = {"p": [], "n": []}
    span = units * res_width(1) + (units - 1) * RES_GAP
    # over the emitter resistors, clear of the sinks' collector stubs
    for side, start in (("p", q3["bbox"][0] - 0.5 - span), ("n", q4["bbox"][2] + 0.5)):
        for index in range(units):
            drops[side].append(rppd(cell, 1, 4.5, start + index * (res_width(1) + RES_GAP), bottom))
    for resistor in drops["p"]:
        down(cell, resistor["low"], sinks["sinkp"])
    for resistor in drops["n"]:
        down(cell, resistor["low"], sinks["sinkn"])

    # followers
    # outn runs beside inn, its own input, which it follows
    nets = [("outp", WIDE), ("outn", WIDE), ("inn", NARROW), ("inp", NARROW)]
    channel, last = tracks(cell, top(drops["p"][0]) + ROW_GAP, nets, 0, width, space=PAIR_SPACE)
    ports.update(channel)
    for resistor in drops["p"]:
        up(cell, resistor["high"], channel["outp"])
    for resistor in drops["n"]:
        up(cell, resistor["high"], channel["outn"])
    bottom = last + ROW_GAP
    q1 = npn(cell, 2 * units, half - pair, bottom)
    q2 = npn(cell, 2 * units, width - half, bottom)
    down(cell, q1["B"], channel["inp"])
    down(cell, q2["B"], channel["inn"])
    emitter(cell, q1, channel["outp"])
    emitter(cell, q2, channel["outn"])
    height = crown(cell, width, top(q1) + ROW_GAP, [transistor["C"] for transistor in (q1, q2)], ports)
    return cell, width, height, ports


def buffer_cell():
    """Local clock buffer: one CML pair at 1 mA with rppd loads, a 250 ohm drop resistor and four tail units."""
    cell = layout.create_cell("quad_buffer")
    width = 2 * npn_width(2) + DEVICE_GAP + 2 * 4.0
    ports = footing(cell, width)

    # tail
    bottom = ports["vbias"][1] + ROW_GAP
    q3, r3 = tail_row(cell, 4, width / 2, bottom, 4)
    down(cell, q3["B"], ports["vbias"])
    for resistor in r3:
        to_rail(cell, resistor["low"], RAIL)

    # drop resistor
    channel, last = tracks(cell, top(q3) + ROW_GAP, [("tc", WIDE)], 0, width)
    up(cell, q3["C"], channel["tc"])
    drop = rppd(cell, 2, 1.65, width / 2 - res_width(2) / 2, last + ROW_GAP)
    down(cell, drop["low"], channel["tc"])

    # pair
    channel, last = tracks(cell, top(drop) + ROW_GAP, [("t", WIDE), ("inp", NARROW), ("inn", NARROW)], 0, width, space=PAIR_SPACE)
    ports.update({net: channel[net] for net in ("inp", "inn")})
    up(cell, drop["high"], channel["t"])
    bottom = last + ROW_GAP
    q1 = npn(cell, 2, width / 2 - DEVICE_GAP / 2 - npn_width(2), bottom)
    q2 = npn(cell, 2, width / 2 + DEVICE_GAP / 2, bottom)
    down(cell, q1["B"], channel["inp"])
    down(cell, q2["B"], channel["inn"])
    emitter(cell, q1, channel["t"])
    emitter(cell, q2, channel["t"])

    # loads: R1 on Q1's collector (outn), R2 on Q2's (outp)
    channel, last = tracks(cell, top(q1) + ROW_GAP, [("outn", WIDE), ("outp", WIDE)], 0, width, space=PAIR_SPACE)
    ports.update(channel)
    up(cell, q1["C"], channel["outn"])
    up(cell, q2["C"], channel["outp"])
    bottom = last + ROW_GAP
    r1 = rppd(cell, 2, 2, centre(q1["C"]) - res_width(2) / 2, bottom)
    r2 = rppd(cell, 2, 2, centre(q2["C"]) - res_width(2) / 2, bottom)
    down(cell, r1["low"], channel["outn"])
    down(cell, r2["low"], channel["outp"])
    height = crown(cell, width, top(r1) + ROW_GAP, [resistor["high"] for resistor in (r1, r2)], ports)
    return cell, width, height, ports


# the quad

CENTRE_GAP, TRUNK_GAP, CELL_GAP = 4.0, 7.0, 3.0
TRUNK = 1.0
STRAP = 5.0
# (x factor, y factor) to KLayout rotation and mirror (mirror is y -> -y, applied first)
ORIENT = {(1, 1): (0, False), (-1, 1): (2, True), (1, -1): (0, True), (-1, -1): (2, False)}


class Half:
    """Drawing in the Q half's coordinates (x > 0). The I half is its mirror image about x = 0, with its own names
    for the nets that differ, so the two halves match in every length, layer and load."""

    def __init__(self, cell, sign, names):
        self.cell, self.sign, self.names = cell, sign, names

    def box(self, metal, x1, y1, x2, y2, pair=None):
        box(self.cell, metal, self.sign * x1, y1, self.sign * x2, y2, pair)

    def stack(self, low, high, x1, y1, x2, y2):
        stack(self.cell, low, high, min(self.sign * x1, self.sign * x2), y1, max(self.sign * x1, self.sign * x2), y2)

    def cuts(self, metal, x1, y1, x2, y2):
        cuts(self.cell, VIA[metal], min(self.sign * x1, self.sign * x2), y1, max(self.sign * x1, self.sign * x2), y2)

    def label(self, metal, net, x1, y1, x2, y2):
        name = self.names.get(net, net)
        if name:
            label(self.cell, metal, name, min(self.sign * x1, self.sign * x2), y1, max(self.sign * x1, self.sign * x2), y2)

    def text(self, metal, net, x, y):
        text = pya.Text(self.names.get(net, net), pya.Trans(dbu(self.sign * x), dbu(y)))
        text.size = 300
        self.cell.shapes(layer((METAL[metal][0], TEXT))).insert(text)

    def place(self, child, x, mirror_x, y, mirror_y):
        """Places a child so that its local (lx, ly) lands at (x + mirror_x lx, y + mirror_y ly) in this half."""
        rotation, mirror = ORIENT[(self.sign * mirror_x, mirror_y)]
        self.cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation, mirror, dbu(self.sign * x), dbu(y))))
        return Placed(x, mirror_x, y, mirror_y)


class Placed:
    def __init__(self, x, mirror_x, y, mirror_y):
        self.ox, self.mx, self.oy, self.my = x, mirror_x, y, mirror_y

    def x(self, local):
        return self.ox + self.mx * local

    def span_x(self, a, b):
        return sorted((self.x(a), self.x(b)))

    def y(self, band):
        a, b = self.oy + self.my * band[0], self.oy + self.my * band[1]
        return (min(a, b), max(a, b))


MIM_SIDE, MIM_ENCLOSURE, TOP_PAD = 5.8, 0.6, 1.64


def dummy_load(half, wires, avss_band):
    """The Q dummy's load: two kit MIM capacitors that stand for the retimer's clock pairs on the I tap. Their top
    plates reach the dummy's wires through TopMetal1 and TopVia1, their bottom plates share one Metal5 sheet on
    AVSS."""
    plate_left = wires["outn"] + 1.0 + 2.0
    plate = MIM_SIDE + 2 * MIM_ENCLOSURE
    bottom = 5.0
    for index, port in enumerate(("outp", "outn")):
        y = bottom + index * (plate + 2.0)
        origin = (plate_left + MIM_ENCLOSURE, y + MIM_ENCLOSURE)
        cap = variant_cell("cmim", {"w": f"{MIM_SIDE}u", "l": f"{MIM_SIDE}u"})
        half.cell.insert(pya.CellInstArray(cap.cell_index(),
                                           pya.Trans(2 if half.sign < 0 else 0, half.sign < 0,
                                                     dbu(half.sign * origin[0]), dbu(origin[1]))))
        middle = origin[1] + MIM_SIDE / 2
        x = wires[port] + 0.5
        pad = (x - TOP_PAD / 2, middle - TOP_PAD / 2, x + TOP_PAD / 2, middle + TOP_PAD / 2)
        half.box(0, pad[0], pad[1], origin[0] + 0.55 + 0.5, pad[3], TOP_METAL)
        half.box(5, *pad)
        half.box(0, x - 0.21, middle - 0.21, x + 0.21, middle + 0.21, TOP_VIA)
        half.cuts(4, wires[port], pad[1], wires[port] + 1.0, pad[3])
    half.box(5, plate_left, bottom, plate_left + plate, avss_band[1])
    half.stack(2, 5, plate_left, avss_band[0], plate_left + plate, avss_band[1])


def quad():
    master_cell, latch_width, latch_height, latch_ports = latch_cell("master")
    slave_cell, _, _, slave_ports = latch_cell("slave")
    wide, wide_width, wide_height, wide_ports = follower_cell(3)
    narrow, narrow_width, _, narrow_ports = follower_cell(2)
    buffer, buffer_width, buffer_height, buffer_ports = buffer_cell()
    top_cell = layout.create_cell("sampler_quad")

    # columns: inner (E0, D0) and outer (E1, D1), with the clock trunks in the gap between them
    inner_right = CENTRE_GAP / 2 + latch_width
    trunk_x = inner_right + TRUNK_GAP / 2
    outer_left = inner_right + TRUNK_GAP
    outer_right = outer_left + latch_width
    trunk_p = (trunk_x - 2.0, trunk_x - 1.0)
    trunk_n = (trunk_x + 1.0, trunk_x + 2.0)

    # rows, bottom to top: buffer (upside down), followers, slaves (upside down), masters
    follower_y = buffer_height
    slave_y = follower_y + wide_height
    master_y = slave_y + latch_height
    top_y = master_y + latch_height

    vbias_x = outer_right + 1.8
    avss_x = vbias_x + TRUNK + 0.6
    avdd_x = avss_x + STRAP + 0.6
    edge = avdd_x + STRAP

    q_names = {"trunk_p": "sq_p", "trunk_n": "sq_n", "in_p": "ckq_p", "in_n": "ckq_n", "tap_p": "", "tap_n": "",
               "inner_p": "e0p", "inner_n": "e0n", "outer_p": "e1p", "outer_n": "e1n", "avdd": "", "avss": "",
               "vbias": ""}
    i_names = {"trunk_p": "si_p", "trunk_n": "si_n", "in_p": "cki_p", "in_n": "cki_n", "tap_p": "ckrt_p",
               "tap_n": "ckrt_n", "inner_p": "d0p", "inner_n": "d0n", "outer_p": "d1p", "outer_n": "d1n"}
    for sign, names in ((1, q_names), (-1, i_names)):
        half = Half(top_cell, sign, names)

        # latches: the inner column is mirrored, so both columns face the trunk gap with their left margins
        columns = {}
        for column, x, mirror in (("inner", inner_right, -1), ("outer", outer_left, 1)):
            columns[column] = {"master": half.place(master_cell, x, mirror, master_y, 1),
                               "slave": half.place(slave_cell, x, mirror, master_y, -1)}

        # followers, the trunk's spanning the trunk gap, and the buffer below the link between them
        trunk_follower = half.place(wide, trunk_x + TRUNK_GAP / 2 + 0.3 - wide_width, 1, follower_y, 1)
        tap_left = trunk_follower.x(wide_width) + CELL_GAP
        tap_follower = half.place(narrow, tap_left, 1, follower_y, 1)
        link_left = trunk_follower.x(wide_width) + 0.3
        buffer_placed = half.place(buffer, link_left + 1.2 - buffer_width / 2, 1, buffer_height, -1)

        # rails and vbias: full-width bands on each row, onto Metal3 straps at the outer edge
        rows = [(latch_ports, columns["outer"]["master"]), (latch_ports, columns["outer"]["slave"]),
                (wide_ports, trunk_follower), (buffer_ports, buffer_placed)]
        for ports, placed in rows:
            for net, strap in (("avss", avss_x), ("avdd", avdd_x)):
                y1, y2 = placed.y(ports[net])
                half.box(1, 0, y1, edge, y2)
                half.box(2, 0, y1, edge, y2)
                half.stack(2, 3, strap, y1, strap + STRAP, y2)
            y1, y2 = placed.y(ports["vbias"])
            half.box(2, 0, y1, vbias_x + TRUNK, y2)
            half.stack(2, 3, vbias_x, y1, vbias_x + TRUNK, y2)
        for x1, width, net in ((vbias_x, TRUNK, "vbias"), (avss_x, STRAP, "avss"), (avdd_x, STRAP, "avdd")):
            half.box(3, x1, 0, x1 + width, top_y)
            half.label(3, net, x1, top_y - 2.0, x1 + width, top_y)

        # clock trunks, from the trunk follower's outputs up to the masters' clock tracks
        trunk_top = max(columns["inner"]["master"].y(latch_ports[net])[1] for net in ("ckp", "ckn"))
        for trunk, port, net in ((trunk_p, "outp", "trunk_p"), (trunk_n, "outn", "trunk_n")):
            y1, y2 = trunk_follower.y(wide_ports[port])
            half.stack(2, 4, trunk[0], y1, trunk[1], y2)
            half.box(4, trunk[0], y1, trunk[1], trunk_top)
            half.text(4, net, (trunk[0] + trunk[1]) / 2, master_y - 1.5)

        # clock branches. The near trunk is reached on the track's own Metal2; the far trunk on Metal3 for one
        # column and Metal5 for the other, swapped between masters and slaves, so each trunk sees the same load.
        wanted = {("inner", "master"): ("trunk_n", "trunk_p"), ("outer", "master"): ("trunk_p", "trunk_n"),
                  ("inner", "slave"): ("trunk_p", "trunk_n"), ("outer", "slave"): ("trunk_n", "trunk_p")}
        far_metal = {("inner", "master"): 5, ("outer", "master"): 3, ("inner", "slave"): 3, ("outer", "slave"): 5}
        near_trunk = {"inner": "trunk_p", "outer": "trunk_n"}
        trunks = {"trunk_p": trunk_p, "trunk_n": trunk_n}
        for (column, row), nets in wanted.items():
            placed = columns[column][row]
            edge_x = placed.x(0)
            for port, net in zip(("ckp", "ckn"), nets):
                y1, y2 = placed.y(latch_ports[port])
                trunk = trunks[net]
                if net == near_trunk[column]:
                    far_side = trunk[1] if column == "inner" else trunk[0]
                    half.box(2, edge_x, y1, far_side, y2)
                    half.stack(2, 4, trunk[0], y1, trunk[1], y2)
                else:
                    metal = far_metal[(column, row)]
                    margin = placed.span_x(0.3, 1.3)
                    half.stack(2, metal, margin[0], y1, margin[1], y2)
                    low, high = min(margin[0], trunk[0]), max(margin[1], trunk[1])
                    half.box(metal, low, y1, high, y2)
                    if metal == 5:
                        half.stack(4, 5, trunk[0], y1, trunk[1], y2)
                    else:
                        half.stack(3, 4, trunk[0], y1, trunk[1], y2)

        # master to slave, in each column's right margin
        for column in ("inner", "outer"):
            master, slave = columns[column]["master"], columns[column]["slave"]
            for source, target, local in (("qp", "dp", (39.8, 40.8)), ("qn", "dn", (41.3, 42.3))):
                x1, x2 = master.span_x(*local)
                top_band = master.y(latch_ports[source])
                bottom_band = slave.y(slave_ports[target])
                half.box(3, x1, bottom_band[0], x2, top_band[1])
                half.cuts(2, x1, top_band[0], x2, top_band[1])
                half.cuts(2, x1, bottom_band[0], x2, bottom_band[1])

        # slave outputs to the outer edge: the inner column's on Metal5 over the gap, the outer's on Metal4
        for column, metal in (("inner", 5), ("outer", 4)):
            slave = columns[column]["slave"]
            for port, local in (("qp", (39.8, 40.8)), ("qn", (41.3, 42.3))):
                x1, x2 = slave.span_x(*local)
                y1, y2 = slave.y(latch_ports[port])
                half.stack(2, metal, x1, y1, x2, y2)
                half.box(metal, x1, y1, edge, y2)
                half.label(metal, f"{column}_{port[1]}", edge - 1.0, y1, edge, y2)

        # data: one tap at x = 0, an H tree on Metal5 to the four masters' left margins
        drop = {column: columns[column]["master"].span_x(0.3, 1.3) for column in columns}
        level2 = {net: columns["inner"]["master"].y(latch_ports[port]) for net, port in (("inp", "dp"), ("inn", "dn"))}
        level1_y = master_y + 31.0
        level1 = {"inn": (level1_y, level1_y + NARROW), "inp": (level1_y + NARROW + 2.0, level1_y + 2 * NARROW + 2.0)}
        risers = {"inp": (trunk_x - 1.2, trunk_x - 0.8), "inn": (trunk_x + 0.8, trunk_x + 1.2)}
        for net in ("inp", "inn"):
            y1, y2 = level2[net]
            for column in columns:
                half.stack(2, 5, drop[column][0], y1, drop[column][1], y2)
            half.box(5, min(drop["inner"][0], drop["outer"][0]), y1, max(drop["inner"][1], drop["outer"][1]), y2)
            rx1, rx2 = risers[net]
            half.box(4, rx1, y1, rx2, level1[net][1])
            half.stack(4, 5, rx1 - 0.05, y1, rx2 + 0.05, y2)
            half.stack(4, 5, rx1 - 0.05, level1[net][0], rx2 + 0.05, level1[net][1])
            half.box(5, 0, level1[net][0], rx2 + 0.05, level1[net][1])

        # buffer outputs up to both followers' inputs, through the gap between the followers
        for port, x1 in (("outp", link_left), ("outn", link_left + 1.9)):
            net_in = "inp" if port == "outp" else "inn"
            low = buffer_placed.y(buffer_ports[port])
            high = trunk_follower.y(wide_ports[net_in])
            half.box(3, x1, low[0], x1 + 0.5, high[1])
            half.cuts(2, x1, low[0], x1 + 0.5, low[1])
            half.cuts(2, x1, high[0], x1 + 0.5, high[1])
            half.box(2, trunk_follower.x(wide_width) - 0.5, high[0], tap_left + 0.5, high[1])
            half.box(2, min(buffer_placed.x(0), x1), low[0], max(buffer_placed.x(buffer_width), x1 + 0.5), low[1])

        # buffer inputs to the bottom edge
        for port, net, x1 in (("inp", "in_p", buffer_placed.x(2.0)), ("inn", "in_n", buffer_placed.x(3.5))):
            y1, y2 = buffer_placed.y(buffer_ports[port])
            half.stack(2, 4, x1, y1, x1 + 1.0, y2)
            half.box(4, x1, 0, x1 + 1.0, y2)
            half.label(4, net, x1, 0, x1 + 1.0, 1.0)

        # retimer tap on the I side, its twin on the Q side: the same wires, to the bottom edge
        tap_wires = {}
        for port, net, local in (("outp", "tap_p", narrow_width - 9.0), ("outn", "tap_n", narrow_width - 7.5)):
            x1 = tap_follower.x(local)
            y1, y2 = tap_follower.y(narrow_ports[port])
            half.stack(2, 4, x1, y1, x1 + 1.0, y2)
            half.box(4, x1, 0, x1 + 1.0, y2)
            half.label(4, net, x1, 0, x1 + 1.0, 1.0)
            tap_wires[port] = x1
        if sign > 0:
            dummy_load(half, tap_wires, buffer_placed.y(buffer_ports["avss"]))

    # data pins at the top centre: inp on Metal4, inn on Metal3 beneath it
    inn_band, inp_band = level1["inn"], level1["inp"]
    box(top_cell, 4, -0.2, inp_band[0], 0.2, top_y)
    stack(top_cell, 4, 5, -0.3, inp_band[0], 0.3, inp_band[1])
    label(top_cell, 4, "inp", -0.2, top_y - 1.0, 0.2, top_y)
    box(top_cell, 3, -0.5, inn_band[0], 0.5, top_y)
    stack(top_cell, 3, 5, -0.5, inn_band[0], 0.5, inn_band[1])
    label(top_cell, 3, "inn", -0.5, top_y - 1.0, 0.5, top_y)
    return top_cell, 2 * edge, top_y


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/sampler_quad.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    cell, width, height = quad()
    print(f"sampler_quad {width:.1f} x {height:.1f} um")
    layout.write(str(target))
