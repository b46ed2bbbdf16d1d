# =============================================================================
# pair.py : input pair, cascoded mirror and n1 capacitor
# =============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from canvas import Canvas  # noqa: E402

CAP_SIDE = 19.2             # xc1 side in um

TRACK_PITCH = 0.6
SPINE_PITCH = 1.0

canvas = Canvas("pair")
rect, cut, place, shapes_of, drop = canvas.rect, canvas.cut, canvas.place, canvas.shapes_of, canvas.drop
tracks = canvas.tracks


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
    canvas.mos_row("nmos", 3, 1.5, bottom_row, 4.0, "vss", TRACK_PITCH),
    canvas.mos_row("nmos", 1, 1.5, cascode_row, 14.0, "vss", TRACK_PITCH),
    canvas.mos_row("pmos", 1.25, 5.0, pair_row, 27.0, "ntail", TRACK_PITCH),
    canvas.mos_row("pmos", 1, 5.0, tail_row, 41.0, "vdd", TRACK_PITCH),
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
canvas.spines(spine_x, {"vss": [cap_y + 2.0], "n1": [island[1] - 0.45]})


# -----------------------------------------------------------------------------
# Port labels and output
# -----------------------------------------------------------------------------
canvas.label(["vdd", "vss", "vbp", "inm", "inp", "n1"], spine_x)
canvas.write(800, 600)
