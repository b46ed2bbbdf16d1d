# =============================================================================
# buffer.py : class-AB pass-gate buffer with its local loop
# =============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from canvas import TIE, Canvas  # noqa: E402

TRACK_PITCH   = 1.0
SPINE_PITCH   = 1.0
SEGMENT_PITCH = 1.5         # resistor segment to segment, um
VIA_OFFSET    = 0.205       # half the pitch of a via pair, um

canvas = Canvas("buffer")
rect, cut, place, drop = canvas.rect, canvas.cut, canvas.place, canvas.drop
tracks = canvas.tracks

jumps = {}                  # net, M4 heights at its spine


# -----------------------------------------------------------------------------
# Resistor block
# -----------------------------------------------------------------------------
# Each resistor is one PCell of an even number of straight segments in series,
# so both of its ends are bottom heads and take the M2 tracks below the block,
# or the tracks given in below. LVS merges the segments back into the
# schematic's length.
def resistor_block(resistors, y, x=2.0, gap=2.0, near=(), below=None):
    nets = list(dict.fromkeys(n for _, _, _, ends in resistors for n in ends))
    nets.sort(key=lambda net: net not in near)
    below = below or {net: y - 1.2 - index * TRACK_PITCH for index, net in enumerate(nets)}
    for device, count, length, ends in resistors:
        place(device, x, y, w="0.5u", l=f"{length}u", b="0", NumberOfSegments=str(count),
              SegmentConnection="Serial", SegmentSpacing=f"{SEGMENT_PITCH}u")
        for segment, net in zip((0, count - 1), ends):
            drop(x + segment * SEGMENT_PITCH + 0.25, y - 0.28, below[net], net)
        x += (count - 1) * SEGMENT_PITCH + 0.5 + gap
    return x


def strap(x0, x1, y):
    rect("Metal4", min(x0, x1) - 0.8, y - 0.5, max(x0, x1) + 0.8, y + 0.5)


# -----------------------------------------------------------------------------
# MIM capacitor
# -----------------------------------------------------------------------------
# Both plates leave on the side that faces their spines: the top plate
# through a TopMetal1 strap to an M5 island, the bottom plate on an M5 tab.
# Every plate takes two vias at each level, down to two Via3 at its spine.
def capacitor(x, y, side, top, bottom, top_y, bottom_y, spine_x):
    toward = -1 if spine_x[top] < x else 1
    edge = x if toward < 0 else x + side
    place("cmim", x, y, w=f"{side}u", l=f"{side}u")

    island = edge + 3.0 * toward
    rect("TopMetal1", island + 1.2 * toward, top_y - 1.0, edge - 1.0 * toward, top_y + 1.0)
    rect("Metal5", island - 1.0, top_y - 0.7, island + 1.0, top_y + 0.7)
    for offset in (-0.5, 0.5):
        cut("TopVia1", island + offset, top_y, 0.42)
        cut("Via4", island + offset, top_y)
    strap(spine_x[top], island, top_y)

    tab = edge + 1.7 * toward
    rect("Metal5", edge + 0.6 * toward, bottom_y - 0.5, edge + 2.6 * toward, bottom_y + 0.5)
    for offset in (-0.4, 0.4):
        cut("Via4", tab + offset, bottom_y)
    strap(spine_x[bottom], tab, bottom_y)

    for net, at in ((top, top_y), (bottom, bottom_y)):
        jumps.setdefault(net, []).extend([at - VIA_OFFSET, at + VIA_OFFSET])


# -----------------------------------------------------------------------------
# Transistor rows
# -----------------------------------------------------------------------------
# Output NMOS row: dummy | 12 xno fingers | xrn || 13 xno fingers | dummy, all
# 0.5 um at minimum length. No other NMOS has a strip on vbno, so xrn's drain
# ends the first diffusion and the second starts on an out strip. xmd and xms
# take two 1 um fingers each between dummies, and the gp devices and xmr sit
# at the row's end next to the gp link. nlf takes the track nearest the row
# and nm one well below it, so the two never run side by side. A tie ahead of
# xmd and xms keeps the middle of their 27 um diffusion within 20 um of the
# substrate (LU.b).
nmos_row = [
    (["vss", "vss"] + ["out", "vss"] * 6 + ["vbno"], ["vss"] + ["gn"] * 12 + ["vbno"]),
    (["out", "vss"] * 7 + ["vss"], ["gn"] * 13 + ["vss"]),
    (["en", "vss"], ["enb"], 0.3),
    TIE,
    (["vss", "vss", "nmc", "vss", "gp", "vss", "vss"], ["vss", "nmc", "nmc", "nmc", "nmc", "vss"], 1.0, 4),
    (["gn", "vss", "gp"], ["enb", "enb"], 1.0),
    (["vss", "gp"], ["in"], 1.2, 3),
    (["nm", "nlf"], ["vdd"], 0.5, 0.8),
]

# PMOS row: the enable inverter and the n1 clamp at minimum length, xrp, then
# dummy | xtr xtr | xtop xtop | dummy in 1 um fingers on one diffusion, xpb,
# and xpo at the end
pmos_row = [
    (["en", "vdd"], ["enb"], 0.5, 0.13),
    (["in", "vdd"], ["en"], 1.0, 0.13),
    (["vbno", "vdd"], ["vbp"]),
    (["vdd", "vdd", "nmc", "vdd", "gp", "vdd", "vdd"], ["vdd", "tgr", "tgr", "tg", "tg", "vdd"], 1.0),
    (["vdd", "gp"], ["vbpf"]),
    (["vdd", "out"] * 5 + ["vdd"], ["gp"] * 10, 1.0, 0.13),
]

