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

    # -------------------------------------------------------------------------
    # Mirrored rows and guard rings (the pair's quad)
    # -------------------------------------------------------------------------
    # One PCell at (x, y) whose strips go to the M2 tracks at strip_y[net] and
    # whose gates go to gate_y[net]. With flip the cell is mirrored about y:
    # its diffusion lies below y, its gates take tracks below it and its
    # strips tracks above. Each gate's contact sits gate_dx off its centre, so
    # that two rows facing one set of gate tracks keep their stubs apart. A
    # gate whose net has no gate track is a dummy: its head is tied in Metal1
    # to a strip of that net beside it. Returns the diffusion's right edge.
    def mos_cell(self, device, length, finger, strips, gates, x, y, strip_y, gate_y, flip=False, gate_dx=0.0):
        sign = -1.0 if flip else 1.0

        def at(local):
            return y + sign * local

        def local_rect(name, x0, y0, x1, y1):
            self.rect(name, x0, at(y0), x1, at(y1))

        trans = db.DTrans(db.DTrans.M0, x, y) if flip else db.DTrans(x, y)
        cell = self.layout.create_cell(device, "SG13_dev", dict(w=f"{finger * len(gates):.3f}u", l=f"{length}u", ng=len(gates)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        metal = [b for b in self.shapes_of(cell, "Metal1") if b.height() > finger / 2]
        poly = self.shapes_of(cell, "GatPoly")
        assert len(metal) == len(strips) and len(poly) == len(gates), strips
        strip_x = [x + box.center().x for box in metal]
        for xs, net in zip(strip_x, strips):
            self.drop(xs, at(0.1), strip_y[net], net)

        half = max(length, 0.30) / 2
        assert abs(gate_dx) <= half - 0.15, gate_dx
        for index, (box, net) in enumerate(zip(poly, gates)):
            center = x + box.center().x
            local_rect("GatPoly", center - half, finger + 0.18, center + half, finger + 0.49)
            if net in gate_y:
                head = center + gate_dx
                self.cut("Cont", head, at(finger + 0.34), 0.16)
                local_rect("Metal1", head - 0.105, finger + 0.21, head + 0.105, finger + 0.45)
                self.drop(head, at(finger + 0.3), gate_y[net], net)
                continue
            # dummy: prefer the strip between two dummies
            sides = [j for j in (index, index + 1) if strips[j] == net]
            assert sides, (index, net)
            inner = [j for j in sides if 0 < j < len(gates) and gates[j - 1] not in gate_y and gates[j] not in gate_y]
            xs = strip_x[(inner or sides)[0]]
            self.cut("Cont", center, at(finger + 0.34), 0.16)
            local_rect("Metal1", min(center, xs) - 0.13, finger + 0.21, max(center, xs) + 0.13, finger + 0.45)
            local_rect("Metal1", xs - 0.105, finger - 0.3, xs + 0.105, finger + 0.45)
        return x + max(box.right for box in self.shapes_of(cell, "Activ"))

    # Tie ring of Activ, Cont and Metal1 whose outer edge is the box: a
    # substrate tie with p_plus (pSD over it), else an NWell tie (n+ Activ),
    # for which the well is drawn over the box grown by well_margin
    def ring(self, x0, y0, x1, y1, width=0.6, p_plus=False, well_margin=0.4):
        sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
        metal = (width - 0.44) / 2
        for left, bottom, right, top in sides:
            self.rect("Activ", left, bottom, right, top)
        for left, bottom, right, top in sides[:2]:
            self.rect("Metal1", left + metal, bottom + metal, right - metal, top - metal)
        for left, bottom, right, top in sides[2:]:
            self.rect("Metal1", left + metal, bottom - metal, right - metal, top + metal)

        def row(start, stop):
            count = max(1, int((stop - start) / 0.36) + 1)
            step = (stop - start) / max(count - 1, 1)
            return [round((start + index * step) / 0.005) * 0.005 for index in range(count)]

        middle = width / 2
        for cx in row(x0 + middle, x1 - middle):
            self.cut("Cont", cx, y0 + middle, 0.16)
            self.cut("Cont", cx, y1 - middle, 0.16)
        for cy in row(y0 + middle, y1 - middle)[1:-1]:
            self.cut("Cont", x0 + middle, cy, 0.16)
            self.cut("Cont", x1 - middle, cy, 0.16)
        if p_plus:
            layer = self.layout.layer(14, 0)
            for left, bottom, right, top in sides[:2]:
                box = db.DBox(left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
                self.top.shapes(layer).insert(box)
            for left, bottom, right, top in sides[2:]:
                self.top.shapes(layer).insert(db.DBox(left - 0.03, bottom, right + 0.03, top))
        else:
            m = well_margin
            self.rect("NWell", x0 - m, y0 - m, x1 + m, y1 + m)
