# =============================================================================
# pair.py : input pair and cascoded mirror
# =============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from canvas import Canvas  # noqa: E402


TRACK_PITCH = 0.6
SPINE_PITCH = 1.0

canvas = Canvas("pair")
rect, cut, place, shapes_of, drop = canvas.rect, canvas.cut, canvas.place, canvas.shapes_of, canvas.drop
tracks = canvas.tracks


# -----------------------------------------------------------------------------
# Mirror: bottoms and cascodes inside a p+ ring tied to vss
# -----------------------------------------------------------------------------
RING = 0.6                  # ring width in um
CLEAR = 0.8                 # from the outermost Metal1 inside a ring to the ring

# mirror bottoms, A A B B B B A A between dummies with A = xdio and B = xout,
# so both share one centroid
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

MIRROR_X = RING + 1.4       # the rows' origin, 1.4 um inside the ring
y_bottom = RING + CLEAR + 0.155 + 0.8 + 2 * TRACK_PITCH     # three strip tracks below
y_cascode = y_bottom + 10.0
mirror_right = max(
    canvas.mos_row("nmos", 3, 1.5, bottom_row, y_bottom, "vss", TRACK_PITCH, origin=MIRROR_X),
    canvas.mos_row("nmos", 1, 1.5, cascode_row, y_cascode, "vss", TRACK_PITCH, origin=MIRROR_X),
)
# around both rows, the cascodes' two gate tracks included
mirror_ring = (0.0, 0.0, mirror_right + RING, y_cascode + 1.5 + 1.1 + TRACK_PITCH + 0.155 + CLEAR + RING)
canvas.ring(*mirror_ring, RING, p_plus=True)


# -----------------------------------------------------------------------------
# Input pair: two rows facing one pair of gate tracks, in an n+ ring tied to
# ntail
# -----------------------------------------------------------------------------
# Cross-coupled quad, A = xinp and B = xinm, two fingers of 5 um a unit, two
# dummies a side:
#     upper row   d d B B A A d d
#     lower row   d d A A B B d d
# Both devices have one edge finger beside the dummies and one beside the
# other device in each row, and share one centroid in x and y. The lower row's
# gates rise and the upper row's fall to the tracks between them, inp nearer
# the lower row and inm nearer the upper, so inm's stubs cross inp's track in
# the lower row and inp's cross inm's in the upper, two of each. The strip
# tracks swap nd and n1 between the rows for the same reason.
PAIR_L, PAIR_FINGER = 1.25, 5.0
lower = (["ntail", "ntail", "ntail", "nd", "ntail", "n1", "ntail", "ntail", "ntail"],
         ["ntail", "ntail", "inp", "inp", "inm", "inm", "ntail", "ntail"])
upper = (["ntail", "ntail", "ntail", "n1", "ntail", "nd", "ntail", "ntail", "ntail"],
         ["ntail", "ntail", "inm", "inm", "inp", "inp", "ntail", "ntail"])
GATE_DX = 0.3               # lower row's contacts left of centre, upper's right

# right-aligned with the mirror's ring: 8 fingers at 1.63 um pitch and a 0.3 um end strip
pair_x = mirror_ring[2] - RING - 1.4 - (8 * 1.63 + 0.3)
pair_ring_y = mirror_ring[3] + 1.0 + 0.4
y_lower = pair_ring_y + RING + CLEAR + 0.155 + 0.8 + 2 * TRACK_PITCH
gate_y = {"inp": y_lower + PAIR_FINGER + 1.1, "inm": y_lower + PAIR_FINGER + 1.1 + TRACK_PITCH}
y_upper = gate_y["inm"] + 1.1 + PAIR_FINGER                  # the upper row's top, mirrored below it
lower_y = {net: y_lower - 0.8 - index * TRACK_PITCH for index, net in enumerate(["ntail", "nd", "n1"])}
upper_y = {net: y_upper + 0.8 + index * TRACK_PITCH for index, net in enumerate(["ntail", "n1", "nd"])}
canvas.mos_cell("pmos", PAIR_L, PAIR_FINGER, *lower, pair_x, y_lower, lower_y, gate_y, gate_dx=-GATE_DX)
pair_right = canvas.mos_cell("pmos", PAIR_L, PAIR_FINGER, *upper, pair_x, y_upper, upper_y, gate_y, flip=True, gate_dx=GATE_DX)
pair_ring = (pair_x - 1.4 - RING, pair_ring_y, pair_right + 1.4 + RING, upper_y["nd"] + 0.155 + CLEAR + RING)
canvas.ring(*pair_ring, RING)


# -----------------------------------------------------------------------------
# Tail between dummies, then xcsp, in their own NWell at vdd
# -----------------------------------------------------------------------------
tail_row = [
    (["vdd", "vdd", "ntail", "vdd", "ntail", "vdd", "vdd"], ["vdd", "vbp", "vbp", "vbp", "vbp", "vdd"]),
    (["vdd", "vcas"], ["vbp"], 2.0),
]
y_tail = pair_ring[3] + 0.4 + 2.0 + 0.4          # 2 um of PWell between the wells
tail_right = canvas.mos_row("pmos", 1, 5.0, tail_row, y_tail, "vdd", TRACK_PITCH)
widths = [mirror_ring[2], pair_ring[2], tail_right]

# rings tied on their right side where their net's tracks cross them
for y in (lower_y["ntail"], upper_y["ntail"]):
    canvas.drop(pair_ring[2] - RING / 2, y, y, "ntail")
canvas.drop(mirror_ring[2] - RING / 2, y_bottom - 0.8, y_bottom - 0.8, "vss")
canvas.drop(mirror_ring[2] - RING / 2, y_cascode - 0.8, y_cascode - 0.8, "vss")


# -----------------------------------------------------------------------------
# Spines
# -----------------------------------------------------------------------------
nets = ["vbp", "inm", "inp", "vdd", "ntail", "nd", "nb1", "nb2", "vcas", "n1", "vss"]
spine_x = {net: max(widths) + 2.0 + index * SPINE_PITCH for index, net in enumerate(nets)}
canvas.spines(spine_x, {})


# -----------------------------------------------------------------------------
# Port labels and output
# -----------------------------------------------------------------------------
canvas.label(["vdd", "vss", "vbp", "inm", "inp", "n1"], spine_x)
canvas.write(800, 600)
