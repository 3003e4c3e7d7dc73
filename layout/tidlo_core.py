#!/usr/bin/env python3
import os
import sys
import tempfile

import gdstk

# mos per finger, others (w, l) in um
SIZES = {
    "pair": dict(w=7.0, l=0.13, fingers=4),
    "tail": dict(w=17.0, l=0.5, fingers=11),
    "var": dict(w=4.0, l=0.13, rows=2, per_row=8),
    "buf": dict(w=6.0, l=0.13, fingers=8),
    "sw": dict(w=8.0, l=0.13, fingers=1),
    "inv_p": dict(w=0.6, l=0.13),
    "inv_n": dict(w=0.3, l=0.13),
    "c_tail": (36.0, 36.0),
    "c_var": (17.0, 17.0),
    "c_vc": (18.0, 18.0),
    "c_fix": (3.3, 3.3),
    "c_buf": (14.0, 14.0),
    "c_neut": (3.2, 3.2),
    "c_bank": (2.2, 2.2),
    "r_var": (0.5, 3.0),
    "r_buf": (0.5, 12.0),
    "r_bank": (0.5, 10.0),
    "bank_left": ["Xbit2a", "Xbit1a", "Xbit2b"],
    "bank_middle": ["Xbit0"],
    "bank_right": ["Xbit2c", "Xbit1b", "Xbit2d"],
}

GRID = 0.005
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
    "TV2": (133, 0), "TM2": (134, 0),
}
LABEL_TYPE = 25
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]

# via layer, size, space and enclosure above each metal
# Every array takes the 0.29 um space that arrays larger than 3 x 3 need.
VIAS = [("V1", 0.19, 0.29, 0.05), ("V2", 0.19, 0.29, 0.05), ("V3", 0.19, 0.29, 0.05),
        ("V4", 0.19, 0.29, 0.05), ("TV1", 0.42, 0.42, 0.42), ("TV2", 0.9, 1.06, 0.5)]

# control lines, bottom to top
LINES = ["vbuf", "vctrl", "b0", "b1", "b2", "vdd", "vss"]

# Metal4 lines that carry each output to the neutralizing capacitor at the far end of the core.
# They run below the control lines and 3 um apart, since side by side they put 49 fF
# between the outputs, which loads each drain with twice that.
CROSS = {"outp": (-0.9, -0.64), "outn": (-3.9, -3.64)}


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def line_y(net):
    k = LINES.index(net)
    return 0.2 + 0.5 * k, 0.46 + 0.5 * k


def make_pcells(specs):
    kl = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
    os.environ.setdefault("KLAYOUT_PATH", kl)
    sys.path.append(os.path.join(kl, "python"))
    sys.path.append(os.path.join(kl, "python/pycell4klayout-api/source/python"))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    layout.dbu = 0.001

    # one pcell at a time
    for key, (pcell, params) in specs.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"no PCell {pcell} in SG13_dev")
        top = layout.create_cell(key)
        top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        top.flatten(True)

    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, "devices.gds")
        options = db.SaveLayoutOptions()
        options.select_all_cells()
        layout.write(path, options)
        lib = gdstk.read_gds(path)
    cells = {c.name: c for c in lib.cells}
    return {key: cells[key] for key in specs}