# rhigh bias resistors, then xrf and xrx with their gp ends side by side
resistors = [
    ("rhigh", 8, 46, ("vbp", "tg")),            # xrtg, 368 um
    ("rhigh", 8, 46, ("vbp", "tgr")),           # xrtgr, 368 um
    ("rhigh", 2, 4.5, ("vbno", "gn")),          # xrb, 9 um
    ("rppd", 8, 36, ("fbk", "gp")),             # xrf, 288 um
    ("rhigh", 4, 27.5, ("gp", "vdd")),          # xrx, 110 um
]

# The PMOS row and the resistor block end where the NMOS row does, at the gp
# link. The PMOS row is drawn once on a scratch canvas to learn its width.
right = canvas.mos_row("nmos", 0.13, 0.5, nmos_row, 6.0, "vss", TRACK_PITCH, tie_length=1, near=("nlf", "gp"))
pmos_width = Canvas("scratch").mos_row("pmos", 1, 2.0, pmos_row, 22.0, "vdd", TRACK_PITCH, tie_length=1)
canvas.mos_row("pmos", 1, 2.0, pmos_row, 22.0, "vdd", TRACK_PITCH, tie_length=1, near=("gp",), origin=right - pmos_width)
resistor_width = sum((count - 1) * SEGMENT_PITCH + 2.5 for _, count, _, _ in resistors)
resistor_block(resistors, 41.2, x=right - resistor_width, near=("gp",))

# xpb's gate filter resistor above the block's right end, clear of the spines
resistor_block([("rhigh", 8, 46, ("vbp", "vbpf"))], 92.0, x=right - 13.0)   # xrpf, 368 um


# -----------------------------------------------------------------------------
# Spines and local links
# -----------------------------------------------------------------------------
# Ports and slow nets run on spines left of the rows. gp takes a short link
# just right of the rows' ends. The lag branch stands beside it on the NMOS
# row's nm and nlf tracks, with fbk on a track of its own below them, so nm
# needs no link and nlf only a stub up to Cl's tab. gn and fbk reach Cab and
# Cs on stubs.
spines = ["vbn", "vbp", "vdd", "vss", "enb", "en", "in", "out", "fbk", "gn", "tg", "tgr", "vbno", "vbpf"]
spine_x = {net: -2.0 - index * SPINE_PITCH for index, net in enumerate(spines)}
spine_x["gp"] = right + 1.0

row_tracks = {name: y for name, y, x in tracks if y < 6.0}
lag = {"nm": row_tracks["nm"], "nlf": row_tracks["nlf"], "fbk": min(row_tracks.values()) - TRACK_PITCH}
lag_end = resistor_block([
    ("rppd", 2, 5.0, ("fbk", "nm")),            # xrf2, 10 um
    ("rhigh", 2, 24.0, ("nm", "nlf")),          # xrq, 48 um
], 6.0, x=spine_x["gp"] + 1.5, below=lag)

for index, net in enumerate(["nlf", "gn_stub", "fbk_stub"]):
    spine_x[net] = lag_end + index * SPINE_PITCH

nmc = [x for name, _, x in tracks if name == "nmc"]
spine_x["nmc"] = round(sum(nmc) / len(nmc), 2)


# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------
# Cl beside the rows, Cs and Cab above it. Cs's gp plate and Cab's gp island
# share one M4 strap to the gp link. A TopMetal1 strap stays within its
# plate's height, because a step under 1.64 um fails TM1.a.
cap_x = spine_x["fbk_stub"] + 5.0
wire = dict(spine_x, gn=spine_x["gn_stub"], fbk=spine_x["fbk_stub"])
capacitor(cap_x, -3.0, 36.5, "gp", "nlf", 20.0, lag["nlf"] + 1.0, wire)     # xclf
capacitor(cap_x, 38.2, 3.5, "fbk", "gp", 40.55, 38.63, wire)                # xcf
capacitor(cap_x + 11.0, 37.5, 11.6, "gp", "gn", 38.63, 46.0, wire)          # xcab

left = min(spine_x[net] for net in spines) - 29.0
capacitor(left, 0.0, 23, "in", "tg", 10.0, 4.0, spine_x)                    # xctg
capacitor(left, 28.0, 23, "tgr", "vss", 38.0, 32.0, spine_x)                # xctgr
capacitor(left, 56.0, 20, "vbpf", "vdd", 66.0, 60.0, spine_x)               # xcpf
capacitor(left, 81.0, 26, "vbno", "vss", 94.0, 85.0, spine_x)               # xcvb

# gn and fbk reach their capacitors on stubs from the resistor tracks
for net in ("gn", "fbk"):
    stub = f"{net}_stub"
    y_track = next(y for name, y, x in tracks if name == net and y > 30.0)
    tracks.append((net, y_track, spine_x[stub]))
    tracks.append((stub, y_track, spine_x[stub]))
    jumps[stub] = jumps.pop(net)


# -----------------------------------------------------------------------------
# Wiring, port labels and output
# -----------------------------------------------------------------------------
# vbn reaches no device and is labelled on its own stub of spine. nm joins
# its three ends on its row track alone.
canvas.spines(spine_x, jumps)
ends = [x for name, _, x in tracks if name == "nm"]
rect("Metal2", min(ends) - 0.2, lag["nm"] - 0.15, max(ends) + 0.2, lag["nm"] + 0.15)
canvas.label(["vdd", "vss", "vbn", "vbp", "enb", "in", "out", "fbk"], spine_x)
canvas.write(800, 800)
