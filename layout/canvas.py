# =============================================================================
# canvas.py : drawing primitives shared by the layout scripts
# =============================================================================
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}


# a substrate or well tie in a transistor row, in place of a segment
TIE = "tie"


class Canvas:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.tracks = []            # net, y, x

    # -------------------------------------------------------------------------
    # Shapes and PCells
    # -------------------------------------------------------------------------
    def rect(self, name, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer[name]).insert(box)

    def cut(self, name, x, y, size=0.19):
        self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, device, x, y, **params):
        cell = self.layout.create_cell(device, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def shapes_of(self, cell, name):
        region = db.Region(cell.begin_shapes_rec(self.layer[name])).merged()
        boxes = (shape.bbox().to_dtype(self.layout.dbu) for shape in region.each())
        return sorted(boxes, key=lambda box: box.left)

    def drop(self, x, y_from, y_track, net, vias=1):
        """M1 stub from a terminal to its net's M2 track, with its vias."""
        overhang = 0.155 if y_track > y_from else -0.155
        offsets = [0.205 * (2 * index - vias + 1) for index in range(vias)]
        self.rect("Metal1", x + offsets[0] - 0.105, y_from, x + offsets[-1] + 0.105, y_track + overhang)
        for offset in offsets:
            self.cut("Via1", x + offset, y_track)
        self.tracks.append((net, y_track, x))

    # -------------------------------------------------------------------------
    # Transistor rows
    # -------------------------------------------------------------------------
    # Each segment is one PCell: its diffusion strips take the M2 tracks below
    # the row and its gates the tracks above, one track per net. A segment may
    # carry its own finger width and length after the nets. The ties take
    # tie_length, or the row's finger width, and stand at both ends and in
    # place of each TIE segment. Nets listed in near take the tracks next to
    # the row, in that order. The row starts at origin.
    def mos_row(self, device, length, finger, segments, y, ties, pitch, gap=1.0, tie_length=None, near=(), origin=0.0):
        segments = [s if s == TIE else tuple(s) + (finger, length)[len(s) - 2:] for s in segments]
        devices = [s for s in segments if s != TIE]
        strip_nets = list(dict.fromkeys([ties] + [n for s in devices for n in s[0]]))
        gate_nets = list(dict.fromkeys(n for s in devices for n in s[1]))
        rank = {net: index for index, net in enumerate(near)}
        strip_nets.sort(key=lambda net: rank.get(net, len(near)))
        gate_nets.sort(key=lambda net: rank.get(net, len(near)))
        tallest = max(s[2] for s in devices)
        below = {net: y - 0.8 - index * pitch for index, net in enumerate(strip_nets)}
        above = {net: y + tallest + 1.1 + index * pitch for index, net in enumerate(gate_nets)}

        tie = "ntap1" if device == "pmos" else "ptap1"

        def place_tie(x_tie):
            cell = self.place(tie, x_tie, y, w="1u", l=f"{tie_length or finger}u")
            self.drop(x_tie + 0.5, y + 0.5, below[ties], ties)
            return cell.dbbox().width()

        x = origin + 2.0
        for segment in segments:
            if segment == TIE:
                x += place_tie(x) + gap
                continue
            strips, gates, width, size = segment
            cell = self.place(device, x, y, w=f"{width * len(gates):.3f}u", l=f"{size}u", ng=len(gates))
            metal = [b for b in self.shapes_of(cell, "Metal1") if b.height() > width / 2]
            poly = self.shapes_of(cell, "GatPoly")
            assert len(metal) == len(strips) and len(poly) == len(gates), strips
            for box, net in zip(metal, strips):
                self.drop(x + box.center().x, y + 0.1, below[net], net)
            for box, net in zip(poly, gates):
                center = x + box.center().x
                half = max(size, 0.30) / 2
                self.rect("GatPoly", center - half, y + width + 0.18, center + half, y + width + 0.49)
                self.cut("Cont", center, y + width + 0.34, 0.16)
                self.rect("Metal1", center - 0.105, y + width + 0.21, center + 0.105, y + width + 0.45)
                self.drop(center, y + width + 0.3, above[net], net)
            x += cell.dbbox().width() + gap

        for x_tie in (origin, x + 1.0 - gap):
            place_tie(x_tie)
        if device == "pmos":
            self.rect("NWell", origin - 0.3, y - 0.4, x + 2.3 - gap, y + tallest + 0.4)
        return x + 2.0

    # -------------------------------------------------------------------------
    # Spines, labels and output
    # -------------------------------------------------------------------------
    # Each net's M2 tracks run across its terminals to its M3 spine, which
    # may stand on either side of them and also takes the M4 jumps listed
    # for it
    def spines(self, spine_x, jumps):
        for net, x in spine_x.items():
            spans = {}
            for name, y, x_end in self.tracks:
                if name == net:
                    left, right = spans.get(y, (x_end, x_end))
                    spans[y] = (min(left, x_end), max(right, x_end))
            for y, (left, right) in spans.items():
                self.rect("Metal2", min(left - 0.2, x - 0.25), y - 0.15, max(right + 0.2, x + 0.25), y + 0.15)
                self.cut("Via2", x, y)
            for y in jumps.get(net, []):
                self.cut("Via3", x, y)
            ends = list(spans) + jumps.get(net, []) or [0.0]
            self.rect("Metal3", x - 0.25, min(ends) - 0.3, x + 0.25, max(ends) + 0.3)

    # A port is labelled on its spine at its lowest track, or at 0 without one
    def label(self, ports, spine_x):
        for port in ports:
            x = spine_x[port]
            y = min([y for name, y, _ in self.tracks if name == port] or [0.0])
            self.rect("Metal3.pin", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            self.top.shapes(self.layer["Metal3.text"]).insert(db.DText(port, db.DTrans(x, y)))

    def write(self, width, height):
        gds = ROOT / "build" / "gds" / f"{self.name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(gds))

        view = lay.LayoutView()
        view.load_layout(str(gds), "sg13g2")
        view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(ROOT / "doc" / f"layout_{self.name}.png"), width, height)
