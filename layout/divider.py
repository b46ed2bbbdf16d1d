# =============================================================================
# divider.py : interdigitated rppd divider and tap switches
# =============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from canvas import Canvas  # noqa: E402

UNITS = 20
PITCH = 3.0                 # unit to unit, um
TAPS = {"s04": 15, "s05": 12, "s06": 10}
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.6
SPINE_PITCH = 1.6

# Unit numbers from left to right, unit 1 at vss. Units 1 to 10 and 11 to 12
# sit in pairs mirrored about the row's centre, so taps 10 and 12 cancel a
# linear gradient exactly. Units 13 to 15 cannot be mirrored with an odd count,
# and tap 15 keeps 1/30 of a pitch of centroid shift.
ORDER = [1, 16, 2, 13, 3, 11, 4, 17, 5, 14, 18, 6, 19, 7, 12, 8, 15, 9, 20, 10]

canvas = Canvas("divider")
rect, cut, place, shapes_of, drop = canvas.rect, canvas.cut, canvas.place, canvas.shapes_of, canvas.drop
tracks = canvas.tracks


def node(index):
    return {0: "vss", UNITS: "vout"}.get(index, f"t{index}")


# -----------------------------------------------------------------------------
# Resistor row
# -----------------------------------------------------------------------------
# Unit k runs from node k-1 to node k. Even nodes take the tracks below the
# row and odd ones the tracks above, so every node joins two ends on one side.
below = {node(index): -1.2 - (index // 2) * TRACK_PITCH for index in range(0, UNITS + 1, 2)}
above = {node(index): 8.6 + (index // 2) * TRACK_PITCH for index in range(1, UNITS, 2)}
above["vss"] = 8.6 + (UNITS // 2) * TRACK_PITCH

for slot, unit in enumerate([0] + ORDER + [0]):
    x = slot * PITCH
    place("rppd", x, 0.0, w="2u", l="7.4u", b="0")
    ends = ["vss", "vss"] if unit == 0 else sorted([node(unit - 1), node(unit)], key=lambda n: n not in below)
    drop(x + 1.0, -0.28, below[ends[0]], ends[0], vias=3)
    drop(x + 1.0, 7.68, above[ends[1]], ends[1], vias=3)


# -----------------------------------------------------------------------------
# Tap switches
# -----------------------------------------------------------------------------
# One diffusion each, sources on the taps, gates on poly pads above
switch_y = -19.5
strip_nets = ["vss", "fb"] + [node(tap) for tap in TAPS.values()]
switch_below = {net: switch_y - 1.0 - index * TRACK_PITCH for index, net in enumerate(strip_nets)}
switch_above = {name: switch_y + 5.3 + index * TRACK_PITCH for index, name in enumerate(TAPS)}

x = 2.0
for name, tap in TAPS.items():
    cell = place("nmos", x, switch_y, w="4u", l="0.13u", ng=1)
    metal = [b for b in shapes_of(cell, "Metal1") if b.height() > 2.0]
    gate = x + shapes_of(cell, "GatPoly")[0].center().x
    assert len(metal) == 2, name
    for box, net in zip(metal, [node(tap), "fb"]):
        drop(x + box.center().x, switch_y + 0.1, switch_below[net], net)
    rect("GatPoly", gate - 0.15, switch_y + 4.18, gate + 0.15, switch_y + 4.49)
    cut("Cont", gate, switch_y + 4.34, 0.16)
    rect("Metal1", gate - 0.105, switch_y + 4.21, gate + 0.105, switch_y + 4.45)
    drop(gate, switch_y + 4.3, switch_above[name], name)
    x += cell.dbbox().width() + 1.0

for x_tie in (0.0, x):
    place("ptap1", x_tie, switch_y, w="1u", l="4u")
    drop(x_tie + 0.5, switch_y + 0.5, switch_below["vss"], "vss")


# -----------------------------------------------------------------------------
# Spines
# -----------------------------------------------------------------------------
nets = ["s04", "s05", "s06", "fb"] + [node(tap) for tap in TAPS.values()] + ["vout", "vss"]
right = (UNITS + 2) * PITCH + 1.0
spine_x = {net: right + index * SPINE_PITCH for index, net in enumerate(nets)}

for net, x in spine_x.items():
    lefts = {}
    for name, y, x_left in tracks:
        if name == net:
            lefts[y] = min(lefts.get(y, x_left), x_left)
    for y, x_left in lefts.items():
        rect("Metal2", x_left - 0.7, y - TRACK_WIDTH / 2, x + 0.5, y + TRACK_WIDTH / 2)
        cut("Via2", x - 0.22, y)
        cut("Via2", x + 0.22, y)
    rect("Metal3", x - 0.5, min(lefts) - 0.5, x + 0.5, max(lefts) + 0.5)

# inner nodes join their two ends only
for net in {name for name, _, _ in tracks} - set(spine_x):
    ends = [x for name, _, x in tracks if name == net]
    y = [y for name, y, _ in tracks if name == net][0]
    rect("Metal2", min(ends) - 0.7, y - TRACK_WIDTH / 2, max(ends) + 0.7, y + TRACK_WIDTH / 2)


# -----------------------------------------------------------------------------
# Port labels and output
# -----------------------------------------------------------------------------
canvas.label(["vout", "vss", "s04", "s05", "s06", "fb"], spine_x)
canvas.write(800, 400)
