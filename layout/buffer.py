# =============================================================================
# buffer.py : class-AB pass-gate buffer with its local loop
# =============================================================================
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

TRACK_PITCH = 1.0
SPINE_PITCH = 1.0
SEGMENT_PITCH = 1.5         # resistor segment to segment, um
CAP_GAP = 6.0
ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("buffer")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
tracks = []                 # net, y, x
jumps = {}                  # net, M4 heights at its spine


# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------
def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cut(name, x, y, size=0.19):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(device, x, y, **params):
    cell = layout.create_cell(device, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def shapes_of(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((shape.bbox().to_dtype(layout.dbu) for shape in region.each()), key=lambda b: b.left)


def drop(x, y_from, y_track, net):
    """M1 stub from a terminal to its net's M2 track, with the via."""
    overhang = 0.155 if y_track > y_from else -0.155
    rect("Metal1", x - 0.105, y_from, x + 0.105, y_track + overhang)
    cut("Via1", x, y_track)
    tracks.append((net, y_track, x))


# -----------------------------------------------------------------------------
# Transistor rows
# -----------------------------------------------------------------------------
# Each segment is one PCell: its diffusion strips take the M2 tracks below the
# row and its gates the tracks above, one track per net. A segment may carry
# its own finger width and length after the nets.
def mos_row(device, length, finger, segments, y, ties, gap=1.0):
    segments = [tuple(s) + (finger, length)[len(s) - 2:] for s in segments]
    strip_nets = list(dict.fromkeys([ties] + [n for s in segments for n in s[0]]))
    gate_nets = list(dict.fromkeys(n for s in segments for n in s[1]))
    tallest = max(s[2] for s in segments)
    below = {net: y - 0.8 - index * TRACK_PITCH for index, net in enumerate(strip_nets)}
    above = {net: y + tallest + 1.1 + index * TRACK_PITCH for index, net in enumerate(gate_nets)}

    x = 2.0
    for strips, gates, width, size in segments:
        cell = place(device, x, y, w=f"{width * len(gates):.3f}u", l=f"{size}u", ng=len(gates))
        metal = [b for b in shapes_of(cell, "Metal1") if b.height() > width / 2]
        poly = shapes_of(cell, "GatPoly")
        assert len(metal) == len(strips) and len(poly) == len(gates), strips
        for box, net in zip(metal, strips):
            drop(x + box.center().x, y + 0.1, below[net], net)
        for box, net in zip(poly, gates):
            center = x + box.center().x
            half = max(size, 0.30) / 2
            rect("GatPoly", center - half, y + width + 0.18, center + half, y + width + 0.49)
            cut("Cont", center, y + width + 0.34, 0.16)
            rect("Metal1", center - 0.105, y + width + 0.21, center + 0.105, y + width + 0.45)
            drop(center, y + width + 0.3, above[net], net)
        x += cell.dbbox().width() + gap

    tie = "ntap1" if device == "pmos" else "ptap1"
    for x_tie in (0.0, x + 1.0 - gap):
        place(tie, x_tie, y, w="1u", l="1u")
        drop(x_tie + 0.5, y + 0.5, below[ties], ties)
    if device == "pmos":
        rect("NWell", -0.3, y - 0.4, x + 2.3 - gap, y + tallest + 0.4)
    return x + 2.0


# -----------------------------------------------------------------------------
# Resistor block
# -----------------------------------------------------------------------------
# Each resistor is one PCell of an even number of straight segments in series,
# so both of its ends are bottom heads and take the M2 tracks below the block.
# LVS merges the segments back into the schematic's length.
def resistor_block(resistors, y, x=2.0, gap=2.0):
    nets = list(dict.fromkeys(n for _, _, _, ends in resistors for n in ends))
    below = {net: y - 1.2 - index * TRACK_PITCH for index, net in enumerate(nets)}
    for device, count, length, ends in resistors:
        place(device, x, y, w="0.5u", l=f"{length}u", b="0", NumberOfSegments=str(count),
              SegmentConnection="Serial", SegmentSpacing=f"{SEGMENT_PITCH}u")
        for segment, net in zip((0, count - 1), ends):
            drop(x + segment * SEGMENT_PITCH + 0.25, y - 0.28, below[net], net)
        x += (count - 1) * SEGMENT_PITCH + 0.5 + gap
    return x


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
# Output NMOS row: dummy | xrn, 25 fingers of xno | dummy, all 0.5 um fingers
# at minimum length, so the replica sees the output device's own edges. xrn
# shares its source strip with the first xno finger. The gp devices sit at
# the row's end next to the spines, because wire on gp slows the buffer.
nmos_row = [
    (["vss", "vss"], ["vss"]),
    (["vbno", "vss"] + ["out", "vss"] * 12 + ["out"], ["vbno"] + ["gn"] * 25),
    (["vss", "vss"], ["vss"]),
    (["en", "vss"], ["enb"], 0.3),
    (["nm", "nlf"], ["vdd"], 0.5, 0.5),
    (["gn", "vss", "gp"], ["enb", "enb"], 1.0),
    (["gp", "vss"], ["in"], 1.2, 3),
]

# PMOS row: the enable inverter and the n1 clamp at minimum length, then
# dummy | xtop, xrp on one diffusion | dummy at 2u/1u, and xpo at the end
pmos_row = [
    (["en", "vdd"], ["enb"], 0.5, 0.13),
    (["in", "vdd"], ["en"], 1.0, 0.13),
    (["vdd", "vdd"], ["vdd"]),
    (["vbno", "vdd", "gp"], ["vbp", "tg"]),
    (["vdd", "vdd"], ["vdd"]),
    (["vdd", "out"] * 5 + ["vdd"], ["gp"] * 10, 1.0, 0.13),
]

# rhigh bias resistors, then the feedback network in rppd with xrf's gp end
# last, next to the spines
resistors = [
    ("rhigh", 10, 36.8, ("vbp", "tg")),         # xrtg, 368 um
    ("rhigh", 2, 9, ("vbno", "gn")),            # xrb, 18 um
    ("rhigh", 4, 27.5, ("vdd", "gp")),          # xrx, 110 um
    ("rppd", 2, 21.89, ("nlf", "nm")),          # xrq, 43.78 um
    ("rppd", 2, 13.68, ("nm", "fbk")),          # xrf2, 27.36 um
    ("rppd", 8, 36, ("fbk", "gp")),             # xrf, 288 um
]

widths = [
    mos_row("nmos", 0.13, 0.5, nmos_row, 6.0, "vss"),
    mos_row("pmos", 1, 2.0, pmos_row, 22.0, "vdd"),
    resistor_block(resistors, 42.0),
]


# -----------------------------------------------------------------------------
# Spines
# -----------------------------------------------------------------------------
# The loop nodes take the spines nearest the rows, so that their M2 tracks
# run short. The capacitors are reached by M4 jumps across the other spines.
nets = ["gp", "nlf", "nm", "fbk", "gn", "tg", "in", "out", "vbno", "enb", "en", "vdd", "vss", "vbp", "vbn"]
spine_x = {net: max(widths) + 2.0 + index * SPINE_PITCH for index, net in enumerate(nets)}


# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------
# bottom plate on an M5 tab at its left, top plate through an M5 island above
def capacitor(side, y, plate, bottom):
    x = max(spine_x.values()) + CAP_GAP
    place("cmim", x, y, w=f"{side}u", l=f"{side}u")
    rect("Metal5", x - 3.0, y + 1.0, x - 0.5, y + 3.0)
    cut("Via4", x - 2.0, y + 2.0)
    rect("Metal4", spine_x[bottom] - 0.25, y + 1.75, x - 1.75, y + 2.25)
    jumps.setdefault(bottom, []).append(y + 2.0)

    island = (x + side / 2, y + side + 3.0)
    strap = min(4.0, side - 1.0) / 2
    rect("TopMetal1", island[0] - strap, y + side - 1.0, island[0] + strap, island[1] + 1.0)
    rect("Metal5", island[0] - 0.7, island[1] - 0.7, island[0] + 0.7, island[1] + 0.7)
    cut("TopVia1", island[0], island[1], 0.42)
    cut("Via4", island[0] - 0.45, island[1] - 0.45)
    rect("Metal4", spine_x[plate] - 0.25, island[1] - 0.7, island[0] - 0.2, island[1] - 0.2)
    jumps.setdefault(plate, []).append(island[1] - 0.45)
    return y + side + 6.0


y = -6.0
for side, plate, bottom in [(3.5, "fbk", "gp"), (26, "gp", "gn"), (36.5, "gp", "nlf"), (23, "in", "tg")]:
    y = capacitor(side, y, plate, bottom)


# -----------------------------------------------------------------------------
# Wiring
# -----------------------------------------------------------------------------
for net, x in spine_x.items():
    lefts = {}
    for name, y, x_left in tracks:
        if name == net:
            lefts[y] = min(lefts.get(y, x_left), x_left)
    for y, x_left in lefts.items():
        rect("Metal2", x_left - 0.2, y - 0.15, x + 0.25, y + 0.15)
        cut("Via2", x, y)
    for y in jumps.get(net, []):
        cut("Via3", x, y)
    ends = list(lefts) + jumps.get(net, []) or [0.0]
    rect("Metal3", x - 0.25, min(ends) - 0.3, x + 0.25, max(ends) + 0.3)


# -----------------------------------------------------------------------------
# Port labels
# -----------------------------------------------------------------------------
# vbn reaches no device and is labelled on its own stub of spine
for port in ["vdd", "vss", "vbn", "vbp", "enb", "in", "out", "fbk"]:
    x = spine_x[port]
    y = min([y for name, y, _ in tracks if name == port] or [0.0])
    rect("Metal3.pin", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    top.shapes(layer["Metal3.text"]).insert(db.DText(port, db.DTrans(x, y)))


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
(ROOT / "build" / "gds").mkdir(parents=True, exist_ok=True)
layout.write(str(ROOT / "build" / "gds" / "buffer.gds"))

view = lay.LayoutView()
view.load_layout(str(ROOT / "build" / "gds" / "buffer.gds"), "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(str(ROOT / "doc" / "layout_buffer.png"), 800, 800)
