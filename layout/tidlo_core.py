#!/usr/bin/env python3
"""Draw the Tidlo oscillator core (tidlo_core) on IHP SG13G2.

The devices are the kit's PCells (library SG13_dev), made one at a time with the
klayout module; placement and wiring are drawn with gdstk.  The result is
build/gds/tidlo_core.gds (never committed).

Floor plan, bottom to top, symmetric about x = 0 except the tail band:
  tail (16 fingers) centred, filter cap XCt to its right, x bus and pins at the bottom edge;
  seven bank units stacked on the axis, their caps under the tank rails;
  buffers and XCfix between XCbp and XCbn;
  varactor arrays in one n-well between XCvp and XCvn, XCvc at the far left;
  the cross-coupled pair, ABBABAAB, right under the tank pins on the top edge.
Tank rails are TopMetal2 at |x| = 14..20 um; s runs down the axis on TopMetal2.
Units are micrometres.
"""
import os
import sys
import tempfile

import gdstk

# ---------------------------------------------------------------------------
# Device sizes (the circuit designer retunes these; keep circuits/tidlo_core.spice in step)
# cmim sizes are (w, l) in um; mos sizes are per finger.
SIZES = {
    "pair":  dict(w=7.0, l=0.13, fingers=4),          # per side, one PCell per finger
    "tail":  dict(w=17.0, l=0.5, fingers=16),         # one multi-finger PCell
    "var":   dict(w=3.0, l=0.13, rows=4, per_row=7),  # per side: rows x per_row fingers
    "buf":   dict(w=6.0, l=0.13, fingers=5),          # per side
    "sw":    dict(w=4.0, l=0.13, fingers=2),          # bank switch
    "inv_p": dict(w=0.6, l=0.13),
    "inv_n": dict(w=0.3, l=0.13),
    "c_tail": (36.0, 36.0),   # XCt
    "c_var":  (20.0, 20.0),   # XCvp, XCvn
    "c_vc":   (18.0, 18.0),   # XCvc
    "c_fix":  (4.78, 4.78),   # XCfix
    "c_buf":  (12.0, 12.0),   # XCbp, XCbn
    "c_bank": (1.9, 1.9),     # XCa, XCb of each bank unit
    "r_var":  (0.5, 3.0),     # XRvp, XRvn (w, l)
    "r_buf":  (0.5, 8.0),     # XRbp, XRbn
    "r_bank": (0.5, 10.0),    # XRg, XRa, XRb
    # bank units bottom to top, by schematic instance name (Xbit<k>... is driven by b<k>)
    "bank_units": ["Xbit2a", "Xbit1a", "Xbit2b", "Xbit0", "Xbit2c", "Xbit1b", "Xbit2d"],
}
# ---------------------------------------------------------------------------

GRID = 0.005
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
    "TV2": (133, 0), "TM2": (134, 0),
}
LABEL_TYPE = 25
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
# via between METALS[i] and METALS[i+1]: (layer, size, space, enclosure)
# (space 0.29: the rule for arrays of more than 3 x 3 vias, used everywhere)
VIAS = [("V1", 0.19, 0.29, 0.05), ("V2", 0.19, 0.29, 0.05), ("V3", 0.19, 0.29, 0.05),
        ("V4", 0.19, 0.29, 0.05), ("TV1", 0.42, 0.42, 0.42), ("TV2", 0.9, 1.06, 0.5)]


def snap(v):
    return round(round(v / GRID) * GRID, 4)


# ----------------------------------------------------------------- PCells --
def make_pcells(specs):
    """specs: {key: (pcell, {param: 'value'})}.  Returns {key: gdstk.Cell}, flattened."""
    kl = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
    os.environ.setdefault("KLAYOUT_PATH", kl)
    sys.path.append(os.path.join(kl, "python"))
    sys.path.append(os.path.join(kl, "python/pycell4klayout-api/source/python"))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

    ly = db.Layout()
    ly.dbu = 0.001
    for key, (pcell, params) in specs.items():   # one PCell at a time
        variant = ly.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"no PCell {pcell} in SG13_dev")
        top = ly.create_cell(key)
        top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        top.flatten(True)
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, "devices.gds")
        opts = db.SaveLayoutOptions()
        opts.select_all_cells()
        ly.write(path, opts)
        lib = gdstk.read_gds(path)
    cells = {c.name: c for c in lib.cells}
    return {key: cells[key] for key in specs}


