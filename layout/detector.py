import klayout.db as db

from pen import Pen, um


def rhigh(pen, l, b, x, y):
    device = pen.place("rhigh", x, y, w="0.5u", l=um(l), b=b, ps="0.18u")
    return pen.boxes(device, "m1", x, y)


def draw(layout, cell):
    pen = Pen(layout, cell)
    ports = {}

    # resistor array
    # stripes of 49.49 um (49.41 um with seven bends) give the kit's model 200 um and 400 um.
    # magic reads the bends 0.75 and 0.9 percent longer, inside the lvs tolerance.
    array_x, array_y, pitch = 1.0, 46.0, 3.4
    xrg_pads = rhigh(pen, 49.41, 7, array_x, array_y)
    order = ["dummy", "XR4", "XR3", "XR5", "XR6", "XR7", "XR2", "XR8", "XR9", "XR1", "XR10", "dummy",
             "XRB1", "XRB2", "XRB3", "XRB4", "XRB5", "XRB6"]
    unit_x = array_x + 6.12
    pads = [rhigh(pen, 49.49, 3, unit_x + pitch * p, array_y) for p in range(len(order))]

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
    x_dtop, x_pbias = pad_x(10, "R"), pad_x(12, "L")
    x_ground, x_foot = pad_x(9, "R"), pad_x(17, "R")
    pen.vertical("m1", x_tap, pad_y, exit_y, 0.2)
    pen.via(x_tap, exit_y, "m1", "tm1")
    for x in (x_mirror, x_out1, x_pbias):
        pen.vertical("m1", x, pad_y, exit_y, 0.2)
        pen.via(x, exit_y, "m1", "m3")

    # lead capacitors, tap on both top plates
    cap_x, cap_y = 7.6, 33.6
    pen.place("cmim", cap_x, cap_y, w="3.5u", l="3.5u")
    pen.place("cmim", cap_x + 5.4, cap_y, w="5.9u", l="5.9u")
    pen.rect("tm1", cap_x + 2.4, 34.5, cap_x + 6.4, 36.14)
    pen.rect("tm1", x_tap - 0.82, 34.5, x_tap + 0.82, exit_y)

    # substrate strap, dummies and the feet of the divider and bias chain
    vss_y = 32.2
    pen.horizontal("m2", vss_y, 0.45, 67.3, 0.5)
    for x in (pad_x(0, "L"), pad_x(11, "L"), x_ground, x_foot):
        pen.vertical("m1", x, pad_y, vss_y, 0.2)
        pen.via(x, vss_y, "m1", "m2")

    # divider switch in its own well, drain on the bottom plate of xclead
    xpdiv = pen.mos("pmos", 4, 0.13, x_dtop - 0.66, 35.0)
    xpdiv_gate = pen.head(xpdiv, "bottom")
    pen.vertical("m1", x_dtop, pad_y, xpdiv.strips[1].top, 0.2)
    well_tie = pen.ntap(41.3, 35.5, 41.9, 38.5)
    pen.rect("m1", well_tie.right - 0.1, 37.0, xpdiv.strips[0].right, 37.4)
    pen.rect("nwell", 40.99, 34.69, xpdiv.active.right + 0.31, 39.31)
    pen.via(xpdiv.strip_x(0), 36.0, "m1", "m3")
    pen.vertical("m3", xpdiv.strip_x(0), 36.0, 29.0)
    pen.via(xpdiv.strip_x(0), 29.0, "m2", "m3")
    pen.via(x_dtop, 39.5, "m1", "m5")
    pen.rect("m5", cap_x + 11.4, 39.0, x_dtop + 0.3, 40.0)

    # supply rails
    edge_x, en_y = 67.8, 33.67
    pen.rect("m1", 0.2, 0.4, edge_x, 3.8)
    pen.ptap(0.8, 3.0, 66.4, 0.8)
    ports["VSS"] = pen.rect("m2", 0.2, 0.4, 6.2, 4.4)
    pen.via(3.2, 2.2, "m1", "m2", 8, 5)
    pen.vertical("m3", 0.45, 2.2, vss_y, 0.5)
    pen.via(0.45, 2.2, "m2", "m3")
    pen.via(0.45, vss_y, "m2", "m3")
    pen.rect("m2", 0.2, 27.0, edge_x - 1.0, 31.0)
    ports["VOUT"] = db.DBox(0.2, 27.0, 6.2, 31.0)
    pen.rect("m5", cap_x - 0.6, 29.0, cap_x + 4.1, cap_y)
    for x in (cap_x + 0.9, cap_x + 2.6):
        pen.via(x, 29.6, "m2", "m5", 2, 2)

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

    # well tie on vout, sources on vdet
    pen.ntap(2.6, 25.2, block_x + 27.2, 25.8)
    pen.rect("nwell", 29.2, 16.2, 57.4, 26.2)
    for x in (36.0, 52.0):
        pen.vertical("m1", x, 25.5, 27.4, 0.3)
        pen.via(x, 27.3, "m1", "m2")
        pen.vertical("m3", x, row_y[0] + 0.5, row_y[2] + 0.5)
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
    # xpn1 has its gate contact over the drain, so its source strip can rise to vdet
    # above the row. the vout strap below passes that strip without a via.
    logic_heads = [pen.head(dev, "top", shift=0.3 if dev is xpn1 else -0.3) for dev in (xpi, xpn1, xpn2, xpn3)]
    x_det, x_enb, x_low, x_out3 = [h.center().x for h in logic_heads]
    pen.rect("m1", xpn1.strips[1].left, 12.6, xpn2.strips[0].right, 12.8)
    pen.rect("m1", xpn2.strips[1].left, 12.6, xpn3.strips[0].right, 12.8)
    y_vbus = 12.4
    pen.ntap(65.4, 12.2, 66.0, 13.2)
    for x in (xpi.strip_x(0), 65.7):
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
    pen.horizontal("m2", y_enb, heads[xnn1].center().x, x_enb)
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

    # start hold
    xns = pen.mos("nmos", 0.5, 0.13, 41.9, 9.3)
    x_hold = xns.strip_x(1)
    xpo = pen.mos("pmos", 4, 0.13, 40.34, 11.6)
    pen.extend(xns, 1, 12.2)

    # xns source on the strap of the dummy load
    pen.extend(xns, 0, loads[5].active.top + 0.33)
    enb_head = pen.head(xns, "top", shift=-0.3)

    # xpo in a tongue of the pbias well
    pen.rect("nwell", xpo.active.left - 0.31, xpo.active.bottom - 0.31, xpo.active.right + 0.31, 16.2)
    xpo_gate = pen.head(xpo, "bottom")
    pen.via(xpo.strip_x(1), 12.3, "m1", "m3")
    pen.vertical("m3", xpo.strip_x(1), 12.3, rows[2][3])
    pen.extend(xpo, 0, 13.0)
    pen.via(xpo.strip_x(0), 12.9, "m1", "m2")
    pen.horizontal("m2", 12.9, 36.0, xpo.strip_x(0))
    pen.via(36.0, 12.9, "m2", "m3")
    pen.vertical("m3", 36.0, 12.9, row_y[2] + 0.5)

    # t up to metal5
    pen.via(x_hold, 11.9, "m1", "m5")

    # enb to xns and up to the divider switch
    x_riser = 44.1
    y_hold = enb_head.center().y
    pen.via(enb_head.center().x, y_hold, "m1", "m2")
    pen.horizontal("m2", y_hold, enb_head.center().x, x_enb)
    pen.via(x_enb, y_hold, "m2", "m3")
    pen.via(x_riser, y_hold, "m2", "m3")
    pen.vertical("m3", x_riser, y_hold, xpdiv_gate.center().y)
    pen.rect("m1", xpdiv_gate.left, xpdiv_gate.bottom, x_riser + 0.145, xpdiv_gate.top)
    pen.via(x_riser, xpdiv_gate.center().y, "m1", "m3")

    # comparator rail switch beside the mirror rows
    y_vdet = row_y[0] + 0.5
    xpv = pen.mos("pmos", 2, 0.13, 27.0, 22.4)
    pen.extend(xpv, 0, 27.45)
    pen.via(xpv.strip_x(0), 27.3, "m1", "m2")
    pen.strip_via(xpv, 1, y_vdet)
    xpv_gate = pen.head(xpv, "bottom")
    pen.via(xpv.gate_x(), xpv_gate.center().y, "m1", "m4")
    pen.horizontal("m4", xpv_gate.center().y, xpv.gate_x(), x_riser)
    pen.via(x_riser, xpv_gate.center().y, "m3", "m4")

    # vdet from xpv, xpv in the mirror well
    pen.horizontal("m2", y_vdet, xpv.strip_x(1), rows[0][0].strip_x(0))
    pen.rect("nwell", 2.29, xpv.active.bottom - 0.31, 29.2, 26.2)

    # t over the mirror block in metal5
    pen.vertical("m5", x_hold, 11.9, y_vdet)
    pen.horizontal("m5", y_vdet, x_hold, 53.0)
    pen.vertical("m5", 53.0, y_vdet, 36.0)

    # xps under the vout bus in its own en well, drain below the t column
    # the well edge at 28.04 keeps the kit's 1.8 um between wells on different nets to the mirror well.
    xps = pen.mos("pmos", 0.15, 40, 12.41, 29.55)
    xps_tie = pen.ntap(xps.active.left, 28.35, xps.active.right, 28.95)
    pen.rect("nwell", xps.active.left - 0.31, 28.04, xps.active.right + 0.31, xps.active.top + 0.31)
    x_source = xps.strip_x(0)
    pen.rect("m1", x_source - 0.15, xps_tie.top - 0.1, x_source + 0.15, xps.strips[0].top)
    pen.horizontal("m1", 28.65, xps_tie.right, x_en, 0.3)
    pen.via(x_en, 28.65, "m1", "m3")

    # drain to t between the vout bus and the vss strap
    pen.vertical("m1", xps.strip_x(1), xps.strips[1].bottom, 31.45, 0.3)
    pen.via(xps.strip_x(1), 31.45, "m1", "m5")

    # gate to the vss strap
    xps_gate = pen.head(xps, "top")
    pen.vertical("m1", xps.gate_x(), xps_gate.center().y, vss_y, 0.2)
    pen.via(xps.gate_x(), vss_y, "m1", "m2")

    # vdet to the nor pull-up
    x_nor = xpn1.strip_x(0)
    pen.extend(xpn1, 0, 14.5)
    pen.via(x_nor, 14.3, "m1", "m3")
    pen.vertical("m3", x_nor, 14.3, 18.0)
    pen.via(x_nor, 18.0, "m3", "m4")
    pen.horizontal("m4", 18.0, 52.0, x_nor)
    pen.via(52.0, 18.0, "m3", "m4")

    # ready and ring stop under xct, each pair on one gate column
    y_n, y_p, y_link, y_ready, y_stop, y_in = 33.1, 37.4, 35.0, 34.0, 36.0, 36.6
    xntb = pen.mos("nmos", 0.15, 1, 54.6, y_n)
    xptb = pen.mos("pmos", 0.6, 0.13, 55.335, y_p)
    xnrd = pen.mos("nmos", 0.3, 0.13, 57.0, y_n)
    xprd = pen.mos("pmos", 0.6, 0.13, 57.0, y_p)
    xnq4, xnq3, xnq2, xnq1 = [pen.mos("nmos", 0.5, 0.13, 60.0 + 1.2 * i, y_n) for i in range(4)]
    xpq4, xpq3, xpq2, xpq1 = [pen.mos("pmos", 1, 0.13, 60.0 + 1.2 * i, y_p) for i in range(4)]
    gates = []
    for low, high in ((xntb, xptb), (xnrd, xprd), (xnq4, xpq4), (xnq3, xpq3), (xnq2, xpq2), (xnq1, xpq1)):
        bottom = pen.head(low, "top", shift=0.0 if low is xntb else -0.3)
        top = pen.head(high, "bottom", shift=-0.3)
        pen.vertical("m1", top.center().x, bottom.top, top.bottom, 0.2)
        gates.append(top.center().x)
    x_t, x_tb, x_ready, x_out3_in, _, x_enb_in = gates

    # vss tap on the strap
    stop_tap = pen.ptap(54.4, 31.9, 10.3, 0.6)
    for dev, i in ((xntb, 0), (xnrd, 0), (xnq4, 0), (xnq2, 1), (xnq1, 0)):
        pen.extend(dev, i, stop_tap.top)
    for x in (55.0, 58.0, 62.0, 64.0):
        pen.via(x, vss_y, "m1", "m2")

    # series joins and the stop2 jumper
    for a, b in ((xnq4, xnq3), (xnq3, xnq2)):
        pen.rect("m1", a.strips[1].left, y_n + 0.05, b.strips[0].right, y_n + 0.25)
    for a, b in ((xpq4, xpq3), (xpq3, xpq2), (xpq2, xpq1)):
        pen.rect("m1", a.strips[1].left, y_p + 0.4, b.strips[0].right, y_p + 0.6)
    for dev, i in ((xpq4, 0), (xpq3, 1), (xptb, 0), (xprd, 0)):
        pen.extend(dev, i, y_p + 1.4)
    pen.rect("m1", xpq4.strips[0].left, y_p + 1.2, xpq3.strips[1].right, y_p + 1.4)

    # vdet and vout above the pmos row
    pen.rect("m1", 51.8, y_p + 1.2, xprd.strips[0].right, y_p + 1.4)
    pen.via(52.0, y_p + 1.3, "m1", "m3")
    pen.vertical("m3", 52.0, y_vdet, y_p + 1.3)
    pen.ntap(55.0, 39.2, 66.2, 39.8)
    pen.extend(xpq1, 1, 39.5)
    pen.rect("nwell", 54.69, 36.8, 66.51, 40.11)
    pen.rect("psd", xptb.active.left - 0.18, y_p - 0.3, xpq1.active.right + 0.18, y_p + 1.3)
    pen.via(65.9, 39.5, "m1", "m3")
    pen.vertical("m3", 65.9, 28.0, 39.5)

    # tb and ready
    pen.extend(xntb, 1, y_link + 0.1)
    pen.extend(xptb, 1, y_link - 0.1)
    pen.rect("m1", xptb.strips[1].left, y_link - 0.1, x_tb + 0.1, y_link + 0.1)
    pen.extend(xnrd, 1, y_link + 0.1)
    pen.extend(xprd, 1, y_link - 0.1)
    pen.rect("m1", xnrd.strips[1].left, y_link - 0.1, x_ready + 0.1, y_link + 0.1)

    # ready down to xpo
    x_down = 43.5
    pen.via(xnrd.strip_x(1), y_ready, "m1", "m2")
    pen.horizontal("m2", y_ready, x_down, xnrd.strip_x(1))
    pen.via(x_down, y_ready, "m2", "m3")
    pen.vertical("m3", x_down, y_ready, xpo_gate.center().y)
    pen.horizontal("m3", xpo_gate.center().y, xpo.gate_x(), x_down)
    pen.via(xpo.gate_x(), xpo_gate.center().y, "m1", "m3")

    # stop
    for dev, i in ((xpq4, 1), (xnq3, 1), (xnq1, 1)):
        pen.extend(dev, i, y_stop)
        pen.strip_via(dev, i, y_stop)
    pen.horizontal("m2", y_stop, xpq4.strip_x(1), edge_x - 1.0)

    # enb, out3 and low in, low straight up
    pen.horizontal("m2", xpdiv_gate.center().y, x_riser, x_enb_in)
    pen.via(x_enb_in, xpdiv_gate.center().y, "m1", "m2")
    pen.vertical("m3", x_low, 18.6, y_in)
    pen.via(x_low, y_in, "m1", "m3")
    pen.vertical("m4", x_out3, 16.12, y_in)
    pen.horizontal("m4", y_in, x_out3_in, x_out3)
    pen.via(x_out3_in, y_in, "m1", "m4")

    # xct over the stop gate, t from metal5
    pen.place("cmim", 54.2, 32.4, w="11u", l="11u")
    pen.via(59.0, vss_y, "m2", "m5")
    pen.via(53.0, 36.0, "m1", "tm1")
    pen.horizontal("m1", 36.0, 53.0, x_t, 0.2)
    pen.rect("tm1", 52.18, 35.18, 55.0, 36.82)

    # signal ports
    ports["VREF"] = pen.rect("m2", x_vref - 1.0, 0.4, x_vref + 1.0, 2.4)
    pen.via(x_vref, 1.4, "m2", "m3")
    ports["DET"] = pen.rect("m2", 57.0, 0.4, 59.0, 2.4)
    pen.vertical("m2", 58.0, 2.4, y_det, 0.3)
    ports["ENB"] = pen.rect("m2", 60.5, 0.4, 62.5, 2.4)
    pen.vertical("m2", 61.5, 2.4, y_enb, 0.3)

    # origin at the lower left corner
    bbox = cell.dbbox()
    # 0.32 um off the wide vss strap; M2.e needs 0.24
    ports["EN"] = pen.rect("m2", edge_x - 2.0, en_y - 0.9, edge_x + 0.12, en_y + 1.0)
    ports["STOP"] = pen.rect("m2", edge_x - 2.0, y_stop - 1.0, edge_x + 0.12, y_stop + 1.0)
    shift = db.DTrans(db.DVector(-bbox.left, -bbox.bottom))
    cell.transform(shift)
    return {name: box.transformed(shift) for name, box in ports.items()}
