# =============================================================================
# pair.py : input pair, cascoded mirror and n1 capacitor
# =============================================================================
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CAP_SIDE = 19.2             # xc1 side in um

TRACK_PITCH = 0.6
SPINE_PITCH = 1.0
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
top = layout.create_cell("pair")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
tracks = []                 # net, y, x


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
        place(tie, x_tie, y, w="1u", l=f"{finger}u")
        drop(x_tie + 0.5, y + 0.5, below[ties], ties)
    if device == "pmos":
        rect("NWell", -0.3, y - 0.4, x + 2.3 - gap, y + tallest + 0.4)
    return x + 2.0


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
# Input pair: one diffusion of 5 um fingers, dummy | A A B B B B A A | dummy,
# A being xinp and B xinm, so both devices share one centroid
pair_row = [(
    ["ntail", "ntail", "nd", "ntail", "n1", "ntail", "n1", "ntail", "nd", "ntail", "ntail"],
    ["ntail", "inp", "inp", "inm", "inm", "inm", "inm", "inp", "inp", "ntail"],
)]

# mirror bottoms, same pattern with A = xdio and B = xout
bottom_row = [(
    ["vss", "vss", "nb1", "vss", "nb2", "vss", "nb2", "vss", "nb1", "vss", "vss"],
    ["vss", "nd", "nd", "nd", "nd", "nd", "nd", "nd", "nd", "vss"],
)]

# The cascodes A = xcd and B = xco share no node, so each group is its own
# diffusion. xcsn follows at its own size.
cascode_row = [
    (["vss", "vss"], ["vss"]),
    (["nb1", "nd", "nb1"], ["vcas", "vcas"]),
    (["nb2", "n1", "nb2", "n1", "nb2"], ["vcas"] * 4),
    (["nb1", "nd", "nb1"], ["vcas", "vcas"]),
    (["vss", "vss"], ["vss"]),
    (["vss", "vcas"], ["vcas"], 0.5, 4),
]

# tail between dummies, then xcsp
tail_row = [
    (["vdd", "vdd", "ntail", "vdd", "ntail", "vdd", "vdd"], ["vdd", "vbp", "vbp", "vbp", "vbp", "vdd"]),
    (["vdd", "vcas"], ["vbp"], 2.0),
]

widths = [
    mos_row("nmos", 3, 1.5, bottom_row, 4.0, "vss"),
    mos_row("nmos", 1, 1.5, cascode_row, 14.0, "vss"),
    mos_row("pmos", 1.25, 5.0, pair_row, 27.0, "ntail"),
    mos_row("pmos", 1, 5.0, tail_row, 41.0, "vdd"),
]


# -----------------------------------------------------------------------------
# Spines and n1 capacitor
# -----------------------------------------------------------------------------
nets = ["vbp", "inm", "inp", "vdd", "ntail", "nd", "nb1", "nb2", "vcas", "n1", "vss"]
spine_x = {net: max(widths) + 2.0 + index * SPINE_PITCH for index, net in enumerate(nets)}
cap_x = spine_x["vss"] + 6.0
cap_y = 12.0
place("cmim", cap_x, cap_y, w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")

# bottom plate to vss on an M5 tab, top plate to n1 through an M5 island
rect("Metal5", cap_x - 3.0, cap_y + 1.0, cap_x - 0.5, cap_y + 3.0)
cut("Via4", cap_x - 2.0, cap_y + 2.0)
rect("Metal4", spine_x["vss"] - 0.25, cap_y + 1.75, cap_x - 1.75, cap_y + 2.25)
island = (cap_x + CAP_SIDE / 2, cap_y + CAP_SIDE + 3.0)
rect("TopMetal1", island[0] - 2.0, cap_y + CAP_SIDE - 1.0, island[0] + 2.0, island[1] + 1.0)
rect("Metal5", island[0] - 0.7, island[1] - 0.7, island[0] + 0.7, island[1] + 0.7)
cut("TopVia1", island[0], island[1], 0.42)
cut("Via4", island[0] - 0.45, island[1] - 0.45)
rect("Metal4", spine_x["n1"] - 0.25, island[1] - 0.7, island[0] - 0.2, island[1] - 0.2)
jumps = {"vss": cap_y + 2.0, "n1": island[1] - 0.45}

for net, x in spine_x.items():
    lefts = {}
    for name, y, x_left in tracks:
        if name == net:
            lefts[y] = min(lefts.get(y, x_left), x_left)
    for y, x_left in lefts.items():
        rect("Metal2", x_left - 0.2, y - 0.15, x + 0.25, y + 0.15)
        cut("Via2", x, y)
    ends = list(lefts) + ([jumps[net]] if net in jumps else [])
    rect("Metal3", x - 0.25, min(ends) - 0.3, x + 0.25, max(ends) + 0.3)
for net, y in jumps.items():
    cut("Via3", spine_x[net], y)


# -----------------------------------------------------------------------------
# Port labels
# -----------------------------------------------------------------------------
for port in ["vdd", "vss", "vbp", "inm", "inp", "n1"]:
    x = spine_x[port]
    y = min(y for name, y, _ in tracks if name == port)
    rect("Metal3.pin", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    top.shapes(layer["Metal3.text"]).insert(db.DText(port, db.DTrans(x, y)))


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
(ROOT / "build" / "gds").mkdir(parents=True, exist_ok=True)
layout.write(str(ROOT / "build" / "gds" / "pair.gds"))

view = lay.LayoutView()
view.load_layout(str(ROOT / "build" / "gds" / "pair.gds"), "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(str(ROOT / "doc" / "layout_pair.png"), 800, 600)
