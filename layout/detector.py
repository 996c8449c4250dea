import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "m1": (8, 0),
    "m2": (10, 0),
    "m3": (30, 0),
    "m4": (50, 0),
    "m5": (67, 0),
    "tm1": (126, 0),
    "nwell": (31, 0),
    "psd": (14, 0),
}

STACK = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1"}


def um(value):
    return "%gu" % value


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
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer[layer]).insert(box)
        return box

    def horizontal(self, layer, y, x1, x2, width=0.24):
        return self.rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vertical(self, layer, x, y1, y2, width=0.24):
        return self.rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def place(self, name, params, x, y):
        pcell = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DVector(x, y))))
        return pcell

    def boxes(self, pcell, layer, x, y):
        region = db.Region(pcell.begin_shapes_rec(self.layer[layer])).merged()
        found = [p.bbox().to_dtype(self.layout.dbu).moved(x, y) for p in region.each()]
        return sorted(found, key=lambda b: (b.left, b.bottom))

    def via(self, x, y, bottom, top, columns=1, rows=1):
        params = {"b_layer": STACK[bottom], "t_layer": STACK[top], "vn_columns": columns, "vn_rows": rows}
        self.place("via_stack", params, x, y)
        # the landings inside a stack are below the minimum metal area
        names = list(STACK)
        for layer in names[names.index(bottom) + 1:names.index(top)]:
            if layer in ("m2", "m3", "m4"):
                self.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def mos(self, kind, w, l, x, y, ng=1):
        pcell = self.place(kind, {"w": um(w), "l": um(l), "ng": ng}, x, y)
        active = db.DBox()
        for box in self.boxes(pcell, "activ", x, y):
            active += box
        return Device(self.boxes(pcell, "m1", x, y), self.boxes(pcell, "poly", x, y), active)

    def head(self, dev, side="top", shift=0.0):
        # gate contacts on one end of every finger, joined in metal1
        sign = 1 if side == "top" else -1
        edge = dev.active.top if side == "top" else dev.active.bottom
        centers = [g.center().x + shift for g in dev.gates]
        left = min(min(g.left for g in dev.gates), centers[0] - 0.2)
        right = max(max(g.right for g in dev.gates), centers[-1] + 0.2)
        self.rect("poly", left, edge + sign * 0.07, right, edge + sign * 0.55)
        for c in centers:
            self.rect("cont", c - 0.08, edge + sign * 0.25, c + 0.08, edge + sign * 0.41)
        return self.rect("m1", centers[0] - 0.2, edge + sign * 0.2, centers[-1] + 0.2, edge + sign * 0.46)

    def extend(self, dev, index, y):
        strip = dev.strips[index]
        return self.rect("m1", strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))

    def strip_via(self, dev, index, y):
        self.via(dev.strip_x(index), y, "m1", "m2")

    def ptap(self, x, y, w, l):
        pcell = self.place("ptap1", {"w": um(w), "l": um(l)}, x, y)
        return self.boxes(pcell, "m1", x, y)[0]

    def ntap(self, x1, y1, x2, y2):
        # drawn here because the kit's ntap1 adds nBuLay
        self.rect("activ", x1, y1, x2, y2)
        self.rect("nwell", x1 - 0.31, y1 - 0.31, x2 + 0.31, y2 + 0.31)
        columns = max(1, int((x2 - x1 - 0.14 + 0.18) / 0.34 + 1e-6))
        rows = max(1, int((y2 - y1 - 0.14 + 0.18) / 0.34 + 1e-6))
        x0 = (x1 + x2) / 2 - (columns * 0.34 - 0.18) / 2
        y0 = (y1 + y2) / 2 - (rows * 0.34 - 0.18) / 2
        for i in range(columns):
            for j in range(rows):
                cx = round(x0 + i * 0.34, 3)
                cy = round(y0 + j * 0.34, 3)
                self.rect("cont", cx, cy, cx + 0.16, cy + 0.16)
        return self.rect("m1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)

    def rhigh(self, l, b, x, y):
        pcell = self.place("rhigh", {"w": "0.5u", "l": um(l), "b": b, "ps": "0.18u"}, x, y)
        return self.boxes(pcell, "m1", x, y)


def draw(layout, cell):
    pen = Pen(layout, cell)
    ports = {}

    # resistor array
    # stripes of 49.49 um (49.41 um with seven bends) give the kit's model 200 um and 400 um.
    # magic reads the bends 0.75 and 0.9 percent longer, inside the lvs tolerance.
    array_x, array_y, pitch = 1.0, 46.0, 3.4
    xrg_pads = pen.rhigh(49.41, 7, array_x, array_y)
    order = ["dummy", "XR4", "XR3", "XR5", "XR6", "XR7", "XR2", "XR8", "XR9", "XR1", "XR10", "dummy",
             "XRB1", "XRB2", "XRB3", "XRB4", "XRB5", "XRB6"]
    unit_x = array_x + 6.12
    pads = [pen.rhigh(49.49, 3, unit_x + pitch * p, array_y) for p in range(len(order))]

    def pad_x(p, side):
        return pads[p][0 if side == "L" else 1].center().x

    pad_y = array_y - 0.41
    for p in [1, 3, 4, 7, 12, 13, 14, 15, 16]:
        pen.rect("m1", pads[p][1].left, pad_y, pads[p + 1][0].right, array_y - 0.17)
    for p in [0, 11]:
        pen.rect("m1", pads[p][0].left, pad_y, pads[p][1].right, array_y - 0.17)

    # divider tracks
    upper, lower = array_y - 1.5, array_y - 2.2
    for track, a, b in [(upper, (1, "L"), (3, "L")), (upper, (5, "R"), (7, "L")), (upper, (8, "R"), (10, "L")),
                        (lower, (2, "R"), (6, "L")), (lower, (6, "R"), (9, "L"))]:
        xa, xb = pad_x(*a), pad_x(*b)
        for x in (xa, xb):
            pen.vertical("m1", x, pad_y, track, 0.2)
            pen.via(x, track, "m1", "m2")
        pen.horizontal("m2", track, xa, xb)

    # array exits
    exit_y = 42.4
    x_tap = (pad_x(1, "R") + pad_x(2, "L")) / 2
    x_mirror, x_out1 = xrg_pads[0].center().x, xrg_pads[1].center().x
    x_vout, x_pbias = pad_x(10, "R"), pad_x(12, "L")
    x_bot, x_bbot = pad_x(9, "R"), pad_x(17, "R")
    pen.vertical("m1", x_tap, pad_y, exit_y, 0.2)
    pen.via(x_tap, exit_y, "m1", "tm1")
    for x in (x_mirror, x_out1, x_vout, x_pbias):
        pen.vertical("m1", x, pad_y, exit_y, 0.2)
        pen.via(x, exit_y, "m1", "m3")

    # lead capacitor
    cap_x, cap_y = 7.6, 33.6
    pen.place("cmim", {"w": "7u", "l": "7u"}, cap_x, cap_y)
    pen.rect("tm1", x_tap - 0.82, cap_y + 6.0, x_tap + 0.82, exit_y)

    # substrate strap and dummies
    vss_y = 32.2
    pen.horizontal("m2", vss_y, 0.45, 67.3, 0.5)
    for p in [0, 11]:
        pen.vertical("m1", pad_x(p, "L"), pad_y, vss_y, 0.2)
        pen.via(pad_x(p, "L"), vss_y, "m1", "m2")

    # divider and bias switches
    xndiv = pen.mos("nmos", 4, 0.13, x_bot - 0.66, 34.0, ng=2)
    xnbias = pen.mos("nmos", 1, 0.13, x_bbot - 0.66, 34.0)
    en_y = pen.head(xndiv, "bottom").center().y
    pen.head(xnbias, "bottom")
    pen.vertical("m1", x_bot, pad_y, xndiv.strips[1].top, 0.2)
    pen.vertical("m1", x_bbot, pad_y, xnbias.strips[1].top, 0.2)
    for dev, index, x in [(xndiv, 0, xndiv.active.left - 1.15), (xndiv, 2, xndiv.active.right + 0.35),
                          (xnbias, 0, xnbias.active.left - 1.15)]:
        tie = pen.ptap(x, 34.0, 0.8, 1.0)
        pen.rect("m1", min(tie.left, dev.strips[index].left), 34.3, max(tie.right, dev.strips[index].right), 34.7)
        pen.vertical("m1", tie.center().x, 34.5, vss_y, 0.3)
        pen.via(tie.center().x, vss_y, "m1", "m2")
    pen.via(x_bot, en_y, "m1", "m2")
    pen.via(xnbias.gate_x(), en_y, "m1", "m2")
    pen.horizontal("m2", en_y, x_bot, 67.8)

    # supply rails
    edge_x = 67.8
    pen.rect("m1", 0.2, 0.4, edge_x, 3.8)
    pen.ptap(0.8, 3.0, 66.4, 0.8)
    ports["VSS"] = pen.rect("m2", 0.2, 0.4, 6.2, 4.4)
    pen.via(3.2, 2.2, "m1", "m2", 8, 5)
    pen.vertical("m3", 0.45, 2.2, vss_y, 0.5)
    pen.via(0.45, 2.2, "m2", "m3")
    pen.via(0.45, vss_y, "m2", "m3")
    pen.rect("m2", 0.2, 27.0, edge_x - 1.0, 31.0)
    ports["VOUT"] = db.DBox(0.2, 27.0, 6.2, 31.0)
    pen.rect("m5", cap_x - 0.6, 29.0, cap_x + 7.6, cap_y)
    for x in (cap_x + 0.9, cap_x + 2.6, cap_x + 4.3):
        pen.via(x, 29.6, "m2", "m5", 2, 2)
    pen.vertical("m3", x_vout, exit_y, 29.0)
    pen.via(x_vout, 29.0, "m2", "m3")

    # input pair, dummy abba dummy
    pair_x, pair_y = 2.5, 12.8
    pair = [pen.mos("pmos", 5, 2, pair_x + 3.3 * i, pair_y) for i in range(6)]
    y_tail, y_mirror, y_out1 = 13.8, 15.3, 16.8
    for i, dev in enumerate(pair):
        pen.strip_via(dev, 0, y_tail)
        pen.strip_via(dev, 1, {0: y_tail, 5: y_tail, 1: y_mirror, 4: y_mirror}.get(i, y_out1))
    for i in (0, 5):
        strap = pen.head(pair[i], "top")
        pen.extend(pair[i], 0, strap.top)
        pen.extend(pair[i], 1, strap.top)
        pen.rect("m1", pair[i].strips[0].left, strap.bottom, pair[i].strips[1].right, strap.top)
    tap_strap = pen.head(pair[1], "top")
    pen.head(pair[4], "top")
    pen.rect("m1", pair[1].gate_x() - 0.2, tap_strap.bottom, pair[4].gate_x() + 0.2, tap_strap.top)
    vref_strap = pen.head(pair[2], "bottom")
    pen.head(pair[3], "bottom")
    pen.rect("m1", pair[2].gate_x() - 0.2, vref_strap.bottom, pair[3].gate_x() + 0.2, vref_strap.top)
    pen.vertical("m3", x_tap, exit_y, tap_strap.center().y)
    pen.via(x_tap, tap_strap.center().y, "m1", "m3")

    # hysteresis devices
    xph = pen.mos("pmos", 0.7, 2, 22.6, y_out1 - 0.35)
    xphs = pen.mos("pmos", 1, 0.13, 26.0, y_tail - 0.5)
    pen.strip_via(xph, 0, y_out1)
    pen.strip_via(xphs, 1, y_tail)
    xph_gate = pen.head(xph, "bottom")
    detb_head = pen.head(xphs, "top")
    pen.extend(xph, 1, y_tail + 0.1)
    pen.rect("m1", xph.strips[1].left, y_tail, xphs.strips[0].right, y_tail + 0.2)

    # tail well
    pen.rect("psd", pair_x - 0.18, pair_y - 0.3, pair[5].active.right + 0.18, pair_y + 5.3)
    pen.ntap(1.3, pair_y, 1.9, pair_y + 5)
    pen.via(1.6, y_tail, "m1", "m2")
    pen.ntap(22.8, 14.6, 24.8, 15.2)
    pen.via(23.3, 14.9, "m1", "m2")
    pen.vertical("m2", 23.3, 14.9, y_tail)
    pen.rect("nwell", 1.0, 12.2, 27.2, 18.2)

    pen.horizontal("m2", y_tail, 1.6, 32.13)
    pen.horizontal("m2", y_mirror, x_mirror, pair[4].strip_x(1))
    pen.horizontal("m2", y_out1, x_out1, xph.strip_x(0))
    pen.vertical("m3", x_mirror, exit_y, y_mirror)
    pen.via(x_mirror, y_mirror, "m2", "m3")
    pen.vertical("m3", x_out1, exit_y, y_out1)
    pen.via(x_out1, y_out1, "m2", "m3")

    # nmos loads, dummy abba dummy
    loads = [pen.mos("nmos", 3.15, 6.3, 1.5 + 7.48 * i, 5.0) for i in range(6)]
    y_load_mirror, y_load_out1 = 7.3, 6.0
    for i, dev in enumerate(loads):
        pen.extend(dev, 0, 3.6)
        if i in (0, 5):
            pen.extend(dev, 1, 3.6)
            strap = pen.head(dev, "top")
            pen.extend(dev, 0, strap.top)
            pen.extend(dev, 1, strap.top)
            pen.rect("m1", dev.strips[0].left, strap.bottom, dev.strips[1].right, strap.top)
        else:
            pen.strip_via(dev, 1, y_load_mirror if i in (1, 4) else y_load_out1)
    gate_strap = pen.head(loads[1], "top")
    for i in (2, 3, 4):
        pen.head(loads[i], "top")
    pen.rect("m1", loads[1].gate_x() - 0.2, gate_strap.bottom, loads[4].gate_x() + 0.2, gate_strap.top)
    pen.via(20.0, gate_strap.center().y, "m1", "m2")
    pen.vertical("m2", 20.0, gate_strap.center().y, y_load_mirror)
    pen.horizontal("m2", y_load_mirror, loads[1].strip_x(1), loads[4].strip_x(1))
    pen.horizontal("m2", y_load_out1, 20.5, loads[3].strip_x(1))
    pen.vertical("m3", 17.0, y_load_mirror, y_mirror)
    pen.via(17.0, y_load_mirror, "m2", "m3")
    pen.via(17.0, y_mirror, "m2", "m3")
    pen.vertical("m3", 20.5, y_load_out1, y_out1)
    pen.via(20.5, y_load_out1, "m2", "m3")
    pen.via(20.5, y_out1, "m2", "m3")

    # pbias mirror rows: xpt and xpt2 in halves, then xp6 and xpb
    block_x = 29.6
    row_y = [23.4, 20.0, 16.6]
    rows = []
    for y, fingers in zip(row_y, (6, 6, 5)):
        first = pen.mos("pmos", fingers, 2, block_x, y, ng=fingers)
        second = pen.mos("pmos", 5, 2, block_x + 15.2, y, ng=5)
        for dev in (first, second):
            for i in range(len(dev.strips)):
                if i % 2 == 0:
                    pen.strip_via(dev, i, y + 0.5)
                else:
                    pen.extend(dev, i, y - 0.6)
            drains = dev.strips[1::2]
            pen.rect("m1", drains[0].left, y - 0.6, drains[-1].right, y - 0.36)
            strap = pen.head(dev, "top")
        pen.rect("m1", first.gate_x(0) - 0.2, strap.bottom, second.gate_x(-1) + 0.2, strap.top)
        pen.horizontal("m2", y + 0.5, first.strip_x(0), second.strip_x(-1))
        pen.rect("psd", first.active.left - 0.18, y - 0.3, second.active.right + 0.18, y + 1.3)
        rows.append((first, second, strap.center().y, y - 0.48))
    pen.ntap(block_x + 0.2, 25.2, block_x + 27.2, 25.8)
    pen.rect("nwell", 29.2, 16.2, 57.4, 26.2)
    for x in (36.0, 52.0):
        pen.vertical("m3", x, 28.0, row_y[2] + 0.5)
        pen.via(x, 28.0, "m2", "m3")
        pen.via(x, 25.5, "m1", "m3")
        for y in row_y:
            pen.via(x, y + 0.5, "m2", "m3")

    # pbias spine
    pen.vertical("m3", x_pbias, exit_y, rows[2][3])
    for row in rows:
        pen.via(x_pbias, row[2], "m1", "m3")
    pen.via(x_pbias, rows[2][3], "m1", "m3")

    # tail from xpt
    x_tail = rows[0][0].strip_x(1)
    pen.vertical("m3", x_tail, y_tail, rows[0][3])
    pen.via(x_tail, y_tail, "m2", "m3")
    for row in rows[:2]:
        pen.via(x_tail, row[3], "m1", "m3")

    # second stage pmos, tail2 well
    xp4 = pen.mos("pmos", 2, 1, 47.4, 11.8)
    xp3 = pen.mos("pmos", 2, 1, 49.8, 11.8)
    y_tail2 = 13.3
    for dev in (xp4, xp3):
        pen.head(dev, "bottom")
        pen.strip_via(dev, 0, y_tail2)
        pen.via(dev.strip_x(1), 12.3, "m1", "m3")
    pen.ntap(52.2, 11.8, 52.8, 13.8)
    pen.via(52.5, y_tail2, "m1", "m2")
    pen.rect("nwell", 47.0, 11.4, 53.4, 14.2)
    x_tail2 = rows[0][1].strip_x(-1)
    pen.horizontal("m2", y_tail2, xp4.strip_x(0), x_tail2)
    pen.vertical("m3", x_tail2, y_tail2, rows[0][3])
    pen.via(x_tail2, y_tail2, "m2", "m3")
    for row in rows[:2]:
        pen.via(x_tail2, row[3], "m1", "m3")

    # first stage outputs to the second stage
    y_gate2 = xp4.active.bottom - 0.33
    for x_from, y_from, dev in ((loads[4].strip_x(1), y_load_mirror, xp4), (loads[3].strip_x(1), y_load_out1, xp3)):
        pen.via(x_from, y_from, "m2", "m4")
        pen.horizontal("m4", y_from, x_from, dev.gate_x())
        pen.vertical("m4", dev.gate_x(), y_from, y_gate2)
        pen.via(dev.gate_x(), y_gate2, "m1", "m4")

    # second and third stage nmos
    xn4 = pen.mos("nmos", 1, 2, 46.4, 5.0)
    xn3 = pen.mos("nmos", 1, 2, 49.8, 5.0)
    xn5 = pen.mos("nmos", 0.5, 1, 53.0, 5.0)
    for dev in (xn4, xn3, xn5):
        pen.extend(dev, 0, 3.6)
    sense2 = pen.head(xn4, "top")
    pen.head(xn3, "top")
    pen.extend(xn3, 1, sense2.top)
    pen.rect("m1", xn4.gate_x() - 0.2, sense2.bottom, xn3.strips[1].right, sense2.top)
    pen.via(xp3.strip_x(1), sense2.center().y, "m1", "m3")
    pen.vertical("m3", xp3.strip_x(1), sense2.center().y, 12.3)
    pen.via(xp4.strip_x(1), 5.5, "m1", "m3")
    pen.vertical("m3", xp4.strip_x(1), 5.5, 12.3)
    out2_head = pen.head(xn5, "top")
    pen.via(xn5.gate_x(), out2_head.center().y, "m1", "m2")
    pen.horizontal("m2", 5.5, xp4.strip_x(1), xn5.gate_x())
    pen.rect("m2", xn5.gate_x() - 0.145, 5.38, xn5.gate_x() + 0.145, out2_head.center().y + 0.1)

    # output logic nmos
    # short gates get their contact beside the channel, so every pin has its own metal1 column
    xnn3 = pen.mos("nmos", 0.5, 0.13, 55.2, 5.0)
    xnn2 = pen.mos("nmos", 0.5, 0.13, 56.4, 5.0)
    xnn1 = pen.mos("nmos", 0.5, 0.13, 57.6, 5.0)
    xni = pen.mos("nmos", 0.5, 0.13, 58.8, 5.0)
    xnd = pen.mos("nmos", 0.5, 0.5, 60.2, 5.0)
    xnu = pen.mos("nmos", 0.15, 2, 62.0, 5.0)
    heads = {}
    for dev in (xnn3, xnn2, xnn1, xni):
        pen.extend(dev, 0, 3.6)
        heads[dev] = pen.head(dev, "top", shift=-0.3)
    pen.extend(xnd, 0, 3.6)
    lows = pen.head(xnd, "top")
    pen.extend(xnd, 1, lows.top)
    pen.rect("m1", lows.left, lows.bottom, xnd.strips[1].right, lows.top)
    pen.rect("m1", xnd.strips[1].left, 5.05, xnu.strips[0].right, 5.25)
    xnu_gate = pen.head(xnu, "top")
    pen.extend(xn5, 1, heads[xnn3].top)
    pen.rect("m1", xn5.strips[1].left, heads[xnn3].bottom, heads[xnn3].right, heads[xnn3].top)

    y_det, y_enb, y_low, y_detb, y_out3, y_vlogic = 7.0, 7.6, 8.2, 8.8, 9.4, 10.0
    columns = [
        (xn5.strip_x(1), xn5.strips[1].top, y_out3),
        (xnn3.strip_x(1), 5.25, y_det),
        (heads[xnn2].center().x, heads[xnn2].top, y_low),
        (xnn2.strip_x(1), 5.25, y_det),
        (heads[xnn1].center().x, heads[xnn1].top, y_enb),
        (xnn1.strip_x(1), 5.25, y_det),
        (heads[xni].center().x, heads[xni].top, y_det),
        (xni.strip_x(1), 5.25, y_detb),
        (xnu.gate_x(), xnu_gate.top, y_vlogic),
        (xnu.strip_x(1), 5.15, y_low),
    ]
    for x, y_from, track in columns:
        pen.vertical("m1", x, y_from, track, 0.2)
        pen.via(x, track, "m1", "m2")

    # output logic pmos
    xpi = pen.mos("pmos", 1, 0.13, 59.8, 12.2)
    xpn1 = pen.mos("pmos", 1, 0.13, 61.1, 12.2)
    xpn2 = pen.mos("pmos", 1, 0.13, 62.4, 12.2)
    xpn3 = pen.mos("pmos", 1, 0.13, 63.7, 12.2)
    logic_heads = [pen.head(dev, "top", shift=-0.3) for dev in (xpi, xpn1, xpn2, xpn3)]
    x_det, x_enb, x_low, x_out3 = [h.center().x for h in logic_heads]
    pen.rect("m1", xpn1.strips[1].left, 12.6, xpn2.strips[0].right, 12.8)
    pen.rect("m1", xpn2.strips[1].left, 12.6, xpn3.strips[0].right, 12.8)
    y_vbus = 12.4
    pen.ntap(65.4, 12.2, 66.0, 13.2)
    for x in (xpi.strip_x(0), xpn1.strip_x(0), 65.7):
        pen.via(x, y_vbus, "m1", "m2")
    pen.horizontal("m2", y_vbus, xpi.strip_x(0), 65.9)
    pen.rect("nwell", 59.4, 11.85, 66.35, 13.55)
    pen.rect("psd", xpi.active.left - 0.18, 11.9, xpn3.active.right + 0.18, 13.5)

    # lockout pmos, en well
    xpu = pen.mos("pmos", 0.15, 2, x_low - 2.59, 19.0)
    xpu_gate = pen.head(xpu, "top")
    pen.ntap(64.0, 18.85, 64.6, 19.45)
    pen.rect("nwell", 59.5, 18.4, 65.0, 20.0)

    # det
    pen.horizontal("m2", y_det, xnn3.strip_x(1), x_det)
    pen.vertical("m3", x_det, y_det, logic_heads[0].center().y)
    pen.via(x_det, y_det, "m2", "m3")
    pen.via(x_det, logic_heads[0].center().y, "m1", "m3")
    pen.via(x_det, 11.1, "m2", "m3")
    pen.horizontal("m2", 11.1, x_det, xpn3.strip_x(1))
    pen.extend(xpn3, 1, 11.1)
    pen.via(xpn3.strip_x(1), 11.1, "m1", "m2")

    # enb
    pen.horizontal("m2", y_enb, heads[xnn1].center().x, 61.5)
    pen.vertical("m3", x_enb, y_enb, logic_heads[1].center().y)
    pen.via(x_enb, y_enb, "m2", "m3")
    pen.via(x_enb, logic_heads[1].center().y, "m1", "m3")

    # low
    pen.horizontal("m2", y_low, heads[xnn2].center().x, xnu.strip_x(1))
    pen.extend(xpu, 1, 18.6)
    pen.vertical("m3", x_low, y_low, 18.6)
    pen.via(x_low, y_low, "m2", "m3")
    pen.via(x_low, logic_heads[2].center().y, "m1", "m3")
    pen.via(x_low, 18.6, "m1", "m3")

    # detb
    x_detb = xpi.strip_x(1)
    pen.horizontal("m2", y_detb, xni.strip_x(1), x_detb)
    pen.extend(xpi, 1, 11.7)
    pen.vertical("m3", x_detb, y_detb, 14.63)
    pen.via(x_detb, y_detb, "m2", "m3")
    pen.via(x_detb, 11.7, "m1", "m3")
    pen.via(x_detb, 14.63, "m3", "m4")
    pen.via(xphs.gate_x(), detb_head.center().y, "m1", "m4")
    pen.horizontal("m4", 14.63, xphs.gate_x(), x_detb)
    pen.vertical("m4", xphs.gate_x(), 14.63, detb_head.center().y)

    # out3
    pen.horizontal("m2", y_out3, xn5.strip_x(1), x_out3)
    pen.vertical("m3", x_out3, y_out3, 16.12)
    pen.via(x_out3, y_out3, "m2", "m3")
    pen.via(x_out3, logic_heads[3].center().y, "m1", "m3")
    pen.via(x_out3, 16.12, "m3", "m4")
    pen.via(41.0, rows[2][3], "m1", "m4")
    pen.horizontal("m4", rows[2][3], 41.0, x_out3)

    # vout to the logic
    pen.horizontal("m2", y_vlogic, xnu.gate_x(), 65.9)
    pen.vertical("m3", 65.9, y_vlogic, 28.0)
    for y in (y_vlogic, y_vbus, 28.0):
        pen.via(65.9, y, "m2", "m3")
    pen.rect("m1", xpu_gate.left, xpu_gate.bottom, xpu_gate.right, 20.1)
    pen.via(xpu.gate_x(), 20.0, "m1", "m3")
    pen.vertical("m3", xpu.gate_x(), 20.0, 28.0)
    pen.via(xpu.gate_x(), 28.0, "m2", "m3")

    # en to the lockout
    x_en = 67.3
    pen.vertical("m3", x_en, en_y, 19.15)
    pen.via(x_en, en_y, "m2", "m3")
    pen.via(x_en, 19.15, "m2", "m3")
    pen.horizontal("m2", 19.15, xpu.strip_x(0), x_en)
    pen.via(xpu.strip_x(0), 19.15, "m1", "m2")
    pen.rect("m1", xpu.strip_x(0) - 0.15, 18.9, xpu.strip_x(0) + 0.15, 19.4)
    pen.via(64.3, 19.15, "m1", "m2")

    # vref
    x_vref = (pair[2].gate_x() + pair[3].gate_x()) / 2
    pen.vertical("m3", x_vref, 1.4, vref_strap.center().y)
    pen.via(x_vref, vref_strap.center().y, "m1", "m3")
    pen.via(x_vref, 10.3, "m3", "m4")
    pen.horizontal("m4", 10.3, x_vref, xph.gate_x())
    pen.vertical("m4", xph.gate_x(), 10.3, xph_gate.center().y)
    pen.via(xph.gate_x(), xph_gate.center().y, "m1", "m4")

    # signal ports
    ports["VREF"] = pen.rect("m2", x_vref - 1.0, 0.4, x_vref + 1.0, 2.4)
    pen.via(x_vref, 1.4, "m2", "m3")
    ports["DET"] = pen.rect("m2", 57.0, 0.4, 59.0, 2.4)
    pen.vertical("m2", 58.0, 2.4, y_det, 0.3)
    ports["ENB"] = pen.rect("m2", 60.5, 0.4, 62.5, 2.4)
    pen.vertical("m2", 61.5, 2.4, y_enb, 0.3)

    # origin at the lower left corner
    bbox = cell.dbbox()
    ports["EN"] = pen.rect("m2", edge_x - 2.0, en_y - 1.0, bbox.right, en_y + 1.0)
    shift = db.DTrans(db.DVector(-bbox.left, -bbox.bottom))
    cell.transform(shift)
    return {name: box.transformed(shift) for name, box in ports.items()}