def bbox_of(cell, layer):
    lay, dt = LAYERS[layer]
    polys = cell.get_polygons(layer=lay, datatype=dt)
    xs = [p[0] for poly in polys for p in poly.points]
    ys = [p[1] for poly in polys for p in poly.points]
    return min(xs), min(ys), max(xs), max(ys)


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.ox = 0.0

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0 + self.ox), snap(x1 + self.ox)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        lay, dt = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))

    def label(self, layer, text, x, y):
        lay, _ = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x + self.ox), snap(y)), layer=lay, texttype=LABEL_TYPE))

    def place(self, dev, x, y, rotation=0.0):
        self.cell.add(gdstk.Reference(dev, (snap(x + self.ox), snap(y)), rotation=rotation))

    def vias(self, lower, x0, y0, x1, y1, ex=None, ey=None):
        name, size, space, enc = VIAS[METALS.index(lower)]
        ex = enc if ex is None else ex
        ey = enc if ey is None else ey
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        nx = int((x1 - x0 - 2 * ex + space) / (size + space) + 1e-6)
        ny = int((y1 - y0 - 2 * ey + space) / (size + space) + 1e-6)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {name} in ({x0},{y0})-({x1},{y1})")
        sx = snap((x0 + x1) / 2 - (nx * size + (nx - 1) * space) / 2)
        sy = snap((y0 + y1) / 2 - (ny * size + (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                vx, vy = sx + i * (size + space), sy + j * (size + space)
                self.rect(name, vx, vy, vx + size, vy + size)

    def stack(self, lo, hi, x0, y0, x1, y1, ex=None, ey=None):
        i0, i1 = METALS.index(lo), METALS.index(hi)
        for i in range(i0, i1 + 1):
            self.rect(METALS[i], x0, y0, x1, y1)
        for i in range(i0, i1):
            self.vias(METALS[i], x0, y0, x1, y1, ex, ey)

    def drop(self, net, x, y_top):
        y0, y1 = line_y(net)
        self.rect("M3", x - 0.15, y0, x + 0.15, y_top)
        self.vias("M2", x - 0.15, y0, x + 0.15, y1, ex=0.0, ey=0.035)


def mos_geometry(x0, y0, w, l, ng):
    pitch = l + 0.38
    strips = [(x0 + 0.07 + k * pitch - 0.05, x0 + 0.07 + k * pitch + 0.21) for k in range(ng + 1)]
    gates = [(x0 + 0.34 + k * pitch, x0 + 0.34 + k * pitch + l) for k in range(ng)]
    width = 0.34 * 2 + ng * l + (ng - 1) * 0.38
    return strips, gates, (x0, y0, x0 + width, y0 + w)


def gate_bar(d, gates, y_edge, side):
    s = -1 if side == "bottom" else 1
    py = sorted((y_edge + s * 0.15, y_edge + s * 0.55))
    cy = sorted((y_edge + s * 0.27, y_edge + s * 0.43))
    my = sorted((y_edge + s * 0.22, y_edge + s * 0.48))
    centres = [(g0 + g1) / 2 for g0, g1 in gates]
    d.rect("GatPoly", min(centres) - 0.15, py[0], max(centres) + 0.15, py[1])
    for c in centres:
        d.rect("Cont", c - 0.08, cy[0], c + 0.08, cy[1])
    bar = (min(centres) - 0.13, my[0], max(centres) + 0.13, my[1])
    d.rect("M1", *bar)
    return bar


def strap(d, strip, y0, y1, top="M2", m2=None, m3=None, v2=None):
    x0, x1 = strip
    d.rect("M1", x0, y0, x1, y1)
    ya, yb = y0 + 0.05, y1 - 0.05
    d.vias("M1", x0, ya + 0.05, x1, yb - 0.05, ex=0.035, ey=0.0)
    m2y = m2 or (ya, yb)
    d.rect("M2", x0, m2y[0], x1, m2y[1])
    if top == "M3":
        vy = v2 or (ya + 0.05, yb - 0.05)
        d.vias("M2", x0, vy[0], x1, vy[1], ex=0.035, ey=0.0)
        m3y = m3 or (ya, yb)
        d.rect("M3", x0, m3y[0], x1, m3y[1])


def rppd_rotated(d, dev, x_right, y_bottom, length):
    d.place(dev, x_right, y_bottom, rotation=1.5707963267948966)
    yc = y_bottom + 0.25
    return (x_right - length - 0.28, yc), (x_right + 0.28, yc)


def contact_pad(d, xc, yc, lo="M1", hi="M2", half=0.15, half_y=0.25):
    d.stack(lo, hi, xc - half, yc - half_y, xc + half, yc + half_y)


def place_cap(d, dev, key, xc, yc):
    w, l = SIZES[key]
    x0, y0 = snap(xc - w / 2), snap(yc - l / 2)
    d.place(dev[key], x0, y0)
    t = bbox_of(dev[key], "TM1")
    return (x0, y0, x0 + w, y0 + l), (x0 + t[0], y0 + t[1], x0 + t[2], y0 + t[3])


RC = 17.0
TRUNK = {"vdd": -16.0, "vss": -15.25, "b2": -14.5, "b1": -13.75, "b0": -13.0}
TW = 0.175
HU = 12.2


def draw_bank_stack(d, dev, centre, y_base, units, upper_side, tm2_top, tm1_top, upper_band):
    S = SIZES
    d.ox = centre
    L_rb = S["r_bank"][1]
    top = y_base + HU * len(units)
    for name in TRUNK:
        d.drop(name, TRUNK[name], top)

    def tap(net, y, x_to, layer="M1"):
        x = TRUNK[net]
        d.stack(layer, "M3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        d.rect(layer, min(x - 0.2, x_to), y - 0.15, max(x + 0.2, x_to), y + 0.15)

    cb_w, cb_l = S["c_bank"]
    pad = max(1.9, cb_w, cb_l) / 2
    for u, inst in enumerate(units):
        bit = "b" + inst[4]
        yb = y_base + u * HU

        # resistors
        g_l, g_r = rppd_rotated(d, dev["r_bank"], -0.6, yb + 0.5, L_rb)
        a_l, a_r = rppd_rotated(d, dev["r_bank"], -2.2, yb + 1.9, L_rb)
        b_l, b_r = rppd_rotated(d, dev["r_bank"], 2.2 + L_rb, yb + 1.9, L_rb)

        # switch
        sw = S["sw"]
        width = mos_geometry(0, 0, sw["w"], sw["l"], sw["fingers"])[2][2]
        sx0, sy0 = snap(-width / 2), yb + 3.4
        s_strips, s_gates, _ = mos_geometry(sx0, sy0, sw["w"], sw["l"], sw["fingers"])
        d.place(dev["sw_dev"], sx0, sy0)
        sy1 = sy0 + sw["w"]
        gbar = gate_bar(d, s_gates, sy0, "bottom")
        d.rect("M1", g_r[0] - 0.13, g_r[1] - 0.23, g_r[0] + 0.13, gbar[3])
        d.rect("M1", g_r[0] - 0.13, gbar[1], gbar[2], gbar[3])
        da_y = (sy1 + 0.3, sy1 + 0.6)
        for k, st in enumerate(s_strips):
            if k % 2 == 0:
                strap(d, st, sy0, sy1, top="M2", m2=(sy0 + 0.05, da_y[1]))
            else:
                strap(d, st, sy0, sy1, top="M3", m3=(sy0 + 0.05, da_y[1]))

        # da to XCa, db to XCb
        d.rect("M2", -RC - 0.3, da_y[0], s_strips[0][1], da_y[1])
        contact_pad(d, a_r[0], a_r[1])
        d.rect("M2", a_r[0] - 0.15, a_r[1], a_r[0] + 0.15, da_y[1])
        d.rect("M3", s_strips[1][0], da_y[0], RC + 0.3, da_y[1])
        contact_pad(d, b_l[0], b_l[1], hi="M3")
        d.rect("M3", b_l[0] - 0.15, b_l[1], b_l[0] + 0.15, da_y[1])

        # bank caps
        cyc = sum(da_y) / 2
        for side in (-1, 1):
            place_cap(d, dev, "c_bank", side * RC, cyc)
            d.rect("TM1", side * RC - pad, cyc - pad, side * RC + pad, cyc + pad)
            d.stack("M2" if side < 0 else "M3", "M5", side * RC - 0.3, da_y[0] - 0.15,
                    side * RC + 0.3, da_y[1] + 0.15)
            if side != upper_side:
                d.vias("TM1", side * RC - pad, cyc - pad, side * RC + pad, cyc + pad)

        # bitb
        bb_y = (yb + 1.35, yb + 1.6)
        d.rect("M2", a_l[0] - 0.15, bb_y[0], b_r[0] + 0.15, bb_y[1])
        for end in (a_l, b_r):
            contact_pad(d, end[0], end[1])
            d.rect("M2", end[0] - 0.15, bb_y[0], end[0] + 0.15, end[1])

        # inverter
        nx0, ny0 = -6.0, yb + 3.3
        px0, py0 = -6.0, yb + 5.4
        d.place(dev["inv_n"], nx0, ny0)
        d.place(dev["inv_p"], px0, py0)
        wn, wp = S["inv_n"]["w"], S["inv_p"]["w"]
        gx = nx0 + 0.34
        d.rect("GatPoly", gx, ny0 + wn + 0.18, gx + 0.13, py0 - 0.18)
        gc = gx + 0.065
        d.rect("GatPoly", gc - 0.15, yb + 4.3, gc + 0.15, yb + 4.7)
        d.rect("Cont", gc - 0.08, yb + 4.42, gc + 0.08, yb + 4.58)
        d.rect("M1", gc - 0.18, yb + 4.35, gc + 0.18, yb + 4.65)
        dx = (nx0 + 0.58 - 0.05, nx0 + 0.58 + 0.21)
        d.stack("M1", "M2", dx[0], ny0 - 0.05, dx[1], ny0 + wn + 0.05, ex=0.035)
        d.stack("M1", "M2", dx[0], py0, dx[1], py0 + wp, ex=0.035)
        d.rect("M2", dx[0] - 0.02, bb_y[0], dx[1] + 0.02, py0 + wp)
        sx = (nx0 + 0.07 - 0.05, nx0 + 0.07 + 0.21)
        d.rect("M1", sx[0], ny0, sx[1], ny0 + wn)
        d.rect("M1", sx[0], py0, sx[1], py0 + wp)

        # taps
        d.place(dev["ptap_bank"], -8.6, yb + 3.06)
        d.place(dev["ntap_bank"], -7.6, yb + 5.2)
        d.rect("NWell", -7.84, yb + 4.96, px0 + 0.81 + 0.31, yb + 6.44)
        tap("vss", yb + 3.45, sx[1])
        tap("vdd", yb + 5.7, sx[1])
        tap(bit, yb + 4.5, gc)
        tap(bit, g_l[1], g_l[0] + 0.15)
        contact_pad(d, g_l[0], g_l[1], lo="M1", hi="M1")

        # Inner nets carry schematic names, or the extracted switch would lose its rfmode=1.
        inner = inst.lower() + "/"
        d.label("M1", inner + "gate", g_r[0], (g_r[1] + gbar[1]) / 2)
        d.label("M2", inner + "da", -RC + 1.0, sum(da_y) / 2)
        d.label("M3", inner + "db", RC - 1.0, sum(da_y) / 2)
        d.label("M2", inner + "bitb", 0.0, sum(bb_y) / 2)

    # cap columns
    y_cap0 = y_base + 3.4 + S["sw"]["w"] + 0.45 - pad
    xu, xl = upper_side * RC, -upper_side * RC
    d.rect("TM1", xu - 1.2, y_cap0, xu + 1.2, tm1_top)
    d.vias("TM1", xu - 1.2, upper_band[0], xu + 1.2, upper_band[1])
    d.rect("TM2", xl - 1.2, y_cap0, xl + 1.2, tm2_top)
    d.ox = 0.0
    return top


def draw_side(d, dev, side, out, upper_band, x_inner):
    S = SIZES
    m = side

    def hrect(layer, a, b, y0, y1):
        d.rect(layer, m * a, y0, m * b, y1)

    def place_at(key, a, width, y):
        d.place(dev[key], a if m > 0 else -a - width, y)
        return a if m > 0 else -a - width

    cvw, cvl = S["c_var"]
    cbw, cbl = S["c_buf"]
    vr = S["var"]
    bf = S["buf"]
    vw_x = mos_geometry(0, 0, vr["w"], vr["l"], vr["per_row"])[2][2]
    bw_x = mos_geometry(0, 0, bf["w"], bf["l"], bf["fingers"])[2][2]

    # varactors
    a_in = x_inner + 2.6
    v_edge = a_in + vw_x
    var_cx = v_edge + 0.88 + cvw / 2 + 0.55
    v_rows = [21.4 + r * 5.6 for r in range(vr["rows"])]
    place_cap(d, dev, "c_var", m * var_cx, v_rows[0] - 1.0 + cvl / 2)
    plate = var_cx - cvw / 2 - 0.6
    for y0 in v_rows:
        x0 = place_at("var_row", a_in, vw_x, y0)
        v_strips, v_gates, _ = mos_geometry(x0, y0, vr["w"], vr["l"], vr["per_row"])
        gb = gate_bar(d, v_gates, y0, "bottom")
        hrect("M1", min(abs(gb[0]), abs(gb[2])), v_edge + 0.88, gb[1], gb[3])
        hrect("M1", v_edge + 0.28, v_edge + 0.88, y0 - 0.65, gb[3])
        d.stack("M1", "M5", m * (v_edge + 0.28), y0 - 0.65, m * (v_edge + 0.88), y0 - 0.05)
        hrect("M5", v_edge + 0.3, plate + 0.05, y0 - 0.65, y0 - 0.05)
        for st in v_strips:
            strap(d, st, y0, y0 + vr["w"], top="M2", m2=(y0 + 0.05, y0 + vr["w"] + 0.6))
        hrect("M2", a_in - 0.03, v_edge + 0.03, y0 + vr["w"] + 0.3, y0 + vr["w"] + 0.6)
    vtop = v_rows[-1] + vr["w"]

    # vctrl
    xc_v = m * (a_in + vw_x / 2)
    top_bar = vtop + 0.6
    for y0 in v_rows:
        d.vias("M2", xc_v - 0.3, y0 + vr["w"] + 0.3, xc_v + 0.3, y0 + vr["w"] + 0.6, ex=0.05, ey=0.055)
    d.rect("M3", xc_v - 0.3, v_rows[0] + vr["w"] + 0.3, xc_v + 0.3, top_bar)
    hrect("M3", a_in - 1.05, a_in + vw_x / 2 + 0.3, top_bar - 0.3, top_bar)
    d.drop("vctrl", m * (a_in - 0.9), top_bar)

    # n-well and tap
    hrect("NWell", a_in - 2.9, v_edge + 0.31, v_rows[0] - 0.31, vtop + 0.31)
    xt = m * (a_in - 2.1)
    d.place(dev["ntap_var"], xt - 0.5, v_rows[0])
    d.stack("M1", "M3", xt - 0.35, v_rows[0] + 0.3, xt + 0.35, v_rows[0] + 0.9)
    d.drop("vdd", xt, v_rows[0] + 0.9)

    # gate resistor under the cap
    rx = m * (plate + 2.35) - 0.25
    ry = v_rows[1] - 3.63
    d.place(dev["r_var"], rx, ry)
    top_c = ry + S["r_var"][1] + 0.28
    d.stack("M1", "M5", rx - 0.05, top_c - 0.3, rx + 0.55, top_c + 0.3)
    contact_pad(d, rx + 0.25, ry - 0.28, hi="M3", half=0.15, half_y=0.25)
    d.drop("vss", rx + 0.25, ry - 0.28)

    # buffer cap, grown outward from a fixed inner edge to keep the buffer clear of the vctrl drop
    cb_cx = var_cx - 6.0 + cbw / 2
    _, btm1 = place_cap(d, dev, "c_buf", m * cb_cx, 4.0 + cbl / 2)
    d.rect("TM1", m * var_cx - 3.0, btm1[1], m * var_cx + 3.0, upper_band[1])
    d.vias("TM1", m * var_cx - 3.0, upper_band[0], m * var_cx + 3.0, upper_band[1])
    bplate = cb_cx - cbw / 2 - 0.6

    # buffer
    by0 = 6.2
    by1 = by0 + bf["w"]
    b_in = bplate - 2.2 - bw_x
    x0 = place_at("buf_dev", b_in, bw_x, by0)
    b_strips, b_gates, _ = mos_geometry(x0, by0, bf["w"], bf["l"], bf["fingers"])
    gb = gate_bar(d, b_gates, by0, "bottom")
    hrect("M1", min(abs(gb[0]), abs(gb[2])), bplate - 0.7, gb[1], gb[3])
    hrect("M1", bplate - 1.3, bplate - 0.7, by0 - 0.65, gb[3])
    d.stack("M1", "M5", m * (bplate - 1.3), by0 - 0.65, m * (bplate - 0.7), by0 - 0.05)
    hrect("M5", bplate - 0.8, bplate + 0.05, by0 - 0.65, by0 - 0.05)
    vss_bar = (by1 + 0.3, by1 + 0.7)
    out_bar = (by1 + 1.0, by1 + 1.4)
    for k, st in enumerate(b_strips):
        if k % 2 == 0:
            strap(d, st, by0, by1, top="M2", m2=(by0 + 0.05, vss_bar[1]))
        else:
            strap(d, st, by0, by1, top="M3", m3=(by0 + 0.05, out_bar[1]))
    ox = (min(b_strips[0][0], b_strips[-1][0]), max(b_strips[0][1], b_strips[-1][1]))
    d.rect("M3", ox[0], out_bar[0], ox[1], out_bar[1])
    d.label("M3", out, (ox[0] + ox[1]) / 2, sum(out_bar) / 2)
    hrect("M2", b_in - 1.0, b_in + bw_x + 0.03, vss_bar[0], vss_bar[1])
    xs = m * (b_in - 0.7)
    d.drop("vss", xs, vss_bar[1])
    d.vias("M2", xs - 0.15, vss_bar[0], xs + 0.15, vss_bar[1], ex=0.0, ey=0.05)

    # buffer tap
    d.place(dev["ptap_buf"], m * (b_in + bw_x / 2) - 1.5, by0 - 1.9)
    ptap_m1 = (by0 - 1.9 + 0.09, by0 - 1.9 + 0.69)
    hrect("M1", b_in - 0.85, b_in + bw_x / 2 + 1.4, ptap_m1[0], ptap_m1[1])
    d.stack("M1", "M3", xs - 0.15, ptap_m1[0], xs + 0.15, ptap_m1[1], ex=0.0, ey=0.05)

    # bias resistor
    r_at = a_in - 1.5
    rx = m * r_at - 0.25
    d.place(dev["r_buf"], rx, by0 + 0.4)
    d.rect("M1", rx + 0.02, gb[1], rx + 0.48, by0 + 0.4 - 0.13)
    hrect("M1", r_at - 0.25, min(abs(gb[0]), abs(gb[2])), gb[1], gb[3])
    vbuf_y = by0 + 0.4 + S["r_buf"][1] + 0.28
    contact_pad(d, rx + 0.25, vbuf_y, hi="M3", half=0.15, half_y=0.25)
    d.drop("vbuf", rx + 0.25, vbuf_y)

    # output down to its cross line
    other = "outp" if out == "outn" else "outn"
    xo = (ox[0] + ox[1]) / 2
    d.stack("M3", "M5", xo - 0.3, out_bar[0], xo + 0.3, out_bar[1])
    d.rect("M5", xo - 0.3, CROSS[out][0], xo + 0.3, out_bar[1])
    d.vias("M4", xo - 0.3, CROSS[out][0], xo + 0.3, CROSS[out][1], ey=0.035)

    # neutralizing cap, gate to the other output, bottom plate shared with the buffer cap
    nw, nl = S["c_neut"]
    n_x0 = cb_cx + cbw / 2 + 1.5
    place_cap(d, dev, "c_neut", m * (n_x0 + nw / 2), 4.0 + nl / 2)
    hrect("M5", cb_cx + cbw / 2, n_x0, 4.0, 4.0 + nl)
    pad = (n_x0 + nw + 0.9, n_x0 + nw + 2.9)
    ny = (4.0 + nl / 2 - 1.0, 4.0 + nl / 2 + 1.0)
    hrect("TM1", n_x0 + 0.39, pad[1], ny[0], ny[1])
    hrect("M5", pad[0], pad[1], ny[0], ny[1])
    d.vias("M5", m * pad[0], ny[0], m * pad[1], ny[1], ex=0.42, ey=0.42)
    xn = m * (pad[0] + pad[1]) / 2
    d.rect("M5", xn - 0.3, CROSS[other][0], xn + 0.3, ny[1])
    d.vias("M4", xn - 0.3, CROSS[other][0], xn + 0.3, CROSS[other][1], ey=0.035)
    return var_cx + cvw / 2 + 0.6, pad[1] + 0.6, abs(xo), abs(xn)


def draw(out_path):
    S = SIZES
    tail_w = mos_geometry(0, 0, S["tail"]["w"], S["tail"]["l"], S["tail"]["fingers"])[2][2]
    specs = {
        "pair_finger": ("nmos", dict(w=f"{S['pair']['w']}u", l=f"{S['pair']['l']}u", ng="1")),
        "tail_dev": ("nmos", dict(w=f"{S['tail']['w'] * S['tail']['fingers']:g}u", l=f"{S['tail']['l']}u",
                                  ng=str(S["tail"]["fingers"]))),
        "var_row": ("pmos", dict(w=f"{S['var']['w'] * S['var']['per_row']:g}u", l=f"{S['var']['l']}u",
                                 ng=str(S["var"]["per_row"]))),
        "buf_dev": ("nmos", dict(w=f"{S['buf']['w'] * S['buf']['fingers']:g}u", l=f"{S['buf']['l']}u",
                                 ng=str(S["buf"]["fingers"]))),
        "sw_dev": ("nmos", dict(w=f"{S['sw']['w'] * S['sw']['fingers']:g}u", l=f"{S['sw']['l']}u",
                                ng=str(S["sw"]["fingers"]))),
        "inv_p": ("pmos", dict(w=f"{S['inv_p']['w']}u", l=f"{S['inv_p']['l']}u", ng="1")),
        "inv_n": ("nmos", dict(w=f"{S['inv_n']['w']}u", l=f"{S['inv_n']['l']}u", ng="1")),
        "r_var": ("rppd", dict(w=f"{S['r_var'][0]}u", l=f"{S['r_var'][1]}u")),
        "r_buf": ("rppd", dict(w=f"{S['r_buf'][0]}u", l=f"{S['r_buf'][1]}u")),
        "r_bank": ("rppd", dict(w=f"{S['r_bank'][0]}u", l=f"{S['r_bank'][1]}u")),
        "ntap_bank": ("ntap1", dict(w="1u", l="1u")),
        "ptap_bank": ("ptap1", dict(w="0.78u", l="0.78u")),
        "ptap_tail": ("ptap1", dict(w=f"{tail_w - 0.4:.2f}u", l="0.78u")),
        "ptap_buf": ("ptap1", dict(w="3u", l="0.78u")),
        "ntap_var": ("ntap1", dict(w="1u", l=f"{5.6 * (S['var']['rows'] - 1) + S['var']['w']:g}u")),
    }
    for key in ("c_tail", "c_var", "c_vc", "c_fix", "c_buf", "c_neut", "c_bank"):
        specs[key] = ("cmim", dict(w=f"{S[key][0]}u", l=f"{S[key][1]}u"))

    dev = make_pcells(specs)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell("tidlo_core")
    for c in dev.values():
        lib.add(c)
    d = Drawing(top)

    # rail bands
    lower = (38.5, 43.3)
    upper = (45.5, 50.3)
    y_top = upper[1]
    col = (7.2, 9.2)

    # tail
    tl = S["tail"]
    tx0, ty0 = snap(-tail_w / 2), 5.2
    t_strips, t_gates, t_act = mos_geometry(tx0, ty0, tl["w"], tl["l"], tl["fingers"])
    d.place(dev["tail_dev"], tx0, ty0)
    ty1 = ty0 + tl["w"]
    xb = (1.0, 3.0)
    d.stack("M4", "M5", t_act[0] + 0.05, xb[0], 10.0, xb[1])
    d.rect("M5", 2.0, 0.0, 5.0, xb[1])
    d.label("M5", "x", 3.5, 0.5)
    ptx = snap((tail_w - 0.4) / 2)
    d.place(dev["ptap_tail"], -ptx, 3.6)
    vy = line_y("vss")
    d.rect("M2", t_act[0] - 0.2, vy[0], t_act[2] + 0.2, 4.5)
    d.vias("M1", -ptx + 0.12, 3.69, ptx - 0.12, 4.29)
    for k, st in enumerate(t_strips):
        if k % 2 == 0:
            strap(d, st, ty0, ty1, top="M2", m2=(vy[0], ty1 - 0.05))
        else:
            strap(d, st, ty0, ty1, top="M3", m3=(xb[0], ty1 - 0.05))
            d.vias("M3", st[0], xb[0], st[1], xb[1], ex=0.035, ey=0.05)
    bar = gate_bar(d, t_gates, ty1, "top")
    d.label("M1", "vtail", 0.0, (bar[1] + bar[3]) / 2)

    # XCt beside the tail
    ct_w, ct_l = S["c_tail"]
    ct_mim, ct_tm1 = place_cap(d, dev, "c_tail", 11.5 + ct_w / 2, 2.0 + ct_l / 2)
    d.vias("M5", 8.0, xb[0], 10.0, xb[1])
    d.rect("TM1", 8.0, xb[0], ct_tm1[0] + 2.5, ct_tm1[1] + 2.5)
    vx = (ct_mim[0] + ct_mim[2]) / 2
    d.rect("M5", vx - 2.0, 0.0, vx + 2.0, ct_mim[1])
    d.label("M5", "vsst", vx, 0.5)

    # cross-coupled pair, ABBABAAB
    pr = S["pair"]
    yp = ty1 + 1.8
    n_f = 2 * pr["fingers"]
    pitch = 1.5
    span_x = (n_f - 1) * pitch + 0.81
    pattern = "ABBABAAB" if pr["fingers"] == 4 else ("AB" * pr["fingers"])
    yt = yp + pr["w"]
    gB = (yp - 1.0, yp - 0.7)
    gA = (yp - 1.6, yp - 1.3)
    sb = (yp - 1.6, yp - 1.0)
    dP = (yt + 0.5, yt + 1.1)
    dN = (yt + 1.5, yt + 2.1)
    for i, kind in enumerate(pattern):
        x0 = snap(-span_x / 2 + i * pitch)
        strips, gates, _ = mos_geometry(x0, yp, pr["w"], pr["l"], 1)
        d.place(dev["pair_finger"], x0, yp)
        s_st, d_st = (strips[0], strips[1]) if i < n_f // 2 else (strips[1], strips[0])

        # Metal3 only where the strap turns off the finger, to keep s and the tank apart.
        strap(d, s_st, yp, yt, top="M3", v2=(yp + 0.1, yp + 1.2), m3=(sb[0], yp + 1.25))
        d.vias("M3", s_st[0], sb[0], s_st[1], sb[1], ex=0.035, ey=0.05)
        bus = dP if kind == "A" else dN
        strap(d, d_st, yp, yt, top="M3", v2=(yt - 1.2, yt - 0.1), m3=(yt - 1.25, bus[1]))
        d.vias("M3", d_st[0], bus[0], d_st[1], bus[1], ex=0.035, ey=0.05)

        gc = (gates[0][0] + gates[0][1]) / 2
        d.rect("GatPoly", gc - 0.15, yp - 0.55, gc + 0.15, yp - 0.15)
        d.rect("Cont", gc - 0.08, yp - 0.43, gc + 0.08, yp - 0.27)
        d.rect("M1", gc - 0.18, yp - 0.5, gc + 0.18, yp - 0.2)
        if kind == "A":
            d.vias("M1", gc - 0.18, yp - 0.5, gc + 0.18, yp - 0.2, ex=0.05, ey=0.055)
            d.rect("M2", gc - 0.15, gA[0], gc + 0.15, yp - 0.2)
        else:
            d.rect("M1", gc - 0.13, gB[0], gc + 0.13, yp - 0.2)
    xmin, xmax = -span_x / 2 - 0.1, span_x / 2 + 0.1

    # tank columns
    d.rect("M1", -col[1], gB[0], xmax, gB[1])
    d.stack("M1", "M4", -col[1], gB[0], -col[0], gB[1] + 0.3)
    d.rect("M2", xmin, gA[0], col[1], gA[1])
    d.stack("M2", "M4", col[0], gA[0] - 0.3, col[1], gA[1])
    d.rect("M4", -col[1], dP[0], xmax, dP[1])
    d.rect("M4", xmin, dN[0], col[1], dN[1])
    for x in (-1, 1):
        d.stack("M4", "TM1", x * col[0], gA[0] - 0.3, x * col[1], upper[1] - 0.2)
        d.vias("TM1", x * col[0], upper[0], x * col[1], upper[1] - 0.2)

    # s down the axis
    d.rect("M4", xmin, sb[0], xmax, sb[1])
    d.stack("M4", "TM2", -1.2, yp - 3.8, 1.2, sb[1])
    d.rect("TM2", -1.2, 0.0, 1.2, yp - 3.8)
    d.label("TM2", "s", 0.0, 1.0)

    # tank pins
    d.label("TM2", "tank_p", -sum(col) / 2, y_top - 1.0)
    d.label("TM2", "tank_n", sum(col) / 2, y_top - 1.0)

    # XCfix under the crossing
    fl = S["c_fix"][1]
    fix_mim, _ = place_cap(d, dev, "c_fix", 0.0, lower[0] + fl / 2 - 0.5)
    d.rect("M5", fix_mim[2] + 0.5, fix_mim[1] - 0.6, col[0], fix_mim[1] + 0.4)
    d.rect("TM1", -5.4, fix_mim[1] - 0.6, 5.4, fix_mim[3] + 0.6)
    d.rect("TM1", -5.4, lower[0], -3.2, upper[1] - 0.2)
    d.vias("TM1", -5.4, upper[0], -3.0, upper[1] - 0.2)
    d.vias("TM1", 3.0, lower[0], 5.4, lower[1])

    # bit0 unit and XCvc
    c0 = -29.5
    draw_bank_stack(d, dev, c0, lower[0] - HU - 0.2, S["bank_middle"], -1,
                    lower[1], upper[1] - 0.2, (upper[0], upper[1] - 0.2))
    vc_mim, vc_tm1 = place_cap(d, dev, "c_vc", -30.0, 4.2 + S["c_vc"][1] / 2)
    isl = (vc_mim[2] + 0.9, vc_mim[2] + 2.9)
    iy = (vc_mim[1] + 2.0, vc_mim[1] + 4.0)
    d.rect("TM1", vc_tm1[2] - 0.5, iy[0], isl[1], iy[1])
    d.stack("M3", "M5", isl[0], iy[0], isl[1], iy[1])
    d.vias("M5", isl[0], iy[0], isl[1], iy[1], ex=0.42, ey=0.42)
    d.drop("vctrl", (isl[0] + isl[1]) / 2, iy[0] + 0.5)
    d.stack("M3", "M5", vc_mim[0] + 0.4, vc_mim[1] + 0.1, vc_mim[0] + 1.0, vc_mim[1] + 0.7)
    d.drop("vss", vc_mim[0] + 0.7, vc_mim[1] + 0.4)

    # bank stacks
    c1 = -68.9
    y_bank = 3.6
    draw_bank_stack(d, dev, c1, y_bank, S["bank_left"], -1,
                    lower[1], upper[1] - 0.2, (upper[0], upper[1] - 0.2))
    draw_bank_stack(d, dev, -c1, y_bank, S["bank_right"], 1,
                    lower[1], upper[1] - 0.2, (upper[0], upper[1] - 0.2))
    x_lower = -c1 - RC + 2.0

    # varactors and buffers
    for side, out in ((-1, "outn"), (1, "outp")):
        outer, edge, x_out, x_neut = draw_side(d, dev, side, out, (upper[0], upper[1] - 0.2), -c1 + RC + 2.5)

    # The rails cross on the axis so that both sides of the core see them in the same order.
    d.rect("TM2", -outer, upper[0], -3.0, upper[1])
    d.rect("TM2", -1.0, upper[0], outer, upper[1])
    d.rect("TM2", -1.0, lower[0], 1.0, upper[1])
    d.rect("TM2", -x_lower, lower[0], 1.0, lower[1])
    d.rect("TM2", 3.0, lower[0], x_lower, lower[1])

    # control lines
    for net in LINES:
        y0, y1 = line_y(net)
        d.rect("M2", -edge, y0, edge, y1)
        d.label("M2", net, -edge + 1.0, (y0 + y1) / 2)
    for net, (y0, y1) in CROSS.items():
        m = 1 if net == "outp" else -1
        d.rect("M4", m * (x_out + 0.3), y0, -m * (x_neut + 0.3), y1)

    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    lib.write_gds(out_path)
    return top


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tidlo_core.gds"
    cell = draw(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {out}: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
