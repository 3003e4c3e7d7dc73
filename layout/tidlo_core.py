#!/usr/bin/env python3
import os
import sys
import tempfile
from types import SimpleNamespace

import gdstk

# mos per finger, others (w, l) in um
SIZES = {
    "pair": dict(w=7.0, l=0.13, fingers=4),
    "tail": dict(w=17.0, l=0.5, fingers=12),
    "var": dict(w=4.0, l=0.13, rows=2, per_row=8),
    "buf": dict(w=7.0, l=0.13, fingers=8),
    "sw": dict(w=6.1, l=0.13, fingers=2),
    "sw_msb": dict(w=6.1, l=0.13, fingers=3),
    "inv_p": dict(w=0.6, l=0.13),
    "inv_n": dict(w=0.3, l=0.13),
    "c_tail": (36.0, 36.0),
    "c_var": (17.0, 17.0),
    "c_vc": (18.0, 18.0),
    "c_fix": (1.65, 1.65),
    "c_buf": (15.1, 15.1),
    "c_neut": (3.45, 3.45),
    "c_bank": (2.75, 2.75),
    "r_var": (0.5, 9.0),
    "r_buf": (0.5, 12.0),
    "r_bank": (0.5, 10.0),
    "r_bank_bias": (0.5, 5.0),
    "bank": ["Xbit2a", "Xbit2b", "Xbit2c", "Xbit2d", "Xbit1a", "Xbit1b", "Xbit0"],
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

# half gap between the tank rails, rail width, inner edge of the device halves, bank row pitch
GAP, RAIL, INNER, PITCH = 1.1, 4.8, 1.2, 8.6

# contact rows under the varactor and buffer gates, since each poly contact counts 15 ohm
GATE_ROWS = 3
GATE_DROP = 0.55 + 0.34 * (GATE_ROWS - 1)


def snap(v):
    return round(round(v / GRID) * GRID, 4)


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


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.ox = 0.0
        self.tops = []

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
        if name == "TV2":
            self.tops.append((min(x0, x1) + self.ox, min(y0, y1), max(x0, x1) + self.ox, max(y0, y1)))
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


def mos_geometry(x0, y0, w, l, ng):
    pitch = l + 0.38
    strips = [(x0 + 0.07 + k * pitch - 0.05, x0 + 0.07 + k * pitch + 0.21) for k in range(ng + 1)]
    gates = [(x0 + 0.34 + k * pitch, x0 + 0.34 + k * pitch + l) for k in range(ng)]
    width = 0.34 * 2 + ng * l + (ng - 1) * 0.38
    return strips, gates, (x0, y0, x0 + width, y0 + w)


def gate_bar(d, gates, y_edge, side, rows=1):
    s = -1 if side == "bottom" else 1
    extra = 0.34 * (rows - 1)
    py = sorted((y_edge + s * 0.15, y_edge + s * (0.55 + extra)))
    my = sorted((y_edge + s * 0.22, y_edge + s * (0.48 + extra)))
    centres = [(g0 + g1) / 2 for g0, g1 in gates]
    d.rect("GatPoly", min(centres) - 0.15, py[0], max(centres) + 0.15, py[1])
    for k in range(rows):
        cy = sorted((y_edge + s * (0.27 + 0.34 * k), y_edge + s * (0.43 + 0.34 * k)))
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
    return x0, y0, x0 + w, y0 + l



def var_row():
    return SIZES["var"]["w"] + 1.87 + GATE_DROP


def width_of(dev):
    return mos_geometry(0, 0, dev["w"], dev["l"], dev.get("fingers", dev.get("per_row", 1)))[2][2]


def draw_bank_unit(d, dev, inst, yb, lanes):
    S = SIZES
    bit = "b" + inst[4]
    msb = bit == "b2"
    sw, cb, rl = S["sw_msb" if msb else "sw"], S["c_bank"][0], S["r_bank"][1]
    xc, x_in = cb / 2 + 1.2, cb + 2.1
    # inverter 1 um beyond the gate resistor's end, so that its substrate tap lies within the
    # 20 um of LU.b from every part of the switch's N+Activ (19.1 um to the far edge of an MSB switch)
    nx0 = -(x_in + rl + 0.56) - 1.0

    # switch, even strips da to the left cap, odd strips db to the right one
    sx0, sy0 = snap(-width_of(sw) / 2), yb + 0.8
    strips, gates, _ = mos_geometry(sx0, sy0, sw["w"], sw["l"], sw["fingers"])
    d.place(dev["sw_msb_dev" if msb else "sw_dev"], sx0, sy0)
    sy1 = sy0 + sw["w"]
    gbar = gate_bar(d, gates, sy0, "bottom")
    bar = (sy1 + 0.3, sy1 + 0.6)
    for k, st in enumerate(strips):
        strap(d, st, sy0, sy1, top="M3" if k % 2 else "M2", **{"m3" if k % 2 else "m2": (sy0 + 0.05, bar[1])})
    d.rect("M2", -x_in - 0.15, bar[0], max(st[1] for st in strips[::2]), bar[1])
    d.rect("M3", min(st[0] for st in strips[1::2]), bar[0], x_in + 0.15, bar[1])

    # caps on the plates
    cy = sum(bar) / 2
    pad = max(1.9, cb) / 2
    for side, lo in ((-1, "M2"), (1, "M3")):
        place_cap(d, dev, "c_bank", side * xc, cy)
        d.rect("TM1", side * xc - pad, cy - pad, side * xc + pad, cy + pad)
        d.vias("TM1", side * xc - pad, cy - pad, side * xc + pad, cy + pad)
        d.stack(lo, "M5", side * xc - cb / 2, cy - cb / 2, side * xc + cb / 2, cy + cb / 2)

    # resistors
    g_l, g_r = rppd_rotated(d, dev["r_bank"], -x_in - 0.28, yb + 0.2, rl)
    rb = S["r_bank_bias"][1]
    a_l, a_r = rppd_rotated(d, dev["r_bank_bias"], -x_in - 0.28, yb + 2.0, rb)
    b_l, b_r = rppd_rotated(d, dev["r_bank_bias"], x_in + rb + 0.28, yb + 2.0, rb)
    d.rect("M1", g_r[0] - 0.15, gbar[1], gbar[0], gbar[3])
    contact_pad(d, a_r[0], a_r[1])
    d.rect("M2", a_r[0] - 0.15, a_r[1], a_r[0] + 0.15, bar[1])
    contact_pad(d, b_l[0], b_l[1], hi="M3")
    d.rect("M3", b_l[0] - 0.15, b_l[1], b_l[0] + 0.15, bar[1])

    # bitb on Metal4 under the switch
    bb = (yb + 1.2, yb + 1.5)
    dx = (nx0 + 0.53, nx0 + 0.79)
    d.rect("M4", dx[0] - 0.02, bb[0], b_r[0] + 0.15, bb[1])
    for end in (a_l, b_r):
        contact_pad(d, end[0], end[1], hi="M4")
        d.rect("M4", end[0] - 0.15, bb[0], end[0] + 0.15, end[1])

    # inverter
    ny0, py0 = yb + 3.3, yb + 5.4
    d.place(dev["inv_n"], nx0, ny0)
    d.place(dev["inv_p"], nx0, py0)
    wn, wp, gx = S["inv_n"]["w"], S["inv_p"]["w"], nx0 + 0.34
    d.rect("GatPoly", gx, ny0 + wn + 0.18, gx + 0.13, py0 - 0.18)
    gc = gx + 0.065
    d.rect("GatPoly", gc - 0.15, yb + 4.3, gc + 0.15, yb + 4.7)
    d.rect("Cont", gc - 0.08, yb + 4.42, gc + 0.08, yb + 4.58)
    d.rect("M1", gc - 0.18, yb + 4.35, gc + 0.18, yb + 4.65)
    d.stack("M1", "M2", dx[0], ny0 - 0.05, dx[1], ny0 + wn + 0.05, ex=0.035)
    d.stack("M1", "M2", dx[0], py0, dx[1], py0 + wp, ex=0.035)
    d.rect("M2", dx[0] - 0.02, bb[0] - 0.1, dx[1] + 0.02, py0 + wp)
    d.stack("M2", "M4", dx[0] - 0.02, bb[0] - 0.1, dx[1] + 0.02, bb[1] + 0.1, ex=0.05)
    sx = (nx0 + 0.02, nx0 + 0.28)
    d.rect("M1", sx[0], ny0, sx[1], ny0 + wn)
    d.rect("M1", sx[0], py0, sx[1], py0 + wp)

    # taps and control lines
    d.place(dev["ptap_bank"], nx0 - 2.6, yb + 3.06)
    d.place(dev["ntap_bank"], nx0 - 1.6, yb + 5.2)
    d.rect("NWell", nx0 - 1.84, yb + 4.96, nx0 + 1.12, yb + 6.44)

    def tap(x, y, x_to):
        d.stack("M1", "M3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        d.rect("M1", min(x - 0.2, x_to), y - 0.15, max(x + 0.2, x_to), y + 0.15)

    tap(lanes.vss, yb + 3.45, sx[1])
    tap(lanes.vdd, yb + 5.7, sx[1])
    tap(getattr(lanes, bit), yb + 4.5, gc)
    tap(getattr(lanes, bit), g_l[1], g_l[0] + 0.15)
    contact_pad(d, g_l[0], g_l[1], lo="M1", hi="M1")

    # Inner nets carry schematic names, or the extracted switch would lose its rfmode=1.
    inner = inst.lower() + "/"
    d.label("M1", inner + "gate", -1.0, sum(gbar[1::2]) / 2)
    d.label("M2", inner + "da", -1.2, cy)
    d.label("M3", inner + "db", 1.2, cy)
    d.label("M4", inner + "bitb", -8.0, sum(bb) / 2)
    return cy + max(pad, cb / 2 + 0.6)


def draw_half(d, dev, m, r0, by0, vbuf_y, vss_bar):
    S = SIZES
    vr, bf = S["var"], S["buf"]
    (cvw, cvl), (cbw, cbl) = S["c_var"], S["c_buf"]

    def hrect(layer, a, b, y0, y1):
        d.rect(layer, m * a, y0, m * b, y1)

    def left_x(width):
        return -INNER - width if m < 0 else INNER

    # gate bar doubled on Metal2 into a via column as tall as the device
    def gate_column(gb, y0, edge, top, width=3.0):
        inner = min(abs(gb[0]), abs(gb[2]))
        for layer in ("M1", "M2"):
            hrect(layer, inner, edge + 0.88, gb[1] - 0.22, gb[3])
        d.vias("M1", m * inner, gb[1] - 0.22, m * edge, gb[3])
        d.stack("M1", "M5", m * (edge + 0.28), y0 - 0.7, m * (edge + 0.28 + width), top)

    # varactor rows
    vw = width_of(vr)
    v_edge = INNER + vw
    rows = [r0 + var_row() * k for k in range(vr["rows"])]
    for k, y0 in enumerate(rows):
        x0 = left_x(vw)
        d.place(dev["var_row"], x0, y0)
        v_strips, v_gates, _ = mos_geometry(x0, y0, vr["w"], vr["l"], vr["per_row"])
        col_top = rows[k + 1] - 0.7 if k + 1 < len(rows) else y0 + vr["w"] - 1.2
        gate_column(gate_bar(d, v_gates, y0, "bottom", GATE_ROWS), y0, v_edge, col_top, 6.0)
        for st in v_strips:
            strap(d, st, y0, y0 + vr["w"], top="M2", m2=(y0 + 0.05, y0 + vr["w"] + 0.6))
        for layer in ("M2", "M3"):
            hrect(layer, 0.0, v_edge + 0.03, y0 + vr["w"] + 0.3, y0 + vr["w"] + 1.1)
        d.vias("M2", m * INNER, y0 + vr["w"] + 0.3, m * v_edge, y0 + vr["w"] + 1.1)
    top = rows[-1] + vr["w"] + 0.3
    d.rect("M3", m * (INNER + vw / 2) - 0.6, rows[0] + vr["w"] + 0.3, m * (INNER + vw / 2) + 0.6, top)

    # coupling cap, gate resistor to vss under it
    x_cap = v_edge + 1.2
    place_cap(d, dev, "c_var", m * (x_cap + cvw / 2), r0 - 0.2 + cvl / 2)
    cap_tm1 = (x_cap + 0.665, r0 + 0.465, x_cap + cvw - 0.665, r0 - 0.2 + cvl - 0.665)
    d.vias("TM1", m * cap_tm1[0], cap_tm1[1], m * cap_tm1[2], cap_tm1[3])
    rx, yb, yt = m * (v_edge + 7.0) - 0.25, r0 + 0.52, r0 + 1.08 + S["r_var"][1]
    d.place(dev["r_var"], rx, r0 + 0.8)
    d.stack("M1", "M5", rx - 0.05, yb - 0.3, rx + 0.55, yb + 0.3)
    contact_pad(d, rx + 0.25, yt)
    d.rect("M2", rx + 0.1, yt, rx + 0.4, vss_bar[1])

    # buffer
    bw = width_of(bf)
    b_edge, by1 = INNER + bw, by0 + bf["w"]
    x0 = left_x(bw)
    d.place(dev["buf_dev"], x0, by0)
    b_strips, b_gates, _ = mos_geometry(x0, by0, bf["w"], bf["l"], bf["fingers"])
    gate_column(gate_bar(d, b_gates, by0, "bottom", GATE_ROWS), by0, b_edge, by1 - 0.1, 6.0)
    out_bar = (by1 + 3.6, by1 + 4.8)
    for k, st in enumerate(b_strips):
        if k % 2 == 0:
            strap(d, st, by0, by1, top="M3", m2=(by0 + 0.05, vss_bar[1]), m3=(by0 + 0.05, vss_bar[1]),
                  v2=(by0 + 0.1, vss_bar[1] - 0.1))
            d.rect("M4", st[0], by0 + 0.05, st[1], vss_bar[1])
            d.vias("M3", st[0], by0 + 0.1, st[1], vss_bar[1] - 0.1, ex=0.035, ey=0.0)
        else:
            strap(d, st, by0, by1, top="M3", m3=(by0 + 0.05, out_bar[1]))
            d.vias("M3", st[0], out_bar[0], st[1], out_bar[1], ex=0.035, ey=0.05)
    odd = b_strips[1::2]
    ox = (min(min(s) for s in odd), max(max(s) for s in odd))
    d.rect("M3", ox[0], out_bar[0], ox[1], out_bar[1])
    d.rect("M4", ox[0], out_bar[0], ox[1], out_bar[1])
    d.label("M4", "outn" if m < 0 else "outp", sum(ox) / 2, sum(out_bar) / 2)

    x_cap = b_edge + 1.2
    place_cap(d, dev, "c_buf", m * (x_cap + cbw / 2), by0 - 1.0 + cbl / 2)
    d.vias("TM1", m * (x_cap + 0.665), by0 - 0.335, m * (x_cap + cbw - 0.665), by0 - 1.665 + cbl)

    # bias resistor under the cap, vbuf down its outer end
    rl = S["r_buf"][1]
    inner_x = b_edge + 1.1
    ends = rppd_rotated(d, dev["r_buf"], -inner_x - 0.28 if m < 0 else inner_x + rl + 0.28, by1 + 5.4, rl)
    r_in, r_out = ends[::m]
    d.stack("M1", "M5", r_in[0] - 0.3, r_in[1] - 0.3, r_in[0] + 0.3, r_in[1] + 0.3)
    contact_pad(d, r_out[0], r_out[1], hi="M3")
    d.rect("M3", r_out[0] - 0.15, vbuf_y[0], r_out[0] + 0.15, r_out[1])
    d.stack("M3", "M4", r_out[0] - 0.3, vbuf_y[0], r_out[0] + 0.3, vbuf_y[1])

    # neutralizing cap above the buffer, its plate on the gate, its top to the far output
    # The two output lines cross the axis on Metal4 at different heights, far below the tank plates.
    nw = S["c_neut"][0]
    nx0, ny0 = 0.9, by1 + 7.3
    place_cap(d, dev, "c_neut", m * (nx0 + nw / 2), ny0 + nw / 2)
    hrect("M5", nx0 + nw, abs(r_in[0]) + 0.3, r_in[1] - 0.3, ny0 + 0.4)
    tab = (nx0 + 0.34, nx0 + nw - 0.34)
    pad = (by1 + 5.1, by1 + 6.4)
    line = (pad[0], pad[0] + 0.5) if m < 0 else (pad[1] - 0.5, pad[1])
    hrect("M5", *tab, *pad)
    d.vias("M5", m * tab[0], pad[0], m * tab[1], pad[1])
    hrect("TM1", *tab, pad[0], ny0 + 0.5)
    jog = max(abs(x) for x in ox) - 0.3
    d.rect("M4", m * tab[1], line[0], -m * (jog + 0.25), line[1])
    d.vias("M4", m * tab[0], line[0], m * tab[1], line[1], ey=0.05)
    d.rect("M4", -m * (jog - 0.25), out_bar[0], -m * (jog + 0.25), line[1])
    return max(v_edge + 1.2 + cvw, x_cap + cbw) + 0.6, r_out[0], top


def pair_pattern(n):
    # left half of the row nearest to common centroid, the right half its mirror with A and B swapped
    halves = ["".join("AB"[bits >> (n - 1 - k) & 1] for k in range(n)) for bits in range(2 ** n)]
    half = min(halves, key=lambda h: (abs(sum((k - n + 0.5) * (1 if c == "A" else -1) for k, c in enumerate(h))),
                                      -sum(a != b for a, b in zip(h, h[1:])), h))
    return half + half[::-1].translate(str.maketrans("AB", "BA"))


def draw_pair(d, dev, yp):
    S = SIZES
    pr = S["pair"]
    n_f = 2 * pr["fingers"]
    pitch = 1.5
    span_x = (n_f - 1) * pitch + 0.81
    pattern = pair_pattern(pr["fingers"])
    yt = yp + pr["w"]
    gB = (yp - 2.0, yp - 1.25)
    gA = (yp - 3.1, yp - 2.2)
    sb = (gA[0], yp - 0.6)
    dP = (yt + 0.5, yt + 2.1)
    dN = (yt + 2.5, yt + 4.1)
    for i, kind in enumerate(pattern):
        x0 = snap(-span_x / 2 + i * pitch)
        strips, gates, _ = mos_geometry(x0, yp, pr["w"], pr["l"], 1)
        d.place(dev["pair_finger"], x0, yp)
        s_st, d_st = (strips[0], strips[1]) if i < n_f // 2 else (strips[1], strips[0])

        # Metal2 and Metal3 run the whole finger and widen over the buses, because each of
        # Magic's vias counts 9 ohm.
        strap(d, s_st, yp, yt, top="M3", m3=(sb[0], yt - 0.05))
        d.rect("M3", s_st[0] - 0.25, sb[0], s_st[1] + 0.25, sb[1])
        d.vias("M3", s_st[0] - 0.25, sb[0], s_st[1] + 0.25, sb[1], ex=0.035, ey=0.05)
        bus = dP if kind == "A" else dN
        strap(d, d_st, yp, yt, top="M3", m3=(yp + 0.05, bus[1]))
        # The two risers that face across the axis keep 0.25 um apart, for M3.e asks 0.24 um
        # beside a line wider than 0.39 um.
        riser = (d_st[0] - 0.25, d_st[1] + 0.25)
        riser = (max(riser[0], 0.125), riser[1]) if d_st[0] > 0 else (riser[0], min(riser[1], -0.125))
        d.rect("M3", riser[0], yt + 0.25, riser[1], bus[1])
        d.rect("M4", s_st[0], sb[0], s_st[1], yt - 0.05)
        d.vias("M3", s_st[0], yp + 0.1, s_st[1], yt - 0.1, ex=0.035, ey=0.0)
        d.vias("M3", riser[0], bus[0], riser[1], bus[1], ex=0.035, ey=0.05)

        # gate pad with two rows of contacts
        gc = (gates[0][0] + gates[0][1]) / 2
        d.rect("GatPoly", gc - 0.5, yp - 0.89, gc + 0.5, yp - 0.15)
        for dx in (-0.34, 0.0, 0.34):
            for cy in (-0.35, -0.69):
                d.rect("Cont", gc + dx - 0.08, yp + cy - 0.08, gc + dx + 0.08, yp + cy + 0.08)
        pad = (gc - 0.5, yp - 1.05, gc + 0.5, yp - 0.2)
        d.rect("M1", *pad)
        if kind == "A":
            d.vias("M1", *pad, ex=0.05, ey=0.055)
            d.rect("M2", *pad)
            d.rect("M2", gc - 0.4, gA[0], gc + 0.4, pad[1])
        else:
            d.rect("M1", gc - 0.4, gB[0], gc + 0.4, pad[1])
    xmin, xmax = -span_x / 2 - 0.5, span_x / 2 + 0.5

    # drains and cross-coupled gates into solid columns up to the plates, tank_p on the left
    col = (max(7.2, xmax + 1.05), max(7.2, xmax + 1.05) + 2.0)
    d.rect("M1", -col[1], gB[0], xmax, gB[1])
    d.rect("M2", xmin, gA[0], col[1], gA[1])
    d.rect("M4", -col[1], dP[0], xmax, dP[1])
    d.rect("M4", xmin, dN[0], col[1], dN[1])
    for x in (-1, 1):
        d.stack("M1", "TM1", x * col[0], gA[0], x * col[1], dN[1])
        d.rect("TM1", x * col[0], dN[1], x * col[1], dN[1] + 2.2)
    d.rect("M4", xmin, sb[0], xmax, sb[1])
    d.stack("M4", "TM2", -2.2, gA[0] - 1.7, 2.2, sb[1])
    return col, dN[1]


def draw_rails(d, y0, y1):
    # TopMetal2 only along the rails and out to each TopVia2 array, because wide plates add
    # wiring capacitance that dilutes the varactors
    for m in (-1, 1):
        tabs = sorted((min(abs(a), abs(c)), b, max(abs(a), abs(c)), e) for a, b, c, e in d.tops if min(a * m, c * m) > 0)
        d.rect("TM2", m * GAP, y0, m * (GAP + RAIL), y1)
        for k, (a, b, c, e) in enumerate(tabs):
            d.rect("TM2", m * GAP, b, m * max(c, GAP + RAIL), e)
            if k + 1 < len(tabs) and tabs[k + 1][1] - e < 2.0:
                d.rect("TM2", m * GAP, e, m * min(c, tabs[k + 1][2]), tabs[k + 1][1])


def draw(out_path):
    S = SIZES
    tail_w = width_of(S["tail"])
    var_h = var_row() * (S["var"]["rows"] - 1) + S["var"]["w"]
    def mos(kind, key, fingers_key=None):
        size = S[key]
        ng = size.get(fingers_key, 1) if fingers_key else 1
        return kind, dict(w=f"{size['w'] * ng:g}u", l=f"{size['l']}u", ng=str(ng))

    specs = {
        "pair_finger": mos("nmos", "pair"), "tail_dev": mos("nmos", "tail", "fingers"),
        "var_row": mos("pmos", "var", "per_row"), "buf_dev": mos("nmos", "buf", "fingers"),
        "sw_dev": mos("nmos", "sw", "fingers"), "sw_msb_dev": mos("nmos", "sw_msb", "fingers"),
        "inv_p": mos("pmos", "inv_p"), "inv_n": mos("nmos", "inv_n"),
        "ntap_bank": ("ntap1", dict(w="1u", l="1u")), "ptap_bank": ("ptap1", dict(w="0.78u", l="0.78u")),
        "ptap_pair": ("ptap1", dict(w="0.78u", l=f"{S['pair']['w']:g}u")),
        "ptap_tail": ("ptap1", dict(w=f"{tail_w - 0.4:.2f}u", l="0.78u")),
        "ptap_buf": ("ptap1", dict(w=f"{2 * (INNER + width_of(S['buf'])) - 0.4:.2f}u", l="0.78u")),
        "ntap_var": ("ntap1", dict(w="1u", l=f"{var_h:g}u")),
    }
    for key in ("r_var", "r_buf", "r_bank", "r_bank_bias", "c_tail", "c_var", "c_vc", "c_fix", "c_buf", "c_neut", "c_bank"):
        specs[key] = ("rppd" if key[0] == "r" else "cmim", dict(w=f"{S[key][0]}u", l=f"{S[key][1]}u"))

    dev = make_pcells(specs)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell("tidlo_core")
    for c in dev.values():
        lib.add(c)
    d = Drawing(top)
    bottom = -15.6

    # tail, sources on vsst straight into the filter cap's bottom plate
    tl = S["tail"]
    tx0, ty0 = snap(-tail_w / 2), 6.0
    t_strips, t_gates, t_act = mos_geometry(tx0, ty0, tl["w"], tl["l"], tl["fingers"])
    d.place(dev["tail_dev"], tx0, ty0)
    ty1 = ty0 + tl["w"]
    xb, sb = (0.6, 2.2), (2.6, 4.2)
    for k, st in enumerate(t_strips):
        if k % 2 == 0:
            strap(d, st, ty0, ty1, top="M3", m2=(sb[0], ty1 - 0.05), m3=(sb[0], ty1 - 0.05),
                  v2=(sb[0] + 0.1, ty1 - 0.1))
            d.rect("M4", st[0], sb[0], st[1], ty1 - 2.0)
            d.vias("M3", st[0], sb[0] + 0.05, st[1], ty1 - 2.05, ex=0.035, ey=0.0)
        else:
            strap(d, st, ty0, ty1, top="M3", v2=(ty0 + 0.1, ty1 - 1.3), m3=(xb[0], ty1 - 1.2))
            d.vias("M3", st[0], xb[0], st[1], xb[1], ex=0.035, ey=0.05)
    bar = gate_bar(d, t_gates, ty1, "top")
    d.label("M1", "vtail", 0.0, (bar[1] + bar[3]) / 2)
    ptx = snap((tail_w - 0.4) / 2)
    d.place(dev["ptap_tail"], -ptx, 4.4)

    (ct_w, ct_l), ct_x0 = S["c_tail"], 7.0
    ct_y0 = ty0 + 15.0 - ct_l
    place_cap(d, dev, "c_tail", ct_x0 + ct_w / 2, ct_y0 + ct_l / 2)
    d.stack("M1", "M2", t_act[0] - 0.2, sb[0], ct_x0 + ct_w / 2, sb[1])
    d.rect("M4", t_act[0] - 0.2, sb[0], ct_x0 + ct_w / 2, sb[1])
    d.stack("M2", "M5", ct_x0, sb[0], ct_x0 + ct_w / 2, sb[1])
    d.rect("M3", t_act[0] + 0.05, xb[0], ct_x0 - 1.0, xb[1])
    d.rect("M4", t_act[0] + 0.05, xb[0], ct_x0 - 1.0, xb[1])
    d.stack("M4", "TM1", ct_x0 - 4.0, xb[0] - 3.6, ct_x0 - 1.0, xb[1])
    d.rect("TM1", ct_x0 - 4.0, xb[0] - 3.6, ct_x0 + 2.0, sb[1] + 0.2)
    d.rect("M4", -4.5, bottom, -2.5, xb[1])
    d.label("M4", "x", -3.5, bottom + 0.5)
    d.label("M5", "vsst", ct_x0 + 2.0, ct_y0 - 0.1)
    bottom = min(bottom, ct_y0 - 0.6)

    # pair above the tail, s down the axis
    yp = ty1 + 3.3
    col, drain_top = draw_pair(d, dev, yp)
    d.rect("TM2", -2.2, bottom, 2.2, yp - 4.8)
    d.label("TM2", "s", 0.0, bottom + 0.5)
    plate_y0 = yp + 1.45

    # varactors, fixed cap and buffers, one half each side
    r0 = drain_top + 1.3
    by0 = r0 - 0.2 + S["c_var"][1] + 0.6 + 0.3 + 1.6 + GATE_DROP - 0.2
    by1 = by0 + S["buf"]["w"]
    vss_bar = (by1 + 0.3, by1 + 3.3)
    vbuf_y = (r0 + var_h + 3.4, r0 + var_h + 4.4)
    x_inverter = -(S["c_bank"][0] * 1.5 + 2.1 + S["r_bank"][1] + 0.56) - 3.0
    lanes = SimpleNamespace(**{name: x_inverter - offset for name, offset in
                               (("b0", 7.0), ("b1", 7.75), ("b2", 8.5), ("vss", 10.5), ("vdd", 12.5), ("vctrl", 15.0))})
    for m in (-1, 1):
        outer, vbuf_x, vtop = draw_half(d, dev, m, r0, by0, vbuf_y, vss_bar)
    d.rect("M3", -(INNER + width_of(S["var"]) / 2) - 0.3, vtop, INNER + width_of(S["var"]) / 2 + 0.3, vtop + 2.0)
    d.rect("NWell", -(INNER + width_of(S["var"]) + 0.31), r0 - 0.31, INNER + width_of(S["var"]) + 0.31, r0 + var_h + 0.31)
    d.place(dev["ntap_var"], -0.5, r0)
    vdd_y = (r0 + var_h - 0.8, r0 + var_h - 0.2)
    d.stack("M1", "M4", -0.4, vdd_y[0], 0.4, vdd_y[1])
    d.rect("M4", lanes.vdd - 0.4, vdd_y[0], 0.4, vdd_y[1])
    d.stack("M3", "M4", lanes.vdd - 0.4, vdd_y[0], lanes.vdd + 0.4, vdd_y[1])
    d.rect("M4", -vbuf_x - 0.3, vbuf_y[0], vbuf_x + 0.3, vbuf_y[1])
    d.label("M4", "vbuf", -vbuf_x, sum(vbuf_y) / 2)

    fw = S["c_fix"][0]
    fy = vtop + 2.0 + 1.0 + max(1.0, fw / 2)
    fix_mim = place_cap(d, dev, "c_fix", -GAP - 0.25 - fw / 2, fy)
    half = max(1.0, fw / 2)
    d.rect("TM1", -GAP - 0.2 - max(2.0, fw), fy - half, -GAP - 0.2, fy + half)
    d.vias("TM1", -GAP - 0.2 - max(2.0, fw), fy - half, -GAP - 0.2, fy + half)
    d.rect("M5", fix_mim[0] - 0.6, fy - half, GAP + 2.5, fy + half)
    d.stack("M5", "TM1", GAP + 0.5, fy - half, GAP + 2.5, fy + half)
    d.vias("TM1", GAP + 0.5, fy - half, GAP + 2.5, fy + half)

    # buffers' shared source strap, the vss pin
    bw = INNER + width_of(S["buf"])
    tap_y = by0 - 1.35 - GATE_DROP
    d.place(dev["ptap_buf"], -bw + 0.2, tap_y)
    d.rect("M1", -0.4, tap_y + 0.09, 0.4, vss_bar[0])
    for layer in ("M1", "M2"):
        d.rect(layer, lanes.vss - 0.6, vss_bar[0], -lanes.vss, vss_bar[1])
    d.vias("M1", -bw, vss_bar[0], bw, vss_bar[1])
    d.stack("M2", "M3", lanes.vss - 0.6, vss_bar[0], lanes.vss + 0.6, vss_bar[1])

    # The vss pin sits on the strap itself, because each of Magic's vias counts 9 ohm and
    # 16 mA through any via stack would spend the 2 mV that the buffers' ground may drop.
    d.label("M2", "vss", 0.0, sum(vss_bar) / 2)

    # bank rows above the buffers
    yb0 = by1 + 7.0
    y_top = yb0
    for k, inst in enumerate(S["bank"]):
        y_top = draw_bank_unit(d, dev, inst, yb0 + k * PITCH, lanes)
    for name in ("b0", "b1", "b2"):
        x = getattr(lanes, name)
        d.rect("M3", x - 0.15, yb0, x + 0.15, y_top)
        d.label("M3", name, x, yb0 + 0.5)
    d.rect("M3", lanes.vdd - 0.4, vdd_y[0], lanes.vdd + 0.4, y_top)
    d.label("M3", "vdd", lanes.vdd, vdd_y[1] + 2.0)

    # vss lane down to the tail's bulk tap and XCvc
    d.rect("M3", lanes.vss - 0.6, 4.4, lanes.vss + 0.6, y_top)
    d.stack("M1", "M3", lanes.vss - 0.6, 4.54, lanes.vss + 0.6, 5.04)
    d.rect("M1", lanes.vss - 0.6, 4.54, -ptx + 0.5, 5.04)

    # substrate tap beside the pair, which stands beyond latch-up reach of the tail's tap
    d.place(dev["ptap_pair"], -col[1] - 2.0, yp)
    d.rect("M1", lanes.vss - 0.6, yp + 3.0, -col[1] - 1.6, yp + 4.0)
    d.stack("M1", "M3", lanes.vss - 0.6, yp + 3.0, lanes.vss + 0.6, yp + 4.0)
    d.place(dev["ptap_pair"], col[1] + 1.22, yp)
    d.rect("M1", col[1] + 1.3, 4.54, col[1] + 1.9, yp + 1.0)
    d.rect("M1", ptx - 0.5, 4.54, col[1] + 1.9, 5.04)
    vc_mim = place_cap(d, dev, "c_vc", -7.0 - S["c_vc"][0] / 2, 3.0 + S["c_vc"][1] / 2)
    d.stack("M3", "M5", vc_mim[0] - 0.6, 11.0, vc_mim[0] + 0.4, 13.0)
    d.rect("M3", lanes.vss - 0.6, 11.0, vc_mim[0] + 0.4, 13.0)

    # vctrl from XCvc up the left edge to the varactor strap
    d.rect("TM1", vc_mim[0] - 3.4, 14.0, vc_mim[0] + 1.0, 16.0)
    d.stack("M4", "TM1", vc_mim[0] - 3.4, 14.0, vc_mim[0] - 1.4, 16.0)
    vy = (vtop + 0.5, vtop + 1.5)
    d.rect("M4", lanes.vctrl - 0.5, 14.5, vc_mim[0] - 1.4, 15.5)
    d.rect("M4", lanes.vctrl - 0.5, 14.5, lanes.vctrl + 0.5, vy[1])
    d.rect("M4", lanes.vctrl - 0.5, vy[0], -2.0, vy[1])
    d.stack("M3", "M4", -(INNER + width_of(S["var"]) / 2) - 0.3, vy[0], -2.0, vy[1])
    d.label("M4", "vctrl", lanes.vctrl, 30.0)

    # tank rails, pins beside the pair
    for x in (-1, 1):
        d.vias("TM1", x * col[0], plate_y0, x * col[1], drain_top)
    draw_rails(d, plate_y0, y_top + 0.5)
    d.label("TM2", "tank_p", -GAP - RAIL / 2, plate_y0 + 1.0)
    d.label("TM2", "tank_n", GAP + RAIL / 2, plate_y0 + 1.0)

    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    lib.write_gds(out_path)
    return top


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tidlo_core.gds"
    cell = draw(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {out}: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
