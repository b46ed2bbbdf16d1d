# =============================================================================
# divider.py : interdigitated rppd divider and tap switches
# =============================================================================
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from canvas import Canvas  # noqa: E402

UNITS        = 20
LENGTH       = 7.4              # unit body, um
PITCH        = 3.0              # unit to unit, um
TAPS         = {"s04": 15, "s05": 12, "s06": 10}
SENSE_GAP    = {"s04": 17, "s05": 15, "s06": 6}

HEAD         = (0.13, 0.43)     # rppd head metal, depth beyond the body
END_WIDTH    = 1.96
TRACK_FIRST  = 1.6
TRACK_WIDTH  = 2.5
TRACK_PITCH  = 3.0
TRACK_METALS = ("Metal3", "Metal4", "Metal5")
CUT          = 0.19
CUT_PITCH    = 0.48             # 0.29 um apart, as arrays over 3 by 3 need
SOURCE_X     = 0.15             # source strip in the switch PCell
GATE_PITCH   = 1.0

# Unit numbers from left to right, unit 1 at vss. Units 1 to 10 and 11 to 12
# sit in pairs mirrored about the row's centre, so taps 10 and 12 cancel a
# linear gradient exactly. Units 13 to 15 cannot be mirrored with an odd count,
# and tap 15 keeps 1/30 of a pitch of centroid shift.
ORDER = [1, 16, 2, 13, 3, 11, 4, 17, 5, 14, 18, 6, 19, 7, 12, 8, 15, 9, 20, 10]

canvas = Canvas("divider")
rect, cut, place, shapes_of, drop = canvas.rect, canvas.cut, canvas.place, canvas.shapes_of, canvas.drop
slot_of = {unit: index + 1 for index, unit in enumerate(ORDER)}
last_slot = UNITS + 1
sense_gap = {TAPS[name]: gap for name, gap in SENSE_GAP.items()}


# -----------------------------------------------------------------------------
# Geometry helpers
# -----------------------------------------------------------------------------
def node(index):
    return {0: "vss", UNITS: "vout"}.get(index, f"t{index}")


def side_of(index):
    return "below" if index % 2 == 0 else "above"


def band(side, near, far):
    if side == "below":
        return -far, -near
    return LENGTH + near, LENGTH + far


def grid(value):
    return round(value / 0.005) * 0.005