def bbox_of(cell, layer):
    lay, dt = LAYERS[layer]
    polys = cell.get_polygons(layer=lay, datatype=dt)
    xs = [p[0] for poly in polys for p in poly.points]
    ys = [p[1] for poly in polys for p in poly.points]
    return min(xs), min(ys), max(xs), max(ys)


# ---------------------------------------------------------------- drawing --
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        lay, dt = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))

    def label(self, layer, text, x, y):
        lay, _ = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=LABEL_TYPE))

    def place(self, dev, x, y, rotation=0.0):
        self.cell.add(gdstk.Reference(dev, (snap(x), snap(y)), rotation=rotation))

    def vias(self, lower, x0, y0, x1, y1, ex=None, ey=None):
        """Fill the rectangle with the via array above metal `lower`."""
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
        """Metals lo..hi on the rectangle, with via arrays between them."""
        i0, i1 = METALS.index(lo), METALS.index(hi)
        for i in range(i0, i1 + 1):
            self.rect(METALS[i], x0, y0, x1, y1)
        for i in range(i0, i1):
            self.vias(METALS[i], x0, y0, x1, y1, ex, ey)


def mos_geometry(x0, y0, w, l, ng):
    """Strips (x0, x1) widened to 0.26 um and gate (x0, x1) of a kit MOS PCell placed at (x0, y0)."""
    pitch = l + 0.38
    strips = [(x0 + 0.07 + k * pitch - 0.05, x0 + 0.07 + k * pitch + 0.21) for k in range(ng + 1)]
    gates = [(x0 + 0.34 + k * pitch, x0 + 0.34 + k * pitch + l) for k in range(ng)]
    width = 0.34 * 2 + ng * l + (ng - 1) * 0.38
    return strips, gates, (x0, y0, x0 + width, y0 + w)


def gate_bar(d, gates, y_edge, side):
    """Poly bar joining the gates beyond the Activ edge y_edge, one contact per gate, and an M1 bar.
    Returns the M1 bar (x0, y0, x1, y1)."""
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


def strap(d, strip, y0, y1, top="M2", m2=None, m3=None):
    """M1 overlay over a source/drain strip, vias up to `top`; m2/m3 give the (y0, y1) of
    those layers when they must reach beyond the Activ."""
    x0, x1 = strip
    d.rect("M1", x0, y0, x1, y1)
    ya, yb = y0 + 0.05, y1 - 0.05
    d.vias("M1", x0, ya + 0.05, x1, yb - 0.05, ex=0.035, ey=0.0)
    m2y = m2 or (ya, yb)
    d.rect("M2", x0, m2y[0], x1, m2y[1])
    if top == "M3":
        d.vias("M2", x0, ya + 0.05, x1, yb - 0.05, ex=0.035, ey=0.0)
        m3y = m3 or (ya, yb)
        d.rect("M3", x0, m3y[0], x1, m3y[1])


def rppd_rotated(d, dev, x_right, y_bottom, length):
    """A resistor lying along x, its body from x_right - length to x_right and y_bottom + 0..0.5.
    Returns the centres of its (left, right) contacts."""
    d.place(dev, x_right, y_bottom, rotation=1.5707963267948966)
    yc = y_bottom + 0.25
    return (x_right - length - 0.28, yc), (x_right + 0.28, yc)


def contact_pad(d, xc, yc, lo="M1", hi="M2", half=0.15, half_y=0.25):
    d.stack(lo, hi, xc - half, yc - half_y, xc + half, yc + half_y)


