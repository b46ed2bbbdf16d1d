# =============================================================================
# buffer.py : class-AB pass-gate buffer with its local loop
# =============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from canvas import Canvas  # noqa: E402

TRACK_PITCH = 1.0
SPINE_PITCH = 1.0
SEGMENT_PITCH = 1.5         # resistor segment to segment, um
CAP_GAP = 6.0

canvas = Canvas("buffer")
rect, cut, place, shapes_of, drop = canvas.rect, canvas.cut, canvas.place, canvas.shapes_of, canvas.drop
tracks = canvas.tracks

jumps = {}                  # net, M4 heights at its spine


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
    canvas.mos_row("nmos", 0.13, 0.5, nmos_row, 6.0, "vss", TRACK_PITCH, tie_length=1),
    canvas.mos_row("pmos", 1, 2.0, pmos_row, 22.0, "vdd", TRACK_PITCH, tie_length=1),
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
# Wiring, port labels and output
# -----------------------------------------------------------------------------
# vbn reaches no device and is labelled on its own stub of spine
canvas.spines(spine_x, jumps)
canvas.label(["vdd", "vss", "vbn", "vbp", "enb", "in", "out", "fbk"], spine_x)
canvas.write(800, 800)