def array(name, x0, y0, x1, y1, margin=0.06):
    def centres(low, high):
        count = int((high - low - 2 * margin - CUT) // CUT_PITCH) + 1
        first = (low + high) / 2 - (count - 1) * CUT_PITCH / 2
        return [grid(first + index * CUT_PITCH) for index in range(count)]
    for x in centres(x0, x1):
        for y in centres(y0, y1):
            cut(name, x, y, CUT)


def label(name, x, y):
    rect("Metal3.pin", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    canvas.top.shapes(canvas.layer["Metal3.text"]).insert(db.DText(name, db.DTrans(x, y)))


# -----------------------------------------------------------------------------
# Track plan
# -----------------------------------------------------------------------------
# Each node gets one wide track on its side of the row, even nodes below and
# odd ones above, and nodes whose spans do not overlap share a depth. A tap's
# sense wire leaves its track through the gap right of the slot in SENSE_GAP,
# and the track reaches over that gap. The gap sets how much of the tap's own
# track lies below the tap. s04 and s05 sense beside units 15 and 12, which
# leaves their tracks above the tap. s06 senses beside unit 11, which puts its
# 42 um track below tap 10 to balance the long tracks of nodes 11 to 19.
def span(index):
    slots = [slot_of[unit] for unit in (index, index + 1) if 1 <= unit <= UNITS]
    if index == 0:
        slots.append(0)
    x0, x1 = min(slots) * PITCH, max(slots) * PITCH + 2.0
    if index in sense_gap:
        middle = sense_gap[index] * PITCH + 2.5
        x0, x1 = min(x0, middle - 0.4), max(x1, middle + 0.4)
    return x0, x1


depth_of = {}
for side in ("below", "above"):
    taken = []
    for index in sorted((i for i in range(UNITS + 1) if side_of(i) == side), key=lambda i: span(i)[0]):
        x0, x1 = span(index)
        level = 0
        while any(level == other and x0 < right + 1.0 and x1 > left - 1.0 for other, left, right in taken):
            level += 1
        taken.append((level, x0, x1))
        depth_of[index] = TRACK_FIRST + level * TRACK_PITCH
deepest = max(depth_of.values()) + TRACK_WIDTH


# -----------------------------------------------------------------------------
# Resistor row and tracks
# -----------------------------------------------------------------------------
# Each unit end drops on Metal1 and Metal2 in parallel to its track through
# the same cut arrays at the head and at the track. Every unit then carries
# the same metal in series, and only the track lengths and the drop depths
# reach the ratio.
def junction(x, side, near, far, vias):
    y0, y1 = band(side, near, far)
    for via in vias:
        array(via, x + 0.02, y0, x + 0.02 + END_WIDTH, y1)


def end(x, side, depths, far):
    for metal in ("Metal1", "Metal2"):
        y0, y1 = band(side, HEAD[0], far)
        rect(metal, x + 0.02, y0, x + 0.02 + END_WIDTH, y1)
    junction(x, side, HEAD[1], TRACK_FIRST - 0.1, ["Via1"])
    for depth in depths:
        junction(x, side, depth, depth + TRACK_WIDTH, ["Via1", "Via2", "Via3", "Via4"])


for slot, unit in enumerate([0] + ORDER + [0]):
    x = slot * PITCH
    place("rppd", x, 0.0, w="2u", l="7.4u", b="0")
    if unit:
        for index in (unit - 1, unit):
            end(x, side_of(index), [depth_of[index]], depth_of[index] + TRACK_WIDTH)

for index, depth in depth_of.items():
    x0, x1 = span(index)
    y0, y1 = band(side_of(index), depth, depth + TRACK_WIDTH)
    for metal in TRACK_METALS:
        rect(metal, x0 + 0.02, y0, x1 - 0.02, y1)


# -----------------------------------------------------------------------------
# Pins and vss
# -----------------------------------------------------------------------------
# vss and vout are labelled over the cut arrays of units 1 and 20, so no
# wiring outside the units lies in the string's path. The dummies tie both
# heads together on Metal1 straps and reach the vss line below the tracks,
# which also takes the switches' substrate ties.
for index, unit in ((0, 1), (UNITS, UNITS)):
    y0, y1 = band(side_of(index), depth_of[index], depth_of[index] + TRACK_WIDTH)
    label(node(index), slot_of[unit] * PITCH + 1.0, (y0 + y1) / 2)

vss_line = band("below", deepest + 0.5, deepest + 1.1)
for slot, strap in ((0, -0.75), (last_slot, last_slot * PITCH + 2.45)):
    x = slot * PITCH
    rect("Metal1", strap, -0.43, strap + 0.3, LENGTH + 0.43)
    rect("Metal1", min(strap, x + 1.0), -0.43, max(strap + 0.3, x + 1.0), -0.13)
    rect("Metal1", min(strap, x + 1.0), LENGTH + 0.13, max(strap + 0.3, x + 1.0), LENGTH + 0.43)
    end(x, "below", [depth_of[0]] if slot == 0 else [], deepest + 1.1)
    junction(x, "below", deepest + 0.5, deepest + 1.1, ["Via1", "Via2"])
rect("Metal3", 0.0, vss_line[0], last_slot * PITCH + 2.0, vss_line[1])


# -----------------------------------------------------------------------------
# Tap switches
# -----------------------------------------------------------------------------
# Each switch sits under its sense wire, with a substrate tie 1 um to its
# left. Sources and drains leave upwards, the sense wire on Metal2 and the
# drain to the fb line on Metal3, and the gates leave downwards.
fb_line = band("below", deepest + 1.7, deepest + 2.3)
stub_y = -(deepest + 2.7)
switch_y = stub_y - 0.3 - 4.0
gate_y = {name: switch_y - 1.3 - index * GATE_PITCH for index, name in enumerate(TAPS)}
port_x = last_slot * PITCH + 4.0

drains = []
for name, tap in TAPS.items():
    source = SENSE_GAP[name] * PITCH + 2.5
    x = source - SOURCE_X
    cell = place("nmos", x, switch_y, w="4u", l="0.13u", ng=1)
    metal = [b for b in shapes_of(cell, "Metal1") if b.height() > 2.0]
    gate = x + shapes_of(cell, "GatPoly")[0].center().x
    assert len(metal) == 2 and abs(metal[0].center().x - SOURCE_X) < 1e-6, name
    drain = x + metal[1].center().x
    drains.append(drain)

    y_track = sum(band(side_of(tap), depth_of[tap], depth_of[tap] + TRACK_WIDTH)) / 2
    drop(source, switch_y + 3.9, stub_y, node(tap))
    rect("Metal2", source - 0.12, stub_y - 0.145, source + 0.12, y_track + 0.145)
    cut("Via2", source, y_track)

    drop(drain, switch_y + 3.9, stub_y, "fb")
    rect("Metal2", drain - 0.12, stub_y - 0.145, drain + 0.12, sum(fb_line) / 2 + 0.145)
    cut("Via2", drain, sum(fb_line) / 2)

    rect("GatPoly", gate - 0.15, switch_y - 0.49, gate + 0.15, switch_y - 0.18)
    cut("Cont", gate, switch_y - 0.34, 0.16)
    rect("Metal1", gate - 0.105, switch_y - 0.45, gate + 0.105, switch_y - 0.21)
    drop(gate, switch_y - 0.3, gate_y[name], name)

    tie = x - 2.0
    place("ptap1", tie, switch_y, w="1u", l="4u")
    drop(tie + 0.5, switch_y + 3.7, stub_y, "vss")
    rect("Metal2", tie + 0.38, stub_y - 0.145, tie + 0.62, sum(vss_line) / 2 + 0.145)
    cut("Via2", tie + 0.5, sum(vss_line) / 2)

line_start = min(drains) - 1.0
rect("Metal3", line_start, fb_line[0], port_x + 0.25, fb_line[1])
label("fb", port_x, sum(fb_line) / 2)
for name, y in gate_y.items():
    rect("Metal2", line_start - 1.0, y - 0.15, port_x + 0.25, y + 0.15)
    cut("Via2", port_x, y)
    rect("Metal3", port_x - 0.25, y - 0.25, port_x + 0.25, y + 0.25)
    label(name, port_x, y)

canvas.write(800, 400)
