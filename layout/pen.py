import math

import klayout.db as db

LIBRARY = "SG13_dev"
LAYERS = {
    "activ": (1, 0), "nwell": (31, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
}
METALS = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1"}
VIAS = ["v1", "v2", "v3", "v4", "tv1"]


def um(value):
    return f"{value:g}u"


class Device:
    def __init__(self, strips, gates, active):
        self.strips = strips
        self.gates = gates
        self.active = active

    def strip_x(self, index):
        return self.strips[index].center().x

    def gate_x(self, index=0):
        return self.gates[index].center().x


class Pen:
    # flip is the width of a cell drawn mirrored, x becoming flip - x
    def __init__(self, layout, cell, flip=None):
        self.layout = layout
        self.cell = cell
        self.flip = flip

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = min(x1, x2), max(x1, x2)
        if self.flip:
            x1, x2 = self.flip - x2, self.flip - x1
        box = db.DBox(x1, min(y1, y2), x2, max(y1, y2))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def horizontal(self, layer, y, x1, x2, width=0.24):
        return self.rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vertical(self, layer, x, y1, y2, width=0.24):
        return self.rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def place(self, name, x, y, **params):
        device = self.layout.create_cell(name, LIBRARY, params)
        if self.flip:
            trans = db.DTrans(db.DTrans.M90, db.DVector(self.flip - x, y))
        else:
            trans = db.DTrans(db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(device.cell_index(), trans))
        return device

    def boxes(self, device, layer, x, y):
        region = db.Region(device.begin_shapes_rec(self.layer(layer))).merged()
        found = [polygon.bbox().to_dtype(self.layout.dbu).moved(x, y) for polygon in region.each()]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def grid(self, layer, x1, y1, x2, y2, size=0.19, space=0.29, margin=0.06):
        columns = max(1, math.floor((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6))
        rows = max(1, math.floor((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6))
        left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
        bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
        cuts = []
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                cuts.append(self.rect(layer, x, y, x + size, y + size))
        return cuts

    def stack(self, x1, y1, x2, y2, low, high):
        names = list(METALS)
        first, last = names.index(low), names.index(high)
        for metal in names[first:last + 1]:
            self.rect(metal, x1, y1, x2, y2)
        for via in VIAS[first:last]:
            self.grid(via, x1, y1, x2, y2)

    def via(self, x, y, bottom, top, columns=1, rows=1):
        self.place("via_stack", x, y, b_layer=METALS[bottom], t_layer=METALS[top], vn_columns=columns, vn_rows=rows)
        # the landings inside a stack are below the minimum metal area
        names = list(METALS)
        for layer in names[names.index(bottom) + 1:names.index(top)]:
            if layer in ("m2", "m3", "m4"):
                self.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def mos(self, kind, w, l, x, y, ng=1):
        device = self.place(kind, x, y, w=um(w), l=um(l), ng=ng)
        active = db.DBox()
        for box in self.boxes(device, "activ", x, y):
            active += box
        return Device(self.boxes(device, "m1", x, y), self.boxes(device, "poly", x, y), active)

    def head(self, device, side="top", shift=0.0):
        # gate contacts on one end of every finger, joined in metal1
        sign = 1 if side == "top" else -1
        edge = device.active.top if side == "top" else device.active.bottom
        centers = [gate.center().x + shift for gate in device.gates]
        left = min(min(gate.left for gate in device.gates), centers[0] - 0.2)
        right = max(max(gate.right for gate in device.gates), centers[-1] + 0.2)
        self.rect("poly", left, edge + sign * 0.07, right, edge + sign * 0.55)
        for center in centers:
            self.rect("cont", center - 0.08, edge + sign * 0.25, center + 0.08, edge + sign * 0.41)
        return self.rect("m1", centers[0] - 0.2, edge + sign * 0.2, centers[-1] + 0.2, edge + sign * 0.46)

    def extend(self, device, index, y):
        strip = device.strips[index]
        return self.rect("m1", strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))

    def strip_via(self, device, index, y):
        self.via(device.strip_x(index), y, "m1", "m2")

    def ptap(self, x, y, w, l):
        device = self.place("ptap1", x, y, w=um(w), l=um(l))
        return self.boxes(device, "m1", x, y)[0]

    def ntap(self, x1, y1, x2, y2):
        # drawn here because the kit's ntap1 adds nBuLay
        self.rect("activ", x1, y1, x2, y2)
        self.rect("nwell", x1 - 0.31, y1 - 0.31, x2 + 0.31, y2 + 0.31)
        self.grid("cont", x1, y1, x2, y2, size=0.16, space=0.18, margin=0.07)
        return self.rect("m1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)