# ------------------------------------------------------------------ core --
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
        "ptap_buf": ("ptap1", dict(w="18u", l="0.78u")),
        "ptap_pair": ("ptap1", dict(w="13u", l="0.78u")),
    }
    for key in ("c_tail", "c_var", "c_vc", "c_fix", "c_buf", "c_bank"):
        specs[key] = ("cmim", dict(w=f"{S[key][0]}u", l=f"{S[key][1]}u"))
    n_var_rows = S["var"]["rows"]
    specs["ntap_var"] = ("ntap1", dict(w="1u", l=f"{4.6 * (n_var_rows - 1) + 3.0:g}u"))

    dev = make_pcells(specs)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell("tidlo_core")
    for c in dev.values():
        lib.add(c)
    d = Drawing(top)

    def cap(key, xc, yc):
        """Place a cmim centred at (xc, yc); returns MIM box and top-plate (TM1) box."""
        w, l = S[key]
        x0, y0 = snap(xc - w / 2), snap(yc - l / 2)
        d.place(dev[key], x0, y0)
        t = bbox_of(dev[key], "TM1")
        return (x0, y0, x0 + w, y0 + l), (x0 + t[0], y0 + t[1], x0 + t[2], y0 + t[3])

    RAIL = (14.0, 20.0)           # |x| of the tank rails
    RC = sum(RAIL) / 2            # rail centre, also the cap column centre
    TRUNK = {"vdd": -16.0, "vss": -15.25, "b2": -14.5, "b1": -13.75, "b0": -13.0}
    TW = 0.175                    # half width of a trunk

    # ================================================================ tail band
    tl = S["tail"]
    t_strips, t_gates, t_act = mos_geometry(0, 0, tl["w"], tl["l"], tl["fingers"])
    tx0 = snap(-t_act[2] / 2)
    ty0 = 5.2
    t_strips, t_gates, t_act = mos_geometry(tx0, ty0, tl["w"], tl["l"], tl["fingers"])
    d.place(dev["tail_dev"], tx0, ty0)
    ty1 = ty0 + tl["w"]
    xb = (1.0, 3.0)                               # x bus, M4 + M5
    xbus_x1 = max(10.0, t_act[2] + 2.8)
    d.stack("M4", "M5", t_act[0] - 0.4, xb[0], xbus_x1, xb[1])
    d.rect("M5", 2.0, 0.0, 5.0, xb[1])            # x pin on the bottom edge
    d.label("M5", "x", 3.5, 0.5)
    # ptap row and vss bus
    ptx = snap((tail_w - 0.4) / 2)
    d.place(dev["ptap_tail"], -ptx, 3.6)
    d.rect("M2", TRUNK["vss"] - 0.2, 3.5, t_act[2] + 0.4, 4.5)
    d.vias("M1", -ptx + 0.12, 3.69, ptx - 0.12, 4.29)
    d.label("M2", "vss", 0.0, 4.0)
    for k, st in enumerate(t_strips):
        if k % 2 == 0:   # source: vss
            strap(d, st, ty0, ty1, top="M2", m2=(3.5, ty1 - 0.05))
        else:            # drain: x
            strap(d, st, ty0, ty1, top="M3", m3=(xb[0], ty1 - 0.05))
            d.vias("M3", st[0], xb[0], st[1], xb[1], ex=0.035, ey=0.05)
    bar = gate_bar(d, t_gates, ty1, "top")
    d.label("M1", "vtail", 0.0, (bar[1] + bar[3]) / 2)
    # XCt beside the tail; x reaches its top plate on TopMetal1
    ct_w, ct_l = S["c_tail"]
    ct_mim, ct_tm1 = cap("c_tail", xbus_x1 + 1.6 + ct_w / 2, 1.6 + ct_l / 2)
    d.vias("M5", 8.0, xb[0], xbus_x1, xb[1])
    d.rect("TM1", 8.0, xb[0], ct_tm1[0] + 2.5, ct_tm1[1] + 2.5)
    vx = (ct_mim[0] + ct_mim[2]) / 2
    d.rect("M5", vx - 2.0, 0.0, vx + 2.0, ct_mim[1])    # vsst on the bottom edge
    d.label("M5", "vsst", vx, 0.5)

    # ================================================================ bank
    HU = 8.4
    yb0 = 41.0
    units = S["bank_units"]
    L_rb = S["r_bank"][1]
    bank_top = yb0 + HU * len(units)
    for name in ("vdd", "b2", "b1", "b0"):
        d.rect("M3", TRUNK[name] - TW, yb0 - 0.5, TRUNK[name] + TW, bank_top)
        d.label("M3", name, TRUNK[name], yb0)
    d.rect("M3", TRUNK["vss"] - TW, 3.5, TRUNK["vss"] + TW, bank_top)
    d.vias("M2", TRUNK["vss"] - 0.2, 3.5, TRUNK["vss"] + 0.2, 4.5)

    def tap(net, y, x_to, layer="M1"):
        """From the trunk of `net` at height y, a horizontal wire on `layer` to x_to."""
        x = TRUNK[net]
        d.stack(layer, "M3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        d.rect(layer, min(x - 0.2, x_to), y - 0.15, max(x + 0.2, x_to), y + 0.15)

    for u, inst in enumerate(units):
        bit = "b" + inst[4]
        yb = yb0 + u * HU
        # resistors
        g_l, g_r = rppd_rotated(d, dev["r_bank"], -0.6, yb + 0.5, L_rb)
        a_l, a_r = rppd_rotated(d, dev["r_bank"], -2.2, yb + 1.9, L_rb)
        b_l, b_r = rppd_rotated(d, dev["r_bank"], 2.2 + L_rb, yb + 1.9, L_rb)
        # switch, gate below
        sw = S["sw"]
        s_strips, s_gates, s_act = mos_geometry(0, 0, sw["w"], sw["l"], sw["fingers"])
        sx0 = snap(-s_act[2] / 2)
        sy0 = yb + 3.4
        s_strips, s_gates, s_act = mos_geometry(sx0, sy0, sw["w"], sw["l"], sw["fingers"])
        d.place(dev["sw_dev"], sx0, sy0)
        sy1 = sy0 + sw["w"]
        gbar = gate_bar(d, s_gates, sy0, "bottom")
        d.rect("M1", g_r[0] - 0.13, g_r[1] - 0.23, g_r[0] + 0.13, gbar[3])   # gate to Rg
        da_y = (yb + 7.7, yb + 8.0)
        for k, st in enumerate(s_strips):
            if k % 2 == 0:   # da
                strap(d, st, sy0, sy1, top="M2", m2=(sy0 + 0.05, da_y[1]))
            else:            # db
                strap(d, st, sy0, sy1, top="M3", m3=(sy0 + 0.05, da_y[1]))
        # da: M2 bar to XCa; Ra's right end joins it
        xa = -RC
        d.rect("M2", xa - 0.3, da_y[0], s_strips[-1][1], da_y[1])
        contact_pad(d, a_r[0], a_r[1])
        d.rect("M2", a_r[0] - 0.15, a_r[1], a_r[0] + 0.15, da_y[1])
        # db: M3 bar to XCb; Rb's left end joins it
        d.rect("M3", s_strips[1][0], da_y[0], RC + 0.3, da_y[1])
        contact_pad(d, b_l[0], b_l[1], hi="M3")
        d.rect("M3", b_l[0] - 0.15, b_l[1], b_l[0] + 0.15, da_y[1])
        # bank caps under the rails
        cb_w, cb_l = S["c_bank"]
        cyc = yb + 5.6 + cb_l / 2
        for side, net_y in ((-1, da_y), (1, da_y)):
            mim, tm1 = cap("c_bank", side * RC, cyc)
            pad = max(1.9, cb_w, cb_l) / 2          # room for one TopVia2
            pad_box = (side * RC - pad, cyc - pad, side * RC + pad, cyc + pad)
            d.rect("TM1", *pad_box)
            d.stack("M2" if side < 0 else "M3", "M5", side * RC - 0.3, net_y[0] - 0.15,
                    side * RC + 0.3, net_y[1] + 0.15)
            d.vias("TM1", *pad_box)
        # bitb: M2 line joining Ra's left end, Rb's right end and the inverter output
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
        # taps: ptap and ntap in their own n-well
        d.place(dev["ptap_bank"], -8.6, yb + 3.06)
        d.place(dev["ntap_bank"], -7.6, yb + 5.2)
        d.rect("NWell", -7.84, yb + 4.96, px0 + 0.81 + 0.31, yb + 6.44)
        tap("vss", yb + 3.45, sx[1])
        tap("vdd", yb + 5.7, sx[1])
        # Inner nets carry the schematic's names: the units are interchangeable, so LVS alone
        # would leave them unnamed, and the extraction could not give the switch its rfmode=1.
        inner = inst.lower() + "/"
        d.label("M1", inner + "gate", g_r[0], (g_r[1] + gbar[1]) / 2)
        d.label("M2", inner + "da", -RC + 1.0, sum(da_y) / 2)
        d.label("M3", inner + "db", RC - 1.0, sum(da_y) / 2)
        d.label("M2", inner + "bitb", 0.0, sum(bb_y) / 2)
        tap(bit, yb + 4.5, gc)                      # inverter input
        tap(bit, g_l[1], g_l[0] + 0.15)             # Rg's far end
        contact_pad(d, g_l[0], g_l[1], lo="M1", hi="M1")

    # ================================================================ tank rails
    rail_y0 = yb0 + 5.0
    # ================================================================ buffer row
    cbw, cbl = S["c_buf"]
    buf_cap_y = bank_top + 1.8 + cbl / 2
    bf = S["buf"]
    by0 = bank_top + 3.2
    by1 = by0 + bf["w"]
    vss_bar = (by1 + 0.3, by1 + 0.7)
    out_bar = (by1 + 1.0, by1 + 1.4)
    L_rbuf = S["r_buf"][1]
    vbuf_y = by0 + 0.4 + L_rbuf + 0.28
    d.rect("M2", TRUNK["vss"] - 0.2, vss_bar[0], 9.05, vss_bar[1])
    d.vias("M2", TRUNK["vss"] - 0.2, vss_bar[0], TRUNK["vss"] + 0.2, vss_bar[1])
    d.rect("M3", TRUNK["vss"] - TW, bank_top, TRUNK["vss"] + TW, vss_bar[1])
    ptap_y = bank_top + 1.5
    d.place(dev["ptap_buf"], -9.0, ptap_y)
    d.rect("M1", TRUNK["vss"] - 0.2, ptap_y + 0.24, -8.8, ptap_y + 0.54)
    d.stack("M1", "M3", TRUNK["vss"] - 0.2, ptap_y + 0.19, TRUNK["vss"] + 0.2, ptap_y + 0.59)
    bw_x = mos_geometry(0, 0, bf["w"], bf["l"], bf["fingers"])[2][2]
    for side, gnet, onet in ((-1, "gbp", "outn"), (1, "gbn", "outp")):
        bx0 = -9.0 if side < 0 else 9.0 - bw_x
        b_strips, b_gates, b_act = mos_geometry(bx0, by0, bf["w"], bf["l"], bf["fingers"])
        d.place(dev["buf_dev"], bx0, by0)
        gb = gate_bar(d, b_gates, by0, "bottom")
        # coupling cap and its bottom plate to the gate bar
        mim, tm1 = cap("c_buf", side * RC, buf_cap_y)
        tv = (max(abs(tm1[0]), RAIL[0]), min(abs(tm1[2]), RAIL[1]))
        d.vias("TM1", side * tv[0], tm1[1], side * tv[1], tm1[3])
        d.rect("M5", side * (RC - cbw / 2 - 0.55), by0 - 0.65, side * 9.3, by0 - 0.05)
        d.stack("M1", "M5", side * 9.9, by0 - 0.65, side * 9.3, by0 - 0.05)
        rx = side * 5.15 - 0.25
        d.rect("M1", side * 9.3, gb[1], rx + 0.25, gb[3])
        # bias resistor to vbuf
        d.place(dev["r_buf"], rx, by0 + 0.4)
        d.rect("M1", rx + 0.02, gb[1], rx + 0.48, by0 + 0.4 - 0.13)
        contact_pad(d, rx + 0.25, vbuf_y, half=0.15, half_y=0.15)
        for k, st in enumerate(b_strips):
            if (k + (side > 0)) % 2 == 0:   # source: vss (mirrored on the n side)
                strap(d, st, by0, by1, top="M2", m2=(by0 + 0.05, vss_bar[1]))
            else:            # drain: out
                strap(d, st, by0, by1, top="M3", m3=(by0 + 0.05, out_bar[1]))
        ox = (min(b_strips[0][0], b_strips[-1][0]), max(b_strips[0][1], b_strips[-1][1]))
        d.rect("M3", ox[0], out_bar[0], ox[1], out_bar[1])
        d.label("M3", onet, (ox[0] + ox[1]) / 2, (out_bar[0] + out_bar[1]) / 2)
    d.rect("M2", -5.3, vbuf_y - 0.15, 5.3, vbuf_y + 0.15)
    d.label("M2", "vbuf", 0.0, vbuf_y)
    # XCfix between the buffers: top plate to XCbp's (tank_p), bottom plate to XCbn's top plate (tank_n)
    fix_mim, fix_tm1 = cap("c_fix", 0.0, buf_cap_y)
    fy = (buf_cap_y - 0.9, buf_cap_y + 0.9)
    d.rect("TM1", -RC + S["c_buf"][0] / 2 - 0.5, fy[0], fix_tm1[0], fy[1])
    fx5 = fix_mim[2] + 0.6
    tm1_x0 = fix_tm1[2] + 1.66
    d.rect("M5", fx5 - 0.1, fy[0], tm1_x0 + 1.3, fy[1])
    d.vias("M5", tm1_x0, fy[0], tm1_x0 + 1.3, fy[1], ex=0.42, ey=0.42)
    d.rect("TM1", tm1_x0, fy[0], RC - S["c_buf"][0] / 2 + 0.5, fy[1])

    # ================================================================ varactor row
    cvw, cvl = S["c_var"]
    vy_base = buf_cap_y + cbl / 2 + 1.8          # XCvp bottom
    var_cap_y = vy_base + cvl / 2
    vr = S["var"]
    v_rows = [vy_base + 1.0 + r * 4.6 for r in range(vr["rows"])]
    vw_x = mos_geometry(0, 0, vr["w"], vr["l"], vr["per_row"])[2][2]
    v_edge = 1.6 + vw_x                          # outer Activ edge of an array row, |x|
    var_cx = max(RC, v_edge + 0.88 + cvw / 2 + 0.55)
    for side in (-1, 1):
        mim, tm1 = cap("c_var", side * var_cx, var_cap_y)
        tv = (max(abs(tm1[0]), RAIL[0]), min(abs(tm1[2]), RAIL[1]))
        d.vias("TM1", side * tv[0], tm1[1], side * tv[1], tm1[3])
        plate_edge = side * (var_cx - cvw / 2 - 0.6)
        for r, y0 in enumerate(v_rows):
            vx0 = -1.6 - vw_x if side < 0 else 1.6
            v_strips, v_gates, v_act = mos_geometry(vx0, y0, vr["w"], vr["l"], vr["per_row"])
            d.place(dev["var_row"], vx0, y0)
            gb = gate_bar(d, v_gates, y0, "bottom")
            st_x = (side * (v_edge + 0.88), side * (v_edge + 0.28))
            d.rect("M1", st_x[0], gb[1], gb[0] if side < 0 else gb[2], gb[3])
            d.stack("M1", "M5", st_x[0], y0 - 0.65, st_x[1], y0 - 0.05)
            d.rect("M5", plate_edge + side * 0.05, y0 - 0.65, st_x[1], y0 - 0.05)
            for st in v_strips:
                strap(d, st, y0, y0 + vr["w"], top="M2", m2=(y0 + 0.05, y0 + vr["w"] + 0.6))
            if side > 0:
                d.rect("M2", -1.6 - vw_x - 0.03, y0 + vr["w"] + 0.3, 1.6 + vw_x + 0.03, y0 + vr["w"] + 0.6)
                d.vias("M2", -0.3, y0 + vr["w"] + 0.3, 0.3, y0 + vr["w"] + 0.6, ex=0.05, ey=0.055)
        # gate bias resistor: gate end to the plate, far end to the buffer vss bar
        rx = side * (abs(plate_edge) + 1.35) - 0.25
        ry = v_rows[0] + 0.9
        d.place(dev["r_var"], rx, ry)
        top_c = ry + S["r_var"][1] + 0.28
        d.stack("M1", "M5", rx - 0.05, top_c - 0.3, rx + 0.55, top_c + 0.3)
        contact_pad(d, rx + 0.25, ry - 0.28, half=0.15, half_y=0.15)
        d.rect("M2", rx + 0.1, vss_bar[0], rx + 0.4, ry - 0.13)
    # n-well and tap of both varactor arrays
    vtop = v_rows[-1] + vr["w"]
    d.rect("NWell", -1.6 - vw_x - 0.31, v_rows[0] - 0.31, 1.6 + vw_x + 0.31, vtop + 0.31)
    d.place(dev["ntap_var"], -0.5, v_rows[0])
    vdd_y = (vtop + 1.2, vtop + 1.5)
    d.rect("M1", -0.42, v_rows[0] + 0.15, 0.42, vdd_y[1])
    d.rect("M2", TRUNK["vdd"] - 0.2, vdd_y[0], 0.42, vdd_y[1])
    d.vias("M1", -0.42, vdd_y[0], 0.42, vdd_y[1], ey=0.055)
    d.rect("M3", TRUNK["vdd"] - TW, bank_top, TRUNK["vdd"] + TW, vdd_y[1])
    d.vias("M2", TRUNK["vdd"] - 0.2, vdd_y[0], TRUNK["vdd"] + 0.2, vdd_y[1], ey=0.055)
    # vctrl: trunk on the axis, line under XCvp to XCvc
    d.rect("M3", -0.3, v_rows[0] + vr["w"] + 0.3, 0.3, v_rows[-1] + vr["w"] + 0.6)
    d.label("M3", "vctrl", 0.0, v_rows[0] + vr["w"] + 0.45)
    vc_y = (v_rows[2] + 1.2, v_rows[2] + 1.6)
    vcw, vcl = S["c_vc"]
    vc_x = -(var_cx + cvw / 2 + 0.6 + 2.2 + 0.6 + vcw / 2)
    vc_mim, vc_tm1 = cap("c_vc", vc_x, var_cap_y)
    isl = (vc_mim[2] + 0.6 + 0.3, vc_mim[2] + 0.6 + 1.0)
    d.rect("TM1", vc_tm1[2] - 0.5, vc_y[0] - 0.8, isl[1] + 0.42, vc_y[1] + 0.8)
    d.rect("M5", isl[0], vc_y[0] - 0.8, isl[1], vc_y[1] + 0.8)
    d.vias("M5", isl[0] - 0.32, vc_y[0] - 0.8, isl[1] + 0.32, vc_y[1] + 0.8, ex=0.42, ey=0.42)
    d.rect("M4", isl[0], vc_y[0], 0.3, vc_y[1])
    d.vias("M4", isl[0], vc_y[0], isl[1], vc_y[1])
    d.vias("M3", -0.3, vc_y[0], 0.3, vc_y[1])
    # XCvc bottom plate to vss
    vs_y = (vss_bar[1] + 4.0, vss_bar[1] + 4.4)
    d.rect("M2", vc_mim[2] + 0.1 - 0.6, vs_y[0], TRUNK["vss"] + 0.2, vs_y[1])
    d.rect("M3", TRUNK["vss"] - TW, vss_bar[1], TRUNK["vss"] + TW, vs_y[1])
    d.vias("M2", TRUNK["vss"] - 0.2, vs_y[0], TRUNK["vss"] + 0.2, vs_y[1], ey=0.05)
    cx = vc_mim[2] - 0.4
    d.rect("M2", cx - 0.3, vs_y[0], cx + 0.3, vc_mim[1] + 0.7)
    d.stack("M2", "M5", cx - 0.3, vc_mim[1] + 0.1, cx + 0.3, vc_mim[1] + 0.7)

    # ================================================================ pair
    pr = S["pair"]
    yp = var_cap_y + cvl / 2 + 0.6 + 5.4
    n_f = 2 * pr["fingers"]
    pitch = 1.5
    span = (n_f - 1) * pitch + 0.81
    pattern = "ABBABAAB" if pr["fingers"] == 4 else ("AB" * pr["fingers"])
    gA = (yp - 1.25, yp - 0.95)     # gates of A fingers (tank_n), M2
    gB = (yp - 1.85, yp - 1.55)     # gates of B fingers (tank_p), M1
    sb = (yp - 3.2, yp - 2.4)       # s bus, M4
    dP = (yp + 7.5, yp + 8.3)       # drains of A (tank_p), M4
    dN = (yp + 8.9, yp + 9.7)       # drains of B (tank_n), M4
    yt = yp + pr["w"]
    xs = {"A": [], "B": []}
    for i, kind in enumerate(pattern):
        x0 = snap(-span / 2 + i * pitch)
        strips, gates, act = mos_geometry(x0, yp, pr["w"], pr["l"], 1)
        d.place(dev["pair_finger"], x0, yp)
        s_st, d_st = (strips[0], strips[1]) if i < n_f // 2 else (strips[1], strips[0])
        strap(d, s_st, yp, yt, top="M3", m2=(yp + 0.05, yt - 0.05), m3=(sb[0], yt - 0.05))
        d.vias("M3", s_st[0], sb[0], s_st[1], sb[1], ex=0.035, ey=0.05)
        bus = dP if kind == "A" else dN
        strap(d, d_st, yp, yt, top="M3", m2=(yp + 0.05, yt - 0.05), m3=(yp + 0.05, bus[1]))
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
        xs[kind].append((gc, d_st))
    xmin = -span / 2 - 0.1
    xmax = span / 2 + 0.1
    d.rect("M2", xmin, gA[0], RAIL[1] - 1.0, gA[1])
    d.rect("M1", -(RAIL[1] - 1.0), gB[0], xmax, gB[1])
    d.stack("M1", "TM2", -(RAIL[1] - 1.0), yp - 2.7, -(RAIL[0] + 1.0), yp - 0.7)
    d.stack("M2", "TM2", RAIL[0] + 1.0, yp - 2.7, RAIL[1] - 1.0, yp - 0.7)
    d.rect("M4", xmin, sb[0], xmax, sb[1])
    d.stack("M4", "TM2", -1.25, yp - 4.6, 1.25, sb[1])
    d.rect("TM2", -1.25, 0.0, 1.25, yp - 4.6)     # s down the axis to the bottom edge
    d.label("TM2", "s", 0.0, 1.0)
    d.rect("M4", -(RAIL[1] - 1.0), dP[0], xmax, dP[1])
    d.rect("M4", xmin, dN[0], RAIL[1] - 1.0, dN[1])
    d.stack("M4", "TM2", -(RAIL[1] - 1.0), dP[0] - 0.6, -(RAIL[0] + 1.0), dP[1] + 0.6)
    d.stack("M4", "TM2", RAIL[0] + 1.0, dN[0] - 0.6, RAIL[1] - 1.0, dN[1] + 0.6)
    # ptap below the pair, vss over to XCvc's plate
    pty = yp - 3.7
    d.place(dev["ptap_pair"], -6.5, pty)
    d.rect("M1", cx - 0.3, pty + 0.09, -6.0, pty + 0.69)
    d.rect("M1", cx - 0.3, vc_mim[3] - 0.6, cx + 0.3, pty + 0.69)
    d.stack("M1", "M5", cx - 0.3, vc_mim[3] - 0.6, cx + 0.3, vc_mim[3])

    # ================================================================ tank rails and pins
    y_top = yp + 11.0
    for side, net in ((-1, "tank_p"), (1, "tank_n")):
        d.rect("TM2", side * RAIL[0], rail_y0, side * RAIL[1], y_top)
        d.label("TM2", net, side * RC, y_top - 1.0)

    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    lib.write_gds(out_path)
    return top


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tidlo_core.gds"
    cell = draw(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {out}: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2")
