import klayout.db as db

from pen import Pen

WIDTH = 104.0
HEIGHT = 40.2
# the 38 um capacitors reach 2 um past each side
EDGE = WIDTH + 2.0
RAIL = (38.0, 40.4)
SPINE = (50.9, 53.1)
COLLECTOR = (49.2, 49.9)
NMOS_Y = 5.2
PMOS_Y = (9.4, 14.6)
SMALL_Y = 19.8


def mos(pen, kind, x0, y0, w, ng=1):
    pen.place(kind, x0, y0, w=f"{w * ng:g}u", l="0.5u", ng=ng)

    # gate bar above the active
    right = x0 + 0.88 * (ng - 1)
    pen.rect("poly", x0 + 0.34, y0 + w + 0.18, right + 0.84, y0 + w + 0.48)
    pen.rect("m1", x0 + 0.39, y0 + w + 0.20, right + 0.79, y0 + w + 0.46)
    for k in range(ng):
        x = x0 + 0.59 + 0.88 * k
        pen.rect("cont", x - 0.08, y0 + w + 0.25, x + 0.08, y0 + w + 0.41)
    return [x0 + 0.15 + 0.88 * k for k in range(ng + 1)]


def fingers(pen, kind, x0, y0, w, ng, even, odd):
    strips = mos(pen, kind, x0, y0, w, ng)
    for k, x in enumerate(strips):
        tap(pen, x, *(odd if k % 2 else even))
    gate_vias(pen, x0, y0, w, ng)


def gate_vias(pen, x0, y0, w, ng=1):
    for k in range(ng):
        x = x0 + 0.59 + 0.88 * k
        pen.rect("v1", x - 0.095, y0 + w + 0.235, x + 0.095, y0 + w + 0.425)


def tap(pen, x, y1, y2):
    cuts = pen.grid("v1", x - 0.145, y1, x + 0.145, y2, space=0.22, margin=0.05)
    pen.rect("m1", x - 0.145, cuts[0].bottom - 0.05, x + 0.145, cuts[-1].top + 0.05)


def half(pen):
    # flying capacitor and top-plate rail
    pen.place("cmim", -1.4, 3.6, w="38u", l="38u")
    pen.rect("tm1", 30.0, 3.96, RAIL[1], 39.24)
    pen.rect("m5", RAIL[0], 3.0, RAIL[1], HEIGHT)
    for x in (38.3, 39.14):
        for k in range(41):
            y = 4.5 + 0.84 * k
            pen.rect("tv1", x, y, x + 0.42, y + 0.42)

    # bottom-plate tab
    pen.rect("m5", 10.0, 0.3, 26.0, 3.2)
    pen.stack(10.0, 0.3, 26.0, 2.8, "m2", "m5")
    pen.rect("m2", 10.0, 0.0, 26.0, 2.8)

    # charge switch
    fingers(pen, "nmos", 42.0, NMOS_Y, 2.0, 6, (NMOS_Y + 0.05, NMOS_Y + 0.85), (NMOS_Y + 1.15, NMOS_Y + 1.90))
    pen.rect("m2", 42.0, NMOS_Y + 0.05, 48.2, NMOS_Y + 0.85)
    pen.rect("m2", 41.7, NMOS_Y + 1.15, 46.8, NMOS_Y + 1.90)
    pen.rect("m2", RAIL[1], 5.5, 41.7, NMOS_Y + 1.90)
    pen.stack(RAIL[0], 5.5, RAIL[1], NMOS_Y + 1.90, "m2", "m5")
    pen.rect("m2", 42.39, NMOS_Y + 2.16, COLLECTOR[1], NMOS_Y + 2.50)

    # transfer switch, two rows of eight fingers
    for y0 in PMOS_Y:
        fingers(pen, "pmos", 41.5, y0, 4.0, 8, (y0 + 0.05, y0 + 1.80), (y0 + 2.20, y0 + 3.85))
        pen.rect("m2", 41.45, y0 + 0.05, SPINE[0], y0 + 1.80)
        pen.rect("m2", 48.3, y0 + 0.05, SPINE[0], y0 + 3.85)
        pen.rect("m2", RAIL[1], y0 + 2.20, 48.0, y0 + 3.85)
        pen.stack(RAIL[0], y0 + 2.20, RAIL[1], y0 + 3.85, "m2", "m5")
        pen.rect("m2", 41.89, y0 + 4.15, COLLECTOR[1], y0 + 4.50)

    # well selection and clamp, named as on the first side
    y0 = SMALL_Y
    plate = (y0 + 0.05, y0 + 0.50)
    output = (y0 + 0.75, y0 + 1.20)
    well = (y0 + 1.45, y0 + 1.85)
    devices = {"XW1B": (42.8, 4.0, well, output), "XD1": (44.6, 4.0, plate, output),
               "XW1A": (46.4, 2.0, plate, well), "XW1C": (48.2, 2.0, plate, well)}
    for x0, w, left, right in devices.values():
        strips = mos(pen, "pmos", x0, y0, w)
        tap(pen, strips[0], *left)
        tap(pen, strips[1], *right)
    # one pSD over the row, since the devices' own implants sit closer than pSD.b allows
    pen.rect("psd", 42.62, y0 - 0.3, 49.56, y0 + 4.3)
    pen.rect("m2", RAIL[1], plate[0], 48.6, plate[1])
    pen.stack(RAIL[0], plate[0], RAIL[1], plate[1], "m2", "m5")
    pen.rect("m2", 43.6, output[0], SPINE[0], output[1])
    pen.rect("m2", 41.3, well[0], 49.45, well[1])

    # selector gate on its own plate
    x0 = devices["XW1B"][0]
    gate_vias(pen, x0, y0, 4.0)
    pen.rect("m2", RAIL[1], y0 + 4.15, x0 + 0.84, y0 + 4.51)
    pen.stack(RAIL[0], y0 + 4.15, RAIL[1], y0 + 4.51, "m2", "m5")

    # clamp and selector gates on vout
    x0 = devices["XD1"][0]
    x1 = devices["XW1A"][0]
    pen.rect("m1", x0 + 0.39, y0 + 4.20, x1 + 0.74, y0 + 4.46)
    pen.rect("m1", x0 + 0.95, y0 + 4.00, x0 + 1.11, y0 + 4.46)
    pen.rect("m1", x1 + 0.44, y0 + 2.20, x1 + 0.74, y0 + 4.46)

    # selector gate on the opposite plate
    x0 = devices["XW1C"][0]
    gate_vias(pen, x0, y0, 2.0)
    pen.rect("m2", x0 + 0.39, y0 + 2.16, COLLECTOR[1], y0 + 2.50)

    # gate collector and cross line
    pen.rect("m3", COLLECTOR[0], NMOS_Y + 2.10, COLLECTOR[1], y0 + 2.60)
    for y in (NMOS_Y + 2.16, PMOS_Y[0] + 4.15, PMOS_Y[1] + 4.15, y0 + 2.16):
        pen.grid("v2", COLLECTOR[0], y, COLLECTOR[1], y + 0.34, margin=0.05)
    # the two sides' cross lines run at different heights so that they pass each other
    cross = (15.9, 16.9) if pen.flip else (14.4, 15.4)
    pen.rect("m4", COLLECTOR[0], cross[0], WIDTH - RAIL[0], cross[1])
    pen.grid("v3", COLLECTOR[0], cross[0], COLLECTOR[1], cross[1])
    pen.grid("v4", WIDTH - RAIL[1], cross[0], WIDTH - RAIL[0], cross[1])

    # well, tie and coupling capacitor
    pen.rect("nwell", 40.9, 8.8, 50.6, 26.6)
    pen.place("ntap1", 41.2, y0, w="1u", l="6.5u")
    pen.grid("v1", 41.2, well[0], 42.2, well[1], space=0.22, margin=0.05)
    pen.stack(41.2, 25.2, 42.2, 26.2, "m1", "m5")
    pen.place("cmim", 42.0, 26.6, w="4u", l="4u")
    pen.rect("tm1", RAIL[0], 28.0, 45.0, 31.8)


def draw(layout, cell):
    half(Pen(layout, cell))
    half(Pen(layout, cell, flip=WIDTH))
    pen = Pen(layout, cell)

    # substrate tie under both charge switches
    pen.place("ptap1", 41.8, 3.3, w="20.4u", l="0.8u")
    pen.grid("v1", 41.9, 3.38, 47.5, 4.02, space=0.22, margin=0.05)
    pen.grid("v1", 56.5, 3.38, 62.1, 4.02, space=0.22, margin=0.05)
    pen.rect("m2", 56.4, 3.2, EDGE, 4.9)
    pen.rect("m2", 66.5, 3.2, EDGE, 7.2)
    pen.rect("m3", 41.4, 3.3, 62.6, 4.05)
    pen.grid("v2", 41.4, 3.3, 47.6, 4.05)
    pen.grid("v2", 56.4, 3.3, 62.6, 4.05)

    # output spine, under the second capacitor to the right edge
    pen.rect("m2", SPINE[0], 9.45, SPINE[1], 39.0)
    pen.rect("m2", SPINE[0], 35.0, EDGE, 39.0)

    return {
        "VIN": pen.rect("m2", 48.2, 0.0, 55.8, 6.05),
        "VSS": pen.rect("m2", 41.4, 0.0, 47.6, 4.1),
        "PH1": db.DBox(10.0, 0.0, 26.0, 2.8),
        "PH2": db.DBox(WIDTH - 26.0, 0.0, WIDTH - 10.0, 2.8),
        "VOUT": db.DBox(EDGE - 4.0, 35.0, EDGE, 39.0),
        # second vss port, facing the detector
        "VSS_RIGHT": db.DBox(EDGE - 4.0, 3.2, EDGE, 7.2),
    }
