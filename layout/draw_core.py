#!/usr/bin/env python3
"""TEXLO drawn core: gdstk layout of the cells core and tank (the level lco less the coil).

Writes build/layout/core.gds and build/layout/tank.gds (never committed); signoff's drawn checks
(Magic and KLayout DRC, Magic extraction and netgen LVS, capacitance extraction) read them.
Units are um; every coordinate lands on the kit's 5 nm grid.
"""
import os
import sys

import gdstk

GRID = 0.005

# sky130 GDS layers (layer, datatype): drawing, and the text/pin purposes Magic reads as labels
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "hvtp": (78, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
}
TXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5),
       "met5": (72, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16),
       "met5": (72, 16)}


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    """One drawn rectangle on a named layer."""
    lay, dt = L[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=lay, datatype=dt))


def port(cell, layer, name, x0, y0, x1, y1):
    """A port: the metal, its pin shape and its text, in the top cell."""
    rect(cell, layer, x0, y0, x1, y1)
    lay, dt = PIN[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=lay, datatype=dt))
    lay, dt = TXT[layer]
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=lay,
                         texttype=dt))


# --- Helper A: MOS rows, guard rings, via stacks; the cell core -------------------------------
# Rule values (sky130 periphery rules) behind the constants below:
# SD 0.29: a source/drain strip is licon 0.17 + 0.06 a side to the gate (licon.5c, licon.11).
# Gate bars sit 0.35 beyond the diffusion: the other group's 0.13 end cap (poly.8) + 0.21 space
# (poly.2); 0.33 of poly holds a licon with 0.08 (licon.8a); the met1 bar is 0.5 so that a via
# (0.15 + 2 x 0.055) and a via2 pad fit on it.
SD = 0.29
BAR0, BAR1 = 0.35, 0.68          # poly bar band beyond the diffusion edge
LIC0, LIC1 = 0.43, 0.60          # its licons (and li bar)
M10, M11 = 0.265, 0.765          # its met1 bar
TAPW = 0.41                      # guard ring tap: licon 0.17 + 0.12 a side

MOS = {  # kind: (implant, vt adjust, well)
    "nfet_01v8": ("nsdm", None, None), "nfet_01v8_lvt": ("nsdm", "lvtn", None),
    "pfet_01v8": ("psdm", None, "nwell"), "pfet_01v8_lvt": ("psdm", "lvtn", "nwell"),
}

# cut: (lower metal, upper metal, size, space, lower enclosure, upper enclosure)
CUT = {
    "licon": ("poly", "li", 0.17, 0.17, 0.08, 0.08),
    "mcon": ("li", "met1", 0.17, 0.19, 0.0, 0.06),
    "via": ("met1", "met2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("met2", "met3", 0.20, 0.20, 0.085, 0.065),
    "via3": ("met3", "met4", 0.20, 0.20, 0.09, 0.065),
    "via4": ("met4", "met5", 0.80, 0.80, 0.19, 0.31),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
UP = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}


def _row(a, b, size, space):
    """Centres of as many cuts of `size` at `space` as fit in [a, b]."""
    n = int((b - a - size) / (size + space) + 1e-6) + 1
    assert n >= 1, (a, b, size)
    c0 = (a + b) / 2 - (n - 1) * (size + space) / 2
    return [c0 + i * (size + space) for i in range(n)]


def cuts(cell, cut, x0, y0, x1, y1, ex=None, ey=None):
    """An array of `cut` inside the rectangle, kept ex/ey (default: both metals' enclosure) off
    its edges; the metals themselves are the caller's."""
    lo, hi, s, sp, e0, e1 = CUT[cut]
    ex = max(e0, e1) if ex is None else ex
    ey = max(e0, e1) if ey is None else ey
    for cx in _row(x0 + ex, x1 - ex, s, sp):
        for cy in _row(y0 + ey, y1 - ey, s, sp):
            rect(cell, cut, cx - s / 2, cy - s / 2, cx + s / 2, cy + s / 2)


def stack(cell, x0, y0, x1, y1, lo="met1", hi="met4"):
    """Via stack: metal on every level lo..hi over the rectangle, cut arrays between them."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    for i in range(i0, i1 + 1):
        rect(cell, METALS[i], x0, y0, x1, y1)
        if i < i1:
            cuts(cell, UP[METALS[i]], x0, y0, x1, y1)


def mos(cell, kind, x, y, w, l, nf, gates=None):
    """One row of nf fingers of w/nf x l, diffusion's lower left corner at (x, y).

    Strips k = 0..nf lie between the fingers; for a plain device sources are the even strips
    and drains the odd ones. Every strip is contacted up to a met1 column as tall as the
    diffusion. gates names each finger's group: "a" is joined in a poly bar above the row, "b"
    in one below; "d" and "e" are dummies whose gate is tied in li (below the row) to the strip
    on their left ("d") or right ("e"). Default: all "a". Draws the implant, lvtn for an lvt
    kind and, for a pfet, nwell 0.2 past the diffusion (the caller ties the well and joins
    neighbouring rows' implants). Finger width w/nf >= 0.41; the bars and dummy pads take 0.765
    above and below the diffusion.
    Returns {"strips": [x centre of each strip], "y": (y0, y1) of the diffusion,
    "bars": {group: met1 bar rectangle}, "box": diffusion rectangle}.
    """
    imp, vt, well = MOS[kind]
    wf = round(w / nf, 4)
    gates = gates or "a" * nf
    assert len(gates) == nf
    pitch = SD + l
    x1, y1 = x + nf * pitch + SD, y + wf
    rect(cell, "diff", x, y, x1, y1)
    rect(cell, imp, x - 0.125, y - 0.125, x1 + 0.125, y1 + 0.125)
    if vt:
        rect(cell, vt, x - 0.18, y - 0.18, x1 + 0.18, y1 + 0.18)
    if well:
        rect(cell, well, x - 0.2, y - 0.2, x1 + 0.2, y1 + 0.2)
    strips = []
    for k in range(nf + 1):
        cx = x + k * pitch + SD / 2
        strips.append(cx)
        for cy in _row(y + 0.12, y1 - 0.12, 0.17, 0.17):
            rect(cell, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        rect(cell, "li", cx - 0.085, y + 0.04, cx + 0.085, y1 - 0.04)
        for cy in _row(y + 0.12, y1 - 0.12, 0.17, 0.19):
            rect(cell, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        rect(cell, "met1", cx - 0.13, y, cx + 0.13, y1)
    ext = max(0.0, 0.135 - l / 2)       # bar past an end finger, for the licon's 0.05
    bars = {}
    for i, g in enumerate(gates):
        gx = x + SD + i * pitch
        if g == "a":
            rect(cell, "poly", gx, y - 0.13, gx + l, y1 + BAR1)
        else:
            rect(cell, "poly", gx, y - BAR1, gx + l, y1 + 0.13)
        if g in "de":
            cx = strips[i] if g == "d" else strips[i + 1]
            rect(cell, "poly", min(gx, cx - 0.165), y - BAR1, max(gx + l, cx + 0.165), y - BAR0)
            rect(cell, "licon", cx - 0.085, y - LIC1, cx + 0.085, y - LIC0)
            rect(cell, "npc", cx - 0.185, y - LIC1 - 0.1, cx + 0.185, y - LIC0 + 0.1)
            rect(cell, "li", cx - 0.085, y - BAR1, cx + 0.085, y + 0.2)
    for g in "ab":
        idx = [i for i, c in enumerate(gates) if c == g]
        if not idx:
            continue
        xa = x + SD + idx[0] * pitch - ext
        xb = x + SD + idx[-1] * pitch + l + ext
        s = 1 if g == "a" else -1
        yb = y1 if g == "a" else y
        band = lambda a, b: (yb + s * a, yb + s * b) if s > 0 else (yb + s * b, yb + s * a)
        p0, p1 = band(BAR0, BAR1)
        c0, c1 = band(LIC0, LIC1)
        m0, m1 = band(M10, M11)
        rect(cell, "poly", xa, p0, xb, p1)
        for i in idx:
            gc = x + SD + i * pitch + l / 2
            rect(cell, "licon", gc - 0.085, c0, gc + 0.085, c1)
        gfirst = x + SD + idx[0] * pitch + l / 2
        glast = x + SD + idx[-1] * pitch + l / 2
        rect(cell, "npc", gfirst - 0.185, c0 - 0.1, glast + 0.185, c1 + 0.1)
        la, lb = min(xa, gfirst - 0.165), max(xb, glast + 0.165)   # li 0.08 past a licon
        rect(cell, "li", la, c0, lb, c1)
        for cx in _row(la + 0.06, lb - 0.06, 0.17, 0.19):
            rect(cell, "mcon", cx - 0.085, c0, cx + 0.085, c1)
        rect(cell, "met1", la, m0, lb, m1)
        bars[g] = (la, m0, lb, m1)
    return {"strips": strips, "y": (y, y1), "bars": bars, "box": (x, y, x1, y1)}


def strap(cell, xs, y0, y1):
    """Vias from the met1 columns of the strips at xs up to a met2 bus across [y0, y1]."""
    for cx in xs:
        cuts(cell, "via", cx - 0.13, y0, cx + 0.13, y1, ex=0.055, ey=0.085)


def guard(cell, tap, x0, y0, x1, y1):
    """Tap ring ("ptap" or "ntap") of width TAPW outside the inner box (x0, y0, x1, y1), with
    li and met1 over it; an ntap ring brings its nwell (0.18 past the tap). Returns the outer
    box."""
    imp = "psdm" if tap == "ptap" else "nsdm"
    X0, Y0, X1, Y1 = x0 - TAPW, y0 - TAPW, x1 + TAPW, y1 + TAPW
    sides = [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]
    for i, (a, b, c, d) in enumerate(sides):
        rect(cell, "tap", a, b, c, d)
        for lay in ("li", "met1"):
            rect(cell, lay, a, b, c, d)
        # licons and mcons along the side: (cut, inset of the side rows' ends, spacing)
        for cut, inset, space in (("licon", 0.24, 0.17), ("mcon", 0.3, 0.19)):
            lo, hi = (a + 0.12, c - 0.12) if i < 2 else (b + inset, d - inset)
            for t in _row(lo, hi, 0.17, space):
                if i < 2:
                    rect(cell, cut, t - 0.085, b + 0.12, t + 0.085, d - 0.12)
                else:
                    rect(cell, cut, a + 0.12, t - 0.085, c - 0.12, t + 0.085)
    rect(cell, imp, X0 - 0.125, Y0 - 0.125, X1 + 0.125, y0 + 0.125)
    rect(cell, imp, X0 - 0.125, y1 - 0.125, X1 + 0.125, Y1 + 0.125)
    rect(cell, imp, X0 - 0.125, Y0 - 0.125, x0 + 0.125, Y1 + 0.125)
    rect(cell, imp, x1 - 0.125, Y0 - 0.125, X1 + 0.125, Y1 + 0.125)
    if tap == "ntap":
        rect(cell, "nwell", X0 - 0.18, Y0 - 0.18, X1 + 0.18, Y1 + 0.18)
    return X0, Y0, X1, Y1


def draw_core(lib):
    """The cell core (spice/core.spice), mirror axis x = 0, bottom edge y = 0.

    Bottom to top: vss rail; ptap ring round three tail rows (M1 and MT) and the NMOS pair;
    nwell with an ntap ring round the PMOS pair; vdd18 rail. tankp (left) and tankn (right)
    rise as met3+met4 straps, mirror images, to ports on met4 at the top edge.
    """
    c = lib.new_cell("core")
    # --- tail: 3 rows of [d 14xMT C] gap [d 14xMT e]; C is M1 in the middle row, else a
    # dummy. MT's and M1's gates join in the top bars; strips: odd = vss (sources), even
    # 2..14 = ns (MT drains), 0 and 16 = vss, except 16 of the middle row = M1's drain.
    lt, wt, blk, gap, pitch_row = 0.5, 6.4, 16, 0.4, 8.4
    bw = blk * (SD + lt) + SD
    xl, xr = -gap / 2 - bw, gap / 2
    yt = [2.51 + i * pitch_row for i in range(3)]
    rin, rout = 14.3, 14.3 + TAPW              # ptap ring, inner and outer x
    xib = (-13.9, -13.5)                       # ib_core met1 strap
    for r, y in enumerate(yt):
        left = mos(c, "nfet_01v8", xl, y, blk * wt, lt, blk,
                   "d" + "a" * 14 + ("a" if r == 1 else "e"))
        right = mos(c, "nfet_01v8", xr, y, blk * wt, lt, blk, "d" + "a" * 14 + "e")
        vss = [0, 16] + list(range(1, 16, 2)) if r != 1 else [0] + list(range(1, 16, 2))
        ns = list(range(2, 15, 2))
        for m, keep in ((left, vss), (right, [0, 16] + list(range(1, 16, 2)))):
            strap(c, [m["strips"][k] for k in keep], y + 0.3, y + 3.0)
            strap(c, [m["strips"][k] for k in ns], y + 3.4, y + 6.1)
        rect(c, "nsdm", xl - 0.125, y - 0.125, -xl + 0.125, y + wt + 0.125)  # one implant
        rect(c, "met2", -rout, y + 0.3, rout, y + 3.0)                 # vss bus, to the ring
        for sx in (-rout, rin):
            cuts(c, "via", sx, y + 0.3, sx + TAPW, y + 3.0)
        rect(c, "met2", xl, y + 3.4, -xl, y + 6.1)                     # ns bus
        la, ra = left["bars"]["a"], right["bars"]["a"]
        rect(c, "met1", xib[0], la[1], ra[0], la[3])                   # ib_core bar, joined
        if r == 1:                                                     # M1: drain to gate
            cx = left["strips"][16]
            rect(c, "met1", cx - 0.13, y + wt, cx + 0.13, la[3])
            rect(c, "met1", la[2], la[1], cx + 0.13, la[3])
            yib = (la[1], la[3])
    rect(c, "met1", xib[0], yt[0] + wt + M10, xib[1], yt[2] + wt + M11)  # ib_core strap
    cuts(c, "via", xib[0], yib[0], xib[1], yib[1])
    port(c, "met2", "ib_core", -rout, yib[0], xib[1], yib[1])

    # --- NMOS pair: (aabbbbaa) x 5, a = XMN1 (drain tankp, gate tankn on the top bar), b =
    # XMN2; even strips = ns (sources), odd = drains. Dummies: islands at the ends wholly on
    # vss (a dummy sharing ns would carry, in Magic's extraction, all of ns's junction area).
    ln, wn, nfn = 0.15, 5.0, 40
    yn = yt[2] + pitch_row
    gn = "aabbbbaa" * 5
    xn = -(nfn * (SD + ln) + SD) / 2
    n = mos(c, "nfet_01v8_lvt", xn, yn, nfn * wn, ln, nfn, gn)
    st = n["strips"]
    strap(c, [st[k] for k in range(1, 40, 2) if gn[k] == "a"], yn + 0.25, yn + 1.55)
    strap(c, [st[k] for k in range(0, 41, 2)], yn + 1.85, yn + 3.15)
    strap(c, [st[k] for k in range(1, 40, 2) if gn[k] == "b"], yn + 3.45, yn + 4.75)
    for b0, b1 in ((0.25, 1.55), (1.85, 3.15), (3.45, 4.75)):
        rect(c, "met2", xn, yn + b0, -xn, yn + b1)
    iwn = SD * 2 + ln
    xd = xn - 0.27 - iwn
    for x, g in ((xd, "d"), (-xd - iwn, "e")):
        m = mos(c, "nfet_01v8_lvt", x, yn, wn, ln, 1, g)
        s0, s1 = m["strips"]
        sx = -rin if x < 0 else rin                         # met1 to the ptap ring
        rect(c, "met1", min(sx, s0 - 0.13), yn + 1.85, max(sx, s1 + 0.13), yn + 3.15)
    rect(c, "nsdm", xd - 0.125, yn - 0.125, -xd + 0.125, yn + wn + 0.125)
    rect(c, "lvtn", xd - 0.18, yn - 0.18, -xd + 0.18, yn + wn + 0.18)
    nbars = n["bars"]

    # --- ns: met3 straps from the tail's ns buses to the pair's sources
    for sx0, sx1 in ((-0.6, 0.6), (-8.4, -7.4), (7.4, 8.4)):
        rect(c, "met3", sx0, yt[0] + 3.4, sx1, yn + 3.15)
        for y in yt:
            cuts(c, "via2", sx0, y + 3.4, sx1, y + 6.1)
        cuts(c, "via2", sx0, yn + 1.85, sx1, yn + 3.15)

    # --- ptap ring round the NMOS devices, vss rail below it
    ring_n = guard(c, "ptap", -rin, 1.41, rin, yn + wn + 1.09)
    port(c, "met2", "vss", -rout, 0.0, rout, 1.41)
    cuts(c, "via", -rout, 1.0, rout, 1.41)

    # --- PMOS pair in its ntap ring: island dummy, abbaabbaab | baabbaabba, island dummy;
    # a = XMP1 (drain tankp, gate tankn on the top bar); even strips drains, odd = vdd18.
    lp, wp = 0.35, 4.8
    yw = ring_n[3] + 0.3 + 0.18                 # ntap ring's outer bottom edge
    yp = yw + TAPW + 1.1
    pw = 10 * (SD + lp) + SD
    iw = SD * 2 + lp
    blocks = [(-gap / 2 - pw, "abbaabbaab"), (gap / 2, "baabbaabba")]
    pm = []
    for x, g in blocks:
        m = mos(c, "pfet_01v8_lvt", x, yp, wp * 10, lp, 10, g)
        s = m["strips"]
        drains = [(k, g[max(k - 1, 0)]) for k in range(0, 11, 2)]
        strap(c, [s[k] for k, h in drains if h == "a"], yp + 0.25, yp + 1.5)
        strap(c, [s[k] for k in range(1, 11, 2)], yp + 1.8, yp + 3.0)
        strap(c, [s[k] for k, h in drains if h == "b"], yp + 3.3, yp + 4.55)
        pm.append(m)
    xi = -gap / 2 - pw - 0.27 - iw
    for x, g in ((xi, "d"), (-xi - iw, "e")):
        m = mos(c, "pfet_01v8_lvt", x, yp, wp, lp, 1, g)
        strap(c, m["strips"], yp + 1.8, yp + 3.0)
    rect(c, "psdm", xi - 0.125, yp - 0.125, -xi + 0.125, yp + wp + 0.125)  # one implant,
    rect(c, "lvtn", xi - 0.18, yp - 0.18, -xi + 0.18, yp + wp + 0.18)     # one vt layer
    pin_, pout = -xi + 0.5, -xi + 0.5 + TAPW
    for (b0, b1), x0 in (((0.25, 1.5), xi), ((1.8, 3.0), -pout), ((3.3, 4.55), xi)):
        rect(c, "met2", x0, yp + b0, -x0, yp + b1)
    for sx in (-pout, pin_):
        cuts(c, "via", sx, yp + 1.8, sx + TAPW, yp + 3.0)
    for g in "ab":                               # the two blocks' bars joined in met1
        a, b = pm[0]["bars"][g], pm[1]["bars"][g]
        rect(c, "met1", a[2] - 0.01, a[1], b[0] + 0.01, a[3])
    ring_p = guard(c, "ntap", -pin_, yw + TAPW, pin_, yp + wp + 1.1)
    top = ring_p[3] + 1.5
    port(c, "met2", "vdd18", -rout, ring_p[3] - TAPW, rout, top)
    cuts(c, "via", -pout, ring_p[3] - TAPW, pout, ring_p[3])

    # --- tank straps: met3+met4, tankp at x < 0, tankn its mirror image; each picks up its
    # drain buses (via2) and the other side's gate bars (met1 up to met3)
    for name, s, bar, bus in (("tankp", -1, "b", (0.25, 1.55, 0.25, 1.5)),
                              ("tankn", 1, "a", (3.45, 4.75, 3.3, 4.55))):
        x0, x1 = sorted((s * 2.0, s * 6.0))
        y0 = nbars["b"][1]
        stack(c, x0, y0, x1, top, "met3", "met4")
        cuts(c, "via2", x0, yn + bus[0], x1, yn + bus[1])
        cuts(c, "via2", x0, yp + bus[2], x1, yp + bus[3])
        for bb in [nbars[bar]] + [m["bars"][bar] for m in pm]:
            a0, a1 = max(x0, bb[0]), min(x1, bb[2])
            if a1 - a0 > 0.5:
                stack(c, a0, bb[1], a1, bb[3], "met1", "met3")
        port(c, "met4", name, x0, top - 1.0, x1, top)
    return c



# ---------------------------------------------------------------------------------------------
# Tank: MIM array, fixed MIMs, guard ring and the cell's assembly (floorplan item 1 and 3)
# ---------------------------------------------------------------------------------------------
# Kit rules the geometry below rests on (sky130 periphery rules; Magic's sky130A.tech agrees):
# capm width >= 1.0, capm-capm 0.84, met3 round capm 0.14, capm round via3 0.14, capm to
# unrelated met3 1.34 (Magic) and bottom plate to bottom plate 1.2 (KLayout capm.2b), via3 0.2
# / 0.2 space, via4 0.8 / 0.8 space (met4 round it 0.19, met5 0.31), met5 space 1.6.

UNIT = 2.18       # the one MIM unit, cap_mim_m3_1 w = l = 2.18 (the schematic's)
ENC3 = 0.14       # met3 round capm: each plate is its own met3 strip
PITCH = 3.70      # unit pitch in x and y: 2.18 + 0.14 + 1.24 (met3 gap) + 0.14, so capm sits
                  # 1.38 from any other plate's met3 (Magic's 1.34)
NROW = 20         # rows under the dummy ring's top row (the fine columns' height as before)
AXIS = 1.0        # half gap between the p and n halves' innermost capm edges
# Bit map of one half, column 0 at the axis. A column is ONE met3 strip (one bottom-plate net),
# active units from row 0 up, dummies above (joined to the dummy ring). Fine bits 0..4 (1, 2, 4,
# 8, 16 units) sit by the axis, one column each. The coarse bits are not in this array: they are
# the slice row (coarse_slices), each slice a unit cell with its own devices.
COLS = [("f0", 1), ("f2", 4), ("f4", 16), ("f3", 8), ("f1", 2)]
NCOL = len(COLS)  # the dummy ring's side column is column NCOL, its top row is row NROW
# Bottom-plate channel under the array: a met2 bus for a net with several columns (none now:
# every fine bit is one column), else the column runs on down to the channel's bottom edge.
BUSES = {}
EXIT_COL = {}
CHAN_Y = -12.0    # the array's bottom edge: every bottom-plate net's exit ends here
FIXED = 17.31     # XCf0 / XCf1, cap_mim_m3_1 w = l = 17.31 (spice/tank.spice)
FIXED_GAP = 4.0   # half gap between the two fixed MIMs: room for their crossing tails


def side_net(net, s):
    """Net of a left-half name on side s (-1 p, left; +1 n, right): a_k -> b_k, f_k -> f_kp/n."""
    if net.startswith("a"):
        return net if s < 0 else "b" + net[1:]
    return net + ("p" if s < 0 else "n")


def col_x(s, c):
    """capm x range of column c on side s."""
    x = AXIS + c * PITCH
    return (-(x + UNIT), -x) if s < 0 else (x, x + UNIT)


def vias(cell, cut, x0, y0, x1, y1, size, space, step=None):
    """An array of square cuts centred in the box (x0, y0, x1, y1), at least one."""
    step = step or size + space
    nx = max(1, int((x1 - x0 - size) / step + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / step + 1e-6) + 1)
    ox = (x0 + x1 - (nx - 1) * step - size) / 2
    oy = (y0 + y1 - (ny - 1) * step - size) / 2
    for i in range(nx):
        for j in range(ny):
            rect(cell, cut, ox + i * step, oy + j * step, ox + i * step + size, oy + j * step + size)


def mim_unit(cell, x0, y0, w=UNIT, via4=True):
    """One cap_mim_m3_1: capm w x w at (x0, y0), via3 array on it to a met4 plate (the top
    plate, first terminal) and, if via4, via4 up to the met5 strap (a unit's via4 sits in the
    gap above it, on a met4 tongue). The met3 bottom plate is the caller's."""
    rect(cell, "capm", x0, y0, x0 + w, y0 + w)
    rect(cell, "met4", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + w - 0.2)
    if w == UNIT:
        vias(cell, "via3", x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + w - 0.3, 0.2, 0.2)
        if via4:                  # in the gap above the unit: Magic refuses via4 on via3
            rect(cell, "met4", x0 + 0.2, y0 + w - 0.2, x0 + w - 0.2, y0 + w + 1.1)
            vias(cell, "via4", x0 + 0.5, y0 + w + 0.1, x0 + w - 0.5, y0 + w + 0.9, 0.8, 0.8)
        return
    yb = y0 + 0.4             # a large plate: rows of via3 and rows of via4 in turn
    while yb + 0.2 <= y0 + w - 0.4:
        vias(cell, "via3", x0 + 0.4, yb, x0 + w - 0.4, yb + 0.2, 0.2, 0.2)
        if via4 and yb + 1.5 <= y0 + w - 0.5:
            vias(cell, "via4", x0 + 0.5, yb + 0.7, x0 + w - 0.5, yb + 1.5, 0.8, 0.8)
        yb += 2.4


def via_stack(cell, x0, y0, x1, y1, lo, hi):
    """Cuts and pads from metal lo up to metal hi (e.g. 1, 3) over the box."""
    cut = {1: ("via", 0.15, 0.17, 0.085), 2: ("via2", 0.2, 0.2, 0.085),
           3: ("via3", 0.2, 0.2, 0.09), 4: ("via4", 0.8, 0.8, 0.31)}
    for m in range(lo, hi + 1):
        rect(cell, "met%d" % m, x0, y0, x1, y1)
    for m in range(lo, hi):
        name, size, space, enc = cut[m]
        vias(cell, name, x0 + enc, y0 + enc, x1 - enc, y1 - enc, size, space)


def draw_array(cell):
    """The MIM array of both halves, its dummy ring and its bottom-plate channel.
    Returns ({net: (layer, x0, y0, x1, y1)} exits on the bottom edge, (x0, y0, x1, y1) box)."""
    exits = {}
    ytop = NROW * PITCH + UNIT            # capm top of the dummy ring's top row
    for s in (-1, 1):
        spans = {}
        for c, (net, n) in enumerate(COLS):
            x0, x1 = col_x(s, c)
            name = side_net(net, s)
            # active units, rows 0..n-1: one met3 strip down into the channel
            bus = BUSES.get(net)
            if bus and EXIT_COL[net] != c:
                ybot = bus[0]
            else:
                ybot = CHAN_Y
                exits[name] = ("met3", x0 - ENC3, CHAN_Y, x1 + ENC3, CHAN_Y + 1.0)
            rect(cell, "met3", x0 - ENC3, ybot, x1 + ENC3, (n - 1) * PITCH + UNIT + ENC3)
            for r in range(n):
                mim_unit(cell, x0, r * PITCH)
            # the met4 plates of a column's units joined into one strip
            rect(cell, "met4", x0 + 0.2, 0.2, x1 - 0.2, (n - 1) * PITCH + UNIT - 0.2)
            if bus:
                vias(cell, "via2", x0, bus[0] + 0.15, x1, bus[1] - 0.15, 0.2, 0.2)
                lo, hi = spans.get(name, (x0, x1))
                spans[name] = (min(lo, x0 - ENC3), max(hi, x1 + ENC3))
            # dummies above, rows n..NROW, plates tied on one met3 strip and one met4 strip
            rect(cell, "met3", x0 - ENC3, n * PITCH - ENC3, x1 + ENC3, ytop + ENC3)
            rect(cell, "met4", x0 + 0.2, n * PITCH + 0.2, x1 - 0.2, ytop - 0.2)
            for r in range(n, NROW + 1):
                mim_unit(cell, x0, r * PITCH, via4=False)
                if r < NROW:          # via3 tie in the gap above the dummy, met3 to met4
                    rect(cell, "via3", (x0 + x1) / 2 - 0.1, r * PITCH + UNIT + 0.66,
                         (x0 + x1) / 2 + 0.1, r * PITCH + UNIT + 0.86)
        for name, (lo, hi) in spans.items():
            y0, y1 = BUSES[name[:2] if name[0] == "a" else "a" + name[1:]]
            rect(cell, "met2", lo, y0, hi, y1)
        # the dummy ring's side column, rows 0..NROW, on its own met3/met4 strips
        x0, x1 = col_x(s, NCOL)
        rect(cell, "met3", x0 - ENC3, -ENC3, x1 + ENC3, ytop + ENC3)
        rect(cell, "met4", x0 + 0.2, 0.2, x1 - 0.2, ytop - 0.2)
        for r in range(NROW + 1):
            mim_unit(cell, x0, r * PITCH, via4=False)
            if r < NROW:
                rect(cell, "via3", (x0 + x1) / 2 - 0.1, r * PITCH + UNIT + 0.66,
                     (x0 + x1) / 2 + 0.1, r * PITCH + UNIT + 0.86)
    # the dummy ring's top row, both halves on one met3 and one met4 strip (vss)
    xl, xr = col_x(-1, NCOL)[0], col_x(1, NCOL)[1]
    rect(cell, "met3", xl - ENC3, NROW * PITCH - ENC3, xr + ENC3, ytop + ENC3)
    rect(cell, "met4", xl + 0.2, NROW * PITCH + 0.2, xr - 0.2, ytop - 0.2)
    for s in (-1, 1):
        for c in range(NCOL):
            xa = col_x(s, c)[0 if s < 0 else 1]          # gap between column c and c + 1
            xm = xa - (PITCH - UNIT) / 2 if s < 0 else xa + (PITCH - UNIT) / 2
            rect(cell, "via3", xm - 0.1, NROW * PITCH + 0.99, xm + 0.1, NROW * PITCH + 1.19)
    return exits, (xl - ENC3, CHAN_Y, xr + ENC3, ytop + ENC3)


def draw_fixed(cell, y0):
    """XCf0 (top tankp, left) and XCf1 (top tankn, right), mirror images, capm from y0 up.
    Each bottom plate (met3) runs past the axis in a tail and climbs to the other half's met5
    strap (via3, met4, via4). Returns the box."""
    for s in (-1, 1):
        x0 = -(FIXED_GAP + FIXED) if s < 0 else FIXED_GAP
        rect(cell, "met3", x0 - ENC3, y0 - ENC3, x0 + FIXED + ENC3, y0 + FIXED + ENC3)
        mim_unit(cell, x0, y0, FIXED)
        # tail: XCf0's at 2..5 um above y0, XCf1's at 7..10 um (they cross the axis apart)
        ty = y0 + (2.0 if s < 0 else 7.0)
        inner = -FIXED_GAP + ENC3 if s < 0 else FIXED_GAP - ENC3
        end = 2.4 if s < 0 else -2.4
        rect(cell, "met3", inner, ty, end, ty + 3.0)
        px = (0.9, 2.2) if s < 0 else (-2.2, -0.9)
        rect(cell, "met4", px[0], ty, px[1], ty + 3.0)
        vias(cell, "via3", px[0] + 0.1, ty + 0.1, px[1] - 0.1, ty + 2.9, 0.2, 0.2)
        vias(cell, "via4", px[0] + 0.19, ty + 0.3, px[1] - 0.19, ty + 2.7, 0.8, 0.8)
    return (-(FIXED_GAP + FIXED) - ENC3, y0 - ENC3, FIXED_GAP + FIXED + ENC3, y0 + FIXED + ENC3)


def guard_ring(cell, x0, y0, x1, y1, w=0.6):
    """A ptap ring (tap, psdm, licon, li, mcon, met1) whose inner edge is the box."""
    for lay, g in (("tap", 0.0), ("psdm", 0.125), ("li", 0.0), ("met1", 0.0)):
        rect(cell, lay, x0 - w - g, y0 - w - g, x1 + g, y0 + g)
        rect(cell, lay, x0 - w - g, y1 - g, x1 + g, y1 + w + g)
        rect(cell, lay, x0 - w - g, y0 - w - g, x0 + g, y1 + w + g)
        rect(cell, lay, x1 - g, y0 - w - g, x1 + w + g, y1 + w + g)
    for cut, size, space in (("licon", 0.17, 0.17), ("mcon", 0.17, 0.19)):
        e = (w - size) / 2
        vias(cell, cut, x0 + 0.5, y0 - w + e, x1 - 0.5, y0 - e, size, space)
        vias(cell, cut, x0 + 0.5, y1 + e, x1 - 0.5, y1 + w - e, size, space)
        vias(cell, cut, x0 - w + e, y0 + 0.5, x0 - e, y1 - 0.5, size, space)
        vias(cell, cut, x1 + e, y0 + 0.5, x1 + w - e, y1 - 0.5, size, space)


def straps(cell, xl, ytop):
    """The tank straps: met5 over each half (tankp left, tankn right), 1.6 apart at the axis;
    ports tankp / tankn on their top edge."""
    rect(cell, "met5", xl, -1.0, -0.8, ytop + 0.5)
    rect(cell, "met5", 0.8, -1.0, -xl, ytop + 0.5)
    port(cell, "met5", "tankp", xl, ytop - 1.5, -0.8, ytop + 0.5)
    port(cell, "met5", "tankn", 0.8, ytop - 1.5, -xl, ytop + 0.5)


def tie_dummies(cell, xl, xr):
    """Dummy ring to vss: a met3 tongue from each side column out to the guard ring at x = xl /
    xr (its inner edge), down through via2 and via to its met1."""
    for s, xg in ((-1, xl), (1, xr)):
        x0, x1 = col_x(s, NCOL)
        y = NROW // 2 * PITCH + UNIT + 0.3     # in the gap above the middle row
        xin = x0 - ENC3 if s < 0 else x1 + ENC3
        xo = xg - 0.6 if s < 0 else xg + 0.6
        rect(cell, "met3", xo, y, xin, y + 0.9)
        via_stack(cell, min(xo, xg), y, max(xo, xg), y + 0.9, 1, 3)


# Assembly. Under the array's bottom edge (CHAN_Y) lie, top to bottom: channel 1, the fine bank,
# channel 2, the coarse slices, channel 3 (the ports' buses), the guard ring. In every channel the
# horizontal runs are met2, one track a net, the array's exits come down on met3 and every other
# vertical (drops to pins, lanes beside a block) is met1, so no two nets meet on one layer. A net
# for the lower block passes the upper one in a lane outside it: p-side nets on the left, n-side
# nets on the right, a port on the side its pin is on. The varactor branches flank the banks.
WIRE = {"vss": 1.0}  # else 0.5
SPACE = 0.6       # between tracks, lanes and blocks


def wire_w(net):
    return WIRE.get(net if net[0] != "b" else "a" + net[1:], 0.5)


def corner(cell, x, y, wv, wh, vlay):
    """Cuts where a vertical on vlay (met1 or met3) meets a met2 run, centred at (x, y)."""
    cut, size, space = ("via", 0.15, 0.17) if vlay == "met1" else ("via2", 0.2, 0.2)
    vias(cell, cut, x - wv / 2 + 0.1, y - wh / 2 + 0.1, x + wv / 2 - 0.1, y + wh / 2 - 0.1,
         size, space)


def route(cell, net, pts, vfirst="met3"):
    """A path down the points (x0, y0), (x0, y1), (x1, y1), (x1, y2), ...: verticals on vfirst
    then met1, horizontals on met2, cuts at each corner (two corners that overlap share one
    array). The path's two ends are not widened."""
    w = wire_w(net)
    h = w / 2
    vlay = vfirst
    last = len(pts) - 2
    cuts = []
    for i in range(len(pts) - 1):
        (xa, ya), (xb, yb) = pts[i], pts[i + 1]
        if xa == xb:            # vertical, from ya down to yb
            ea = 0.0 if i == 0 else h
            eb = 0.0 if i == last else h
            rect(cell, vlay, xa - h, yb - eb, xa + h, ya + ea)
            if i > 0:
                cuts.append([vlay, xa - h, ya - h, xa + h, ya + h])
            if i < last:
                cuts.append([vlay, xb - h, yb - h, xb + h, yb + h])
            vlay = "met1"
        else:
            rect(cell, "met2", min(xa, xb) - h, ya - h, max(xa, xb) + h, ya + h)
    while cuts:
        c = cuts.pop(0)
        for o in [o for o in cuts if o[0] == c[0] and o[1] <= c[3] + 0.5 and c[1] <= o[3] + 0.5
                  and o[2] <= c[4] + 0.5 and c[2] <= o[4] + 0.5]:
            cuts.remove(o)
            c = [c[0], min(c[1], o[1]), min(c[2], o[2]), max(c[3], o[3]), max(c[4], o[4])]
            rect(cell, "met2", *c[1:])
            rect(cell, c[0], *c[1:])
        corner(cell, (c[1] + c[3]) / 2, (c[2] + c[4]) / 2, c[3] - c[1], c[4] - c[2], c[0])


def to_pin(cell, pin, top, m=1, w=1.0):
    """A stack from the route's metal m to the pin's, on 0.6 um of the pin's own metal drawn out
    of the block past its top (or bottom) edge, at most w wide about the pin's middle. Returns
    the y the route should end at."""
    lay, x0, y0, x1, y1 = pin
    x0, x1 = max(x0, mid(pin) - w / 2), min(x1, mid(pin) + w / 2)
    k = int(lay[-1]) if lay.startswith("met") else 1
    ya, yb = (y1, y1 + 0.6) if top else (y0 - 0.6, y0)
    via_stack(cell, x0, ya, x1, yb, min(k, m), max(k, m))
    return (ya + yb) / 2


def measure(fn, args):
    """Draw a block (fn(cell, x, y, *args) returning its pins) at the origin into a scratch
    cell: (scratch, pins, box)."""
    t = gdstk.Cell("scratch")
    pins = fn(t, 0.0, 0.0, *args)
    (bx0, by0), (bx1, by1) = t.bounding_box()
    return t, pins, (bx0, by0, bx1, by1)


def place_block(cell, blk, ytop, left=None, right=None):
    """Copy a measured block into cell with its top edge at ytop and, if given, its left (right)
    edge at left (right); labels stay out (ports are the top cell's). Returns (pins, box)."""
    t, pins, (bx0, by0, bx1, by1) = blk
    dx = left - bx0 if left is not None else (right - bx1 if right is not None else 0.0)
    dy = ytop - by1
    for poly in t.polygons:
        cell.add(poly.copy().translate(dx, dy))
    pins = {n: [(ly, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for (ly, x0, y0, x1, y1) in v]
            for n, v in pins.items()}
    return pins, (bx0 + dx, by0 + dy, bx1 + dx, by1 + dy)


def split(pins, box, top):
    """The pins on the block's top (top=True) or bottom edge: [(net, pin)], left to right."""
    out = []
    for n, v in pins.items():
        for pin in v:
            if (abs(pin[4] - box[3]) < abs(pin[2] - box[1])) == top:
                out.append((n, pin))
    return sorted(out, key=lambda np: np[1][1])


def tracks(keys, ytop):
    """One met2 track a key, from ytop down: ({key: centre y}, the channel's bottom)."""
    ys, y = {}, ytop
    for k in keys:
        w = wire_w(k[0])
        ys[k] = y - w / 2
        y -= w + SPACE
    return ys, y


def mid(pin):
    return (pin[1] + pin[3]) / 2


def draw_tank(lib, bank=None):
    """The cell tank (spice/tank.spice). bank = (fine_bank, coarse_slices, var_branch), the
    block functions (the module's own unless given)."""
    names = ("fine_bank", "coarse_slices", "var_branch")
    missing = [n for n in names if n not in globals()]
    if bank is None and missing:
        sys.exit("draw_tank: %s not in this script yet" % ", ".join(missing))
    bank = bank or tuple(globals()[n] for n in names)
    cell = lib.new_cell("tank")
    exits, (ax0, ay0, ax1, ay1) = draw_array(cell)
    _, _, _, fy1 = draw_fixed(cell, ay1 + 1.3 + ENC3)
    sx = min(ax0, -(FIXED_GAP + FIXED) - 1.0)
    straps(cell, sx, fy1)
    ex = {n: mid(e) for n, e in exits.items()}
    half = lambda n: "a" + n[1:] if n[0] == "b" else (n[:-1] + "p" if n[0] == "f" else n)
    # channel 1: one track per net, shared by a net and its mirror image
    ys1, yb1 = tracks([(n,) for n in sorted({half(n) for n in exits})], CHAN_Y - SPACE)
    ys1 = {n: ys1[(half(n),)] for n in exits}
    fine, coarse = measure(bank[0], ()), measure(bank[1], ())
    fpins, fbox = place_block(cell, fine, yb1 - 1.0)
    done = set()
    for n, pin in split(fpins, fbox, True):          # fine bank: straight from its track
        route(cell, n, [(ex[n], CHAN_Y + 1.0), (ex[n], ys1[n]), (mid(pin), ys1[n]),
                        (mid(pin), to_pin(cell, pin, True))])
        done.add(n)
    # the fine bank's port lanes run outside both blocks, p left, n right
    cb = coarse[2]
    edge = {-1: min(fbox[0], cb[0]) - SPACE, 1: max(fbox[2], cb[2]) + SPACE}
    # channel 2: the fine bank's ports to lanes of their own; the coarse slices below it take
    # no array net (their MIM units are their own)
    fports = split(fpins, fbox, False)
    keys = [(n, i) for i, (n, _) in enumerate(fports)]
    ys2, yb2 = tracks(keys, fbox[1] - 1.0)
    cpins, cbox = place_block(cell, coarse, yb2 - 1.0)
    for n in ("tankp", "tankn"):      # the slices' tank risers, met5 up into the half's strap
        t = cpins.pop(n)[0]
        rect(cell, "met5", t[1], t[2], t[3], 1.0)
    missing = sorted(set(exits) - done)
    assert not missing, "array nets with no pin in the fine bank: %s" % missing
    drops = []                 # (net, x, y): the ports' verticals, down into channel 3
    for i, (n, pin) in enumerate(fports):
        s = -1 if mid(pin) < 0 else 1
        xl = edge[s] + s * wire_w(n) / 2
        edge[s] += s * (wire_w(n) + SPACE)
        yp = to_pin(cell, pin, False)
        route(cell, n, [(mid(pin), yp), (mid(pin), ys2[(n, i)]), (xl, ys2[(n, i)]),
                        (xl, cbox[1] - 1.0)], "met1")
        drops.append((n, xl, cbox[1] - 1.0))
    for n, pin in split(cpins, cbox, False):
        drops.append((n, mid(pin), to_pin(cell, pin, False)))
    # varactor branches outside the lanes, tops level with the fine bank's; top plate pin
    # (met4) up through via4 to a met5 strip into the half's strap
    for s, side in ((-1, "p"), (1, "n")):
        vpins, vbox = place_block(cell, measure(bank[2], (side,)), fbox[3],
                            **({"right": edge[s] - 2.0} if s < 0 else {"left": edge[s] + 2.0}))
        edge[s] = vbox[0] if s < 0 else vbox[2]
        t = vpins.pop("tankp" if s < 0 else "tankn")[0]
        # via4 beyond the MIM's top edge (Magic refuses via4 on the MIM's via3)
        rect(cell, "met4", t[1], t[2], t[3], t[4] + 1.6)
        vias(cell, "via4", t[1] + 0.2, t[4] + 0.5, t[3] - 0.2, t[4] + 1.3, 0.8, 0.8)
        rect(cell, "met5", t[1], t[4] + 0.1, t[3], 1.0)
        rect(cell, "met5", min(t[1] - 0.4, sx) if s < 0 else 0.8, -1.0,
             -0.8 if s < 0 else max(t[3] + 0.4, -sx), 1.0)
        for n, pin in split(vpins, vbox, False):
            drops.append((n, mid(pin), to_pin(cell, pin, False)))
    # channel 3: one met2 bus a port net joining its drops (met1), a met3 stub from the bus
    # down to the cell's bottom edge, labelled there; vss also onto the guard ring
    ybot = min(cbox[1], min(d[2] for d in drops)) - 1.0
    nets = sorted({d[0] for d in drops})
    ys3, yb3 = tracks([(n,) for n in nets], ybot)
    gx0, gx1 = min(edge[-1], ax0) - 2.0, max(edge[1], ax1) + 2.0
    gy0 = yb3 - 3.0
    for n in nets:
        xs = [d[1] for d in drops if d[0] == n]
        y = ys3[(n,)]
        w = wire_w(n)
        for (m, x, yd) in drops:
            if m == n:
                rect(cell, "met1", x - w / 2, y - w / 2, x + w / 2, yd)
                corner(cell, x, y, w, w, "met1")
        rect(cell, "met2", min(xs) - w / 2, y - w / 2, max(xs) + w / 2, y + w / 2)
        xs0 = min(xs)
        rect(cell, "met3", xs0 - w / 2, gy0 - 0.6, xs0 + w / 2, y + w / 2)
        corner(cell, xs0, y, w, w, "met3")
        port(cell, "met3", n, xs0 - w / 2, gy0 - 0.6, xs0 + w / 2, gy0)
        if n == "vss":
            via_stack(cell, xs0 - w / 2, gy0 - 0.6, xs0 + w / 2, gy0, 1, 3)
    tie_dummies(cell, gx0, gx1)
    guard_ring(cell, gx0, gy0, gx1, fy1 + 1.0)
    return cell



# ------------------------------------------------------------------------------------------
# Helper C: primitives and the tank's bank blocks (fine bank, varactor branch; the coarse bits
# are the slice row further down). Rule values (um) are the kit's periphery rules; each block
# returns its pins as {net: [(layer, x0, y0, x1, y1), ...]}.

def addpin(pins, net, layer, x0, y0, x1, y1):
    pins.setdefault(net, []).append((layer, x0, y0, x1, y1))


def via(cell, x, y, lo, hi):
    """A single cut from layer lo up to hi, centred at (x, y), with each metal's enclosure."""
    stack = ["li", "met1", "met2", "met3", "met4"]
    cut = {"li": ("mcon", 0.17, 0.0, 0.06), "met1": ("via", 0.15, 0.085, 0.085),
           "met2": ("via2", 0.20, 0.085, 0.065), "met3": ("via3", 0.20, 0.09, 0.065)}
    for a in stack[stack.index(lo):stack.index(hi)]:
        c, s, elo, ehi = cut[a]
        h = s / 2
        rect(cell, c, x - h, y - h, x + h, y + h)
        if a != "li":
            rect(cell, a, x - h - elo, y - h - elo, x + h + elo, y + h + elo)
        else:
            rect(cell, "li", x - h, y - h - 0.08, x + h, y + h + 0.08)
        nxt = stack[stack.index(a) + 1]
        rect(cell, nxt, x - h - ehi, y - h - ehi, x + h + ehi, y + h + ehi)


def contact_row(cell, layer, x0, y0, x1, y1, pitch):
    """A column (or row) of 0.17 square cuts of `layer` at the given pitch, centred in the box
    along its longer side."""
    vertical = (y1 - y0) >= (x1 - x0)
    span = (y1 - y0) if vertical else (x1 - x0)
    n = max(1, int((span - 0.17) / pitch) + 1)
    first = ((y0 + y1) if vertical else (x0 + x1)) / 2 - (n - 1) * pitch / 2
    mid = ((x0 + x1) if vertical else (y0 + y1)) / 2
    for i in range(n):
        u = first + i * pitch
        xc, yc = (mid, u) if vertical else (u, mid)
        rect(cell, layer, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)


def licons(cell, x0, y0, x1, y1, pitch=0.34):
    """A column (or row) of licons centred in the box, 0.17 square at the given pitch."""
    contact_row(cell, "licon", x0, y0, x1, y1, pitch)


def mcons(cell, x0, y0, x1, y1, pitch=0.36):
    """A column (or row) of mcons centred in the box, 0.17 square at the given pitch."""
    contact_row(cell, "mcon", x0, y0, x1, y1, pitch)


def small_mos(cell, kind, x, y, w, l, nf=1, ext=0.0):
    """MOS of nf fingers with shared diffusion, gates vertical, diffusion lower-left at (x, y).
    kind: nfet_01v8, pfet_01v8 or pfet_01v8_lvt (the n-well is the caller's). Returns
    {"sd": [met1 column of each of the nf+1 diffusion stripes], "g": met1 gate pad (all
    fingers joined by a poly bar above the diffusion), "box": implant outline}.
    Each met1 column runs from the diffusion's top down to y - ext (room for vias)."""
    sd = 0.29                       # stripe: licon 0.17 + 0.06 to the gate + 0.06 enclosure
    pitch = sd + l
    xr = x + nf * pitch + sd
    rect(cell, "diff", x, y, xr, y + w)
    cols = []
    for i in range(nf + 1):
        cx = x + i * pitch + sd / 2
        licons(cell, cx - 0.085, y + 0.04, cx + 0.085, y + w - 0.04)
        rect(cell, "li", cx - 0.085, y + min(-0.05, w / 2 - 0.25), cx + 0.085, y + max(w + 0.05, w / 2 + 0.25))
        mcons(cell, cx - 0.085, y + 0.12, cx + 0.085, y + w - 0.12)
        top = y + max(w, 0.42) - 0.04 if w >= 0.42 else y + w + 0.02
        c = (cx - 0.13, y - ext - 0.2, cx + 0.13, top)
        rect(cell, "met1", *c)
        cols.append(c)
    for i in range(nf):
        gx = x + i * pitch + sd
        rect(cell, "poly", gx, y - 0.13, gx + l, y + w + 0.35)
    # gate bar and its contact above the diffusion
    yb = y + w + 0.35
    rect(cell, "poly", x + sd, yb - 0.1, xr - sd, yb + 0.27)
    gxm = x + sd + (nf * pitch - sd) / 2
    px0, px1 = min(gxm - 0.165, x + sd), max(gxm + 0.165, xr - sd)
    rect(cell, "poly", px0, yb, px1, yb + 0.27)
    rect(cell, "licon", gxm - 0.085, yb + 0.05, gxm + 0.085, yb + 0.22)
    rect(cell, "npc", gxm - 0.185, yb - 0.05, gxm + 0.185, yb + 0.32)
    rect(cell, "li", gxm - 0.165, yb + 0.05, gxm + 0.165, yb + 0.22)
    rect(cell, "mcon", gxm - 0.085, yb + 0.05, gxm + 0.085, yb + 0.22)
    g = (gxm - 0.175, yb - 0.04, gxm + 0.175, yb + 0.31)
    rect(cell, "met1", *g)
    box = (x - 0.125, y - 0.125, xr + 0.125, y + w + 0.125)
    rect(cell, "nsdm" if kind.startswith("nfet") else "psdm", *box)
    if kind.endswith("lvt"):
        rect(cell, "lvtn", x - 0.18, y - 0.18, xr + 0.18, y + w + 0.18)
    return {"sd": cols, "g": g, "box": box, "x1": xr}


def tap(cell, kind, x0, y0, x1, y1):
    """A tap strip (ptap: p+ to the substrate; ntap: n+ in an n-well, the well's contact) with
    licons, li and met1 over it. Returns the met1 rectangle."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "ptap" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if (x1 - x0) >= (y1 - y0):
        licons(cell, x0 + 0.12, y0 + 0.04, x1 - 0.12, y1 - 0.04)
        mcons(cell, x0 + 0.12, y0 + 0.03, x1 - 0.12, y1 - 0.03)
    else:
        licons(cell, x0 + 0.04, y0 + 0.12, x1 - 0.04, y1 - 0.12)
        mcons(cell, x0 + 0.03, y0 + 0.12, x1 - 0.03, y1 - 0.12)
    rect(cell, "li", x0, y0, x1, y1)
    m = (x0, y0 - 0.02, x1, y1 + 0.02)
    rect(cell, "met1", *m)
    return m


def cap_var(cell, x, y, w, l, cols, rows):
    """cap_var_lvt array: rows x cols gates w x l (each an extracted device), poly columns shared
    by the rows, n+ tap rows (the well contact) between the gates, all in one n-well. (x, y) is
    the lower-left of the first tap row. Returns {"gate": [met1 strips, one per gap between
    rows, below the first and above the last, each running over all columns],
    "gate_x": [(x0, x1) of each column's poly], "well": [met1 tap columns per row],
    "nwell": box}."""
    ct = 0.68                       # tap contact stripe between gates: 0.255 + 0.17 + 0.255
    pitch = ct + l
    gap = 0.88                      # between tap rows: poly head with its licon
    xr = x + cols * pitch + ct
    gates, wells, gx = [], [], []
    for j in range(cols):
        gx.append((x + j * pitch + ct - 0.0, x + j * pitch + ct + l))
    for r in range(rows):
        y0 = y + r * (w + gap)
        rect(cell, "tap", x - 0.145 + 0.34, y0, xr - 0.34 + 0.145, y0 + w)
        for j in range(cols + 1):
            cx = x + j * pitch + ct / 2
            licons(cell, cx - 0.085, y0 + 0.12, cx + 0.085, y0 + w - 0.12)
            rect(cell, "li", cx - 0.085, y0 + 0.04, cx + 0.085, y0 + w - 0.04)
            mcons(cell, cx - 0.085, y0 + 0.1, cx + 0.085, y0 + w - 0.1)
            c = (cx - 0.13, y0 + 0.1, cx + 0.13, y0 + w - 0.1)
            rect(cell, "met1", *c)
            wells.append(c)
    ytop = y + rows * (w + gap) - gap
    for (a, b) in gx:
        rect(cell, "poly", a, y - gap, b, ytop + gap)
    for r in range(rows + 1):
        yg = y - gap + r * (w + gap)          # bottom of this head gap
        ym = yg + gap / 2
        for (a, b) in gx:
            cxm = (a + b) / 2
            rect(cell, "licon", cxm - 0.085, ym - 0.085, cxm + 0.085, ym + 0.085)
            rect(cell, "mcon", cxm - 0.085, ym - 0.085, cxm + 0.085, ym + 0.085)
        rect(cell, "npc", gx[0][0] - 0.1, ym - 0.185, gx[-1][1] + 0.1, ym + 0.185)
        rect(cell, "li", gx[0][0], ym - 0.085, gx[-1][1], ym + 0.085)
        s = (gx[0][0], ym - 0.115, gx[-1][1], ym + 0.115)
        rect(cell, "met1", *s)
        gates.append(s)
    rect(cell, "nsdm", x + 0.34 - 0.145 - 0.125, y - 0.125, xr - 0.34 + 0.145 + 0.125, ytop + 0.125)
    nw = (x + 0.34 - 0.145 - 0.4, y - gap - 0.3, xr - 0.34 + 0.145 + 0.4, ytop + gap + 0.3)
    rect(cell, "nwell", *nw)
    return {"gate": gates, "gate_x": gx, "well": wells, "nwell": nw, "x1": xr}


def res_hpo(cell, x, y, w, lseg, nseg, par=1):
    """res_high_po of nseg series segments, each of par straight bodies w x lseg side by side
    (pitch w + 0.48) whose heads share one li bar at each end; segments joined in series by li at
    alternate ends. par > 1 draws par equal resistors in parallel with their series joints tied,
    which carry no current between them (the joints of equal parallel chains sit at one
    potential): Magic then extracts each segment's bodies on the same two nets, and
    layout/merge_parallel.py makes them one instance with m = par. LVS merges series resistors;
    Magic extracts each body as one res_high_po, w = w, l = lseg. (x, y) is the lower-left of the
    first body. Returns {"a": met1 pad of the first segment's lower head, "b": met1 pad of the
    last segment's free head, "box": outline}."""
    hd = 2.08                       # head: poly beyond the body, the 2 um licon slot
    pitch = w + 0.48
    nsl = max(1, int((w - 0.16 + 0.35) / (0.19 + 0.35)))   # slots across a wide body
    segs = []
    for i in range(nseg):
        xs0 = x + i * par * pitch
        for j in range(par):
            x0 = xs0 + j * pitch
            rect(cell, "poly", x0, y - hd, x0 + w, y + lseg + hd)
            rect(cell, "polyres", x0, y, x0 + w, y + lseg)
            rect(cell, "npc", x0 - 0.095, y - hd - 0.095, x0 + w + 0.095, y + lseg + hd + 0.095)
            for (ha, hb) in ((y - 2.0, y), (y + lseg, y + lseg + 2.0)):
                xs = x0 + w / 2 - (nsl - 1) * 0.54 / 2
                for k in range(nsl):
                    rect(cell, "licon", xs + k * 0.54 - 0.095, ha, xs + k * 0.54 + 0.095, hb)
        xs1 = xs0 + (par - 1) * pitch + w
        for (ha, hb) in ((y - 2.0, y), (y + lseg, y + lseg + 2.0)):   # the segment's head bars
            rect(cell, "li", xs0, ha - 0.08, xs1, hb + 0.08)
        segs.append((xs0, xs1))
    # series joins in li: segment i and i+1 at the top if i even, at the bottom if odd
    for i in range(nseg - 1):
        xa, xb = segs[i][0], segs[i + 1][1]
        if i % 2 == 0:
            rect(cell, "li", xa, y + lseg - 0.08, xb, y + lseg + 2.08)
        else:
            rect(cell, "li", xa, y - 2.08, xb, y + 0.08)

    def pad(x0, top):
        ha = y + lseg if top else y - 2.0
        mcons(cell, x0 + w / 2 - 0.085, ha + 0.1, x0 + w / 2 + 0.085, ha + 1.9)
        p = (x0 + w / 2 - 0.14, ha + 0.03, x0 + w / 2 + 0.14, ha + 1.97)
        rect(cell, "met1", *p)
        return p
    a = pad(segs[0][0], False)
    b = pad(segs[-1][1] - w, nseg % 2 == 1)
    xr = segs[-1][1]
    rect(cell, "rpm", x - 0.46, y - hd - 0.2, xr + 0.46, y + lseg + hd + 0.2)
    box = (x - 0.775, y - hd - 0.775, xr + 0.775, y + lseg + hd + 0.775)
    rect(cell, "psdm", *box)
    return {"a": a, "b": b, "box": box}


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 w x l: capm (x, y)..(x+w, y+l) over met3 (the bottom plate, 0.2 beyond),
    via3 at 0.4 pitch from 0.3 inside capm up to met4 (the top plate). Returns (met3, met4)."""
    rect(cell, "capm", x, y, x + w, y + l)
    m3 = (x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    rect(cell, "met3", *m3)
    n = int((w - 0.6 - 0.2) / 0.4) + 1
    k = int((l - 0.6 - 0.2) / 0.4) + 1
    x0 = x + (w - (n - 1) * 0.4 - 0.2) / 2
    y0 = y + (l - (k - 1) * 0.4 - 0.2) / 2
    for i in range(n):
        for j in range(k):
            rect(cell, "via3", x0 + i * 0.4, y0 + j * 0.4, x0 + i * 0.4 + 0.2, y0 + j * 0.4 + 0.2)
    m4 = (x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    rect(cell, "met4", *m4)
    return m3, m4


def place(cell, tmp, x, y, mirror):
    """Copy tmp (drawn with the tank axis at x = 0) into cell at (x, y), mirrored if asked."""
    for p in tmp.polygons:
        q = p.copy()
        if mirror:
            q.mirror((0, 0), (0, 1))
        q.translate(x, y)
        cell.add(q)


def shift_pins(pins, x, y, mirror):
    out = {}
    for n, v in pins.items():
        for (ly, x0, y0, x1, y1) in v:
            if mirror:
                x0, x1 = -x1, -x0
            out.setdefault(n, []).append((ly, snap(x0 + x), snap(y0 + y), snap(x1 + x), snap(y1 + y)))
    return out


def var_branch(cell, x, y, side):
    """tank_var of one side: MIM 42.56 x 42.56 (top plate, met4, on the tank node), cap_var_lvt
    188 gates w 5 l 0.5 (4 rows of 47, one n-well on vctrl), gate resistor res_high_po 4 x 15
    from the gate node v to vg. Drawn with its axis-side edge at x (p: the block lies left of
    x, n: its mirror image right of x), bottom edge at y. Pins: the tank node (met4, top edge),
    vctrl and vg (met2, bottom edge), vss (met1 ptap strip, bottom edge)."""
    t = gdstk.Cell("tmp_var")
    pins = {}
    xv = -57.0
    cv = cap_var(t, xv, 3.0, 5.0, 0.5, 47, 4)
    # gate node: the head strips joined by a met1 bus left of the array
    xb0, xb1 = xv - 0.6, xv - 0.3
    for s in cv["gate"]:
        rect(t, "met1", xb0, s[1], s[2], s[3])
    rect(t, "met1", xb0, cv["gate"][0][1], xb1, 29.2)
    # well: via1 on each tap column to a met2 strip along the row, a met2 bus at the right end
    rows = {}
    for c in cv["well"]:
        rows.setdefault(c[1], []).append(c)
    xw0, xw1 = cv["x1"] + 0.3, cv["x1"] + 0.6
    for y0, cs in rows.items():
        ym = (cs[0][1] + cs[0][3]) / 2
        for c in cs:
            via(t, (c[0] + c[2]) / 2, ym, "met1", "met2")
        rect(t, "met2", cs[0][0], ym - 0.2, xw1, ym + 0.2)
    rect(t, "met2", xw0, 0.0, xw1, max(rows) + 5.0)
    addpin(pins, "vctrl", "met2", xw0, 0.0, xw1, 0.6)
    # gate resistor left of the array: lower head to vg, upper head to the gate bus
    xr = xv - 7.0
    r = res_hpo(t, xr, 6.0, 4.0, 15.0, 1)
    a, b = r["a"], r["b"]
    rect(t, "met1", b[0], b[1], xb1, b[1] + 0.5)
    ax = (a[0] + a[2]) / 2
    via(t, ax, (a[1] + a[3]) / 2, "met1", "met2")
    rect(t, "met2", ax - 0.2, 0.0, ax + 0.2, (a[1] + a[3]) / 2)
    addpin(pins, "vg", "met2", ax - 0.2, 0.0, ax + 0.2, 0.6)
    # MIM above, bottom plate (met3) to the gate bus through via1 and via2
    m3, m4 = mim(t, xv + 0.2, 30.0, 42.56, 42.56)
    yv = 29.0
    via(t, (xb0 + xb1) / 2, yv, "met1", "met3")
    rect(t, "met3", xb0 - 0.1, yv - 0.25, m3[0] + 0.5, m3[1] + 0.5)
    addpin(pins, "t", "met4", m4[0], m4[3] - 1.0, m4[2], m4[3])
    # substrate tie (vss) along the bottom edge
    g = tap(t, "ptap", xr - 1.0, 0.3, xw1, 0.72)
    addpin(pins, "vss", "met1", *g)
    mir = side == "n"
    place(cell, t, x, y, mir)
    pins = shift_pins(pins, x, y, mir)
    pins["tankp" if side == "p" else "tankn"] = pins.pop("t")
    return pins


# --- bank blocks: shared pieces. Layers by direction inside a block: met1 device wiring and
# --- gate strips, met2 horizontal strips, met3 vertical lanes, so nets only meet at drawn cuts.
RP = 0.83                           # res_high_po body pitch (0.35 body, 0.48 space)


def cut1(cell, x, y):
    """A via1 cut alone, on a 0.26 met1 column (0.055 each side) under a >= 0.32 met2 strip."""
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def lane(cell, x, y0, y1, w=0.6, lay="met3"):
    rect(cell, lay, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))


def hstrip(cell, x0, x1, y, w=0.4, lay="met2"):
    rect(cell, lay, min(x0, x1), y - w / 2, max(x0, x1), y + w / 2)


def lane_cuts(cell, x, y, w, h):
    """via2 cuts where a met3 lane w wide meets a met2 strip h high, centred at (x, y)."""
    nx = max(1, int((w - 0.33) / 0.4) + 1)
    ny = max(1, int((h - 0.37) / 0.4) + 1)
    for i in range(nx):
        for j in range(ny):
            via(cell, x + (i - (nx - 1) / 2) * 0.4, y + (j - (ny - 1) / 2) * 0.4, "met2", "met3")


def res_groups(t, groups, xs, yb, lseg, nseg):
    """Resistors of one half, leftwards from x = -xs: for each (key, n) of groups, n resistors of
    nseg series bodies (nseg odd: one end low, the other high), each 0.35 x lseg. The top
    heads of a group are joined by a met2 strip at yb + lseg + 1, the bottom heads by one at
    yb - 1. Returns ({key: (x_left, x_right)}, x of the half's outer edge)."""
    out = {}
    x = -xs
    rp = nseg * RP
    yt, ybt = yb + lseg + 1.0, yb - 1.0
    for key, n in groups:
        xr = x
        x -= n * rp                 # the group: n parallel chains, joints tied (res_hpo, par)
        r = res_hpo(t, x + 0.48, yb, 0.35, lseg, nseg, par=n)
        tops, bots = [], []
        for p, ys, lst in ((r["b"], yt, tops), (r["a"], ybt, bots)):
            px = (p[0] + p[2]) / 2
            via(t, px, ys, "met1", "met2")
            lst.append(px)
        hstrip(t, x + 0.3, xr - 0.3, yt)
        hstrip(t, x + 0.3, xr - rp + 0.855, ybt)   # to where the last chain's head would be
        out[key] = (x, xr)
    return out, x


CR_L, CR_N = 71.67, 3               # XRu: 3 bodies of 71.67 = 215 um


# --- The coarse bits as 31 identical slices ---------------------------------------------------
# A slice is one coarse unit cell (tank_cu) with its own devices, mirror-symmetric about its own
# axis: the p column (10 MIM units, top plates tankp, bottom plates one met3 strip = a_k) left,
# the n column (tankn / b_k) right, and below them the switch XMs on the axis, the pull-downs
# XMd_a / XMd_b, the poly pulls XRu_a / XRu_b standing under the columns and the PMOS pulls
# XMu_a / XMu_b in one n-well row across all slices. Every slice draws the same shapes; a bit's
# slices stand side by side and its nets run in horizontal met2 strips that every slice draws
# over its pitch, so each bit's switch-node wiring grows exactly with its slice count: a carry
# needs bit k's weight right within half an LSB (bit 9: 0.1 % of its weight, the switch-node
# parasitic a unit cell equal across bits within about 0.1 fF), which per-bit routes from
# shared array columns down to a separate switch bank could not give (81 fF a cell on a5, 25 fF
# on a9); drawn this way the extracted figure is 22.8 fF on every bit within 0.05 fF.
# Common centroid: every slice spans the same rows (a vertical gradient is common to all bits);
# the bits are contiguous in x and so give up the x-centroid, because interleaving them would
# put different bits' strips side by side in different numbers per bit and break the 0.1 fF.
# Slice-local y: 0 at the block's bottom edge; Y_R0 / Y_R1 the poly bodies' bottom / top.
NU = 12                     # MIM units a side in a coarse unit cell (tank_cu)
SW = 7.4                    # slice pitch: two MIM columns at the array's 3.70 pitch
SG = 0.76                   # half gap between a slice's p and n capm (1.52, as in the array)
SLICE_BITS = [9] * 16 + [8] * 8 + [7] * 4 + [6] * 2 + [5]   # bits contiguous, left to right
Y_R0 = 9.2                  # under the bodies: ntap row, PMOS pulls, u_k / va strips
Y_R1 = Y_R0 + CR_L          # over them: strips, ptap row, switch and pull-downs
Y_N = Y_R1 + 5.2            # NMOS diffusions' bottom (the switch is 8 um tall)
Y_P = Y_R0 - 6.4            # PMOS diffusion's bottom
Y_M = Y_R1 + 15.4           # MIM section: dummy row 0, active rows 1..10, dummy row 11 (capm
                            # 1.34 clear of the fc lane's met3 below it)
# met2 strips (centre y, width): per bit (drawn 0.15 short of each slice edge, joined across
# the seam between slices of one bit) and global (drawn over the full pitch)
BIT_STRIPS = {"ja1": (Y_R1 + 0.55, 0.4), "jb1": (Y_R1 + 1.35, 0.4), "a": (Y_R1 + 2.6, 0.5),
              "b": (Y_R1 + 3.3, 0.5), "fc": (Y_R1 + 13.685, 0.4), "ja2": (Y_R0 - 0.55, 0.4),
              "jb2": (Y_R0 - 1.35, 0.4), "ua": (Y_R0 - 7.2, 0.4), "ub": (Y_R0 - 7.9, 0.4)}
GLOBAL_STRIPS = {"vss": (Y_R1 + 4.2, 0.5), "va": (Y_R0 - 8.6, 0.4)}


def slice_half(t):
    """The p half of a slice (x < 0), placed as drawn and mirrored: MIM column, XRu, XMd, XMu,
    the column's drop to the devices and the contacts of its global strips."""
    x0 = -(SG + UNIT)                             # p column's capm
    xc = x0 + UNIT / 2
    for r in range(NU + 2):                       # rows 0 and NU + 1 are the dummy ring's
        mim_unit(t, x0, Y_M + r * PITCH, via4=0 < r < NU + 1)
    rect(t, "met3", x0 - ENC3, Y_M + PITCH - ENC3, x0 + UNIT + ENC3, Y_M + NU * PITCH + UNIT + ENC3)
    rect(t, "met4", x0 + 0.2, Y_M + PITCH + 0.2, x0 + UNIT - 0.2, Y_M + NU * PITCH + UNIT - 0.2)
    # drop: via2/via1 in the gap over row 1, met1 under rows 1 and 0 down to XRu's top head
    yv = Y_M + PITCH + UNIT + (PITCH - UNIT) / 2
    via(t, xc, yv, "met1", "met3")
    rect(t, "met1", xc - 0.3, Y_R1 + 0.03, xc + 0.3, yv + 0.2)
    # XRu: 3 bodies under the column, seg 2 (inner) top head = a_k, seg 0 bottom head = u_k
    xr = -3.46
    r = res_hpo(t, xr, Y_R0, 0.35, CR_L, CR_N)
    for xj, yj in ((xr + 0.59, Y_R1), (xr + 1.42, Y_R0 - 2.0)):    # joints: pads on the li join
        mcons(t, xj - 0.085, yj + 0.1, xj + 0.085, yj + 1.9)
        rect(t, "met1", xj - 0.14, yj + 0.03, xj + 0.14, yj + 1.97)
    ua = r["a"]
    ux = (ua[0] + ua[2]) / 2
    rect(t, "met1", ua[0], Y_R0 - 2.95, ua[2], ua[3])
    via(t, ux, Y_R0 - 2.7, "met1", "met3")
    lane(t, ux, Y_R0 - 8.1, Y_R0 - 2.5, 0.4)
    # XMd: w 0.5 at the switch's top, its gate on the fc strip; col 0 vss, col 1 a_k
    md = small_mos(t, "nfet_01v8", -3.3, Y_N + 7.5, 0.5, 0.15, nf=1, ext=10.2)
    g = md["g"]
    cut1(t, (g[0] + g[2]) / 2, BIT_STRIPS["fc"][0])
    cut1(t, (md["sd"][0][0] + md["sd"][0][2]) / 2, GLOBAL_STRIPS["vss"][0])
    # XMu: pfet_01v8_lvt w 1 l 0.35, col 0 u_k, col 1 va, gate bar to the axis
    mu = small_mos(t, "pfet_01v8_lvt", -2.6, Y_P, 1.0, 0.35, nf=1, ext=2.25)
    g = mu["g"]
    rect(t, "met1", g[0], g[1], 0.0, g[3])
    cut1(t, (mu["sd"][1][0] + mu["sd"][1][2]) / 2, GLOBAL_STRIPS["va"][0])
    # ptap row's contact to the vss strip
    mcons(t, -1.085, Y_R1 + 4.04, -0.915, Y_R1 + 4.38)
    rect(t, "met1", -1.14, Y_R1 + 4.0, -0.86, Y_R1 + 4.42)
    cut1(t, -1.0, GLOBAL_STRIPS["vss"][0])
    return {"drop": xc, "jtop": xr + 0.59, "jbot": xr + 1.42, "u": ux,
            "md_a": (md["sd"][1][0] + md["sd"][1][2]) / 2,
            "mu_u": (mu["sd"][0][0] + mu["sd"][0][2]) / 2, "mu_g": (g[1] + g[3]) / 2}


def slice_cell():
    """One slice (axis x = 0, bottom edge y = 0) as a scratch cell, with the x of its per-bit
    strips' contacts."""
    h = gdstk.Cell("tmp_half")
    k = slice_half(h)
    s = gdstk.Cell("tmp_slice")
    place(s, h, 0.0, 0.0, False)
    place(s, h, 0.0, 0.0, True)
    w = SW / 2
    # the switch XMs on the axis: strip 0 a_k, strip 1 b_k; gate pad on the fc strip, whose met3
    # lane runs down the axis to the block's bottom edge (and takes XMu's gate bar)
    ms = small_mos(s, "nfet_01v8", -0.365, Y_N, 8.0, 0.15, nf=1, ext=2.7)
    g = ms["g"]
    yg = (g[1] + g[3]) / 2
    via(s, 0.0, yg, "met1", "met3")
    via(s, 0.0, k["mu_g"], "met1", "met3")
    lane(s, 0.0, 0.0, yg + 0.165, 0.4)
    # strips and their side-specific contacts (a side at -x, b side at +x)
    for net, (y, sw) in BIT_STRIPS.items():
        rect(s, "met2", -w + 0.15, y - sw / 2, w - 0.15, y + sw / 2)
    for net, (y, sw) in GLOBAL_STRIPS.items():
        rect(s, "met2", -w, y - sw / 2, w, y + sw / 2)
    for sd, side in ((-1, "a"), (1, "b")):
        y = BIT_STRIPS[side][0]
        for dx in (-0.16, 0.16):
            cut1(s, sd * k["drop"] + dx, y)
        cut1(s, sd * 0.22, y)
        cut1(s, sd * k["md_a"], y)
        cut1(s, sd * k["jtop"], BIT_STRIPS["j%s1" % side][0])
        cut1(s, sd * k["jbot"], BIT_STRIPS["j%s2" % side][0])
        y = BIT_STRIPS["u" + side][0]
        via(s, sd * k["u"], y, "met2", "met3")
        cut1(s, sd * k["mu_u"], y)
    # rows across the pitch: ptap (li only; its met1 pads are the halves'), ntap (vdd18, met1)
    # in the n-well row, dummy rows 0 and 11 (met3 and met4 strips tied by via3)
    rect(s, "tap", -w, Y_R1 + 4.0, w, Y_R1 + 4.42)
    # its p+ implant 0.125 past the slice's edges too: the rows join, and the row's two ends in
    # the first and last slice keep the implant's 0.125 enclosure of the tap (psd.5a)
    rect(s, "psdm", -w - 0.125, Y_R1 + 3.875, w + 0.125, Y_R1 + 4.545)
    rect(s, "li", -w, Y_R1 + 4.0, w, Y_R1 + 4.42)
    licons(s, -w + 0.12, Y_R1 + 4.12, w - 0.12, Y_R1 + 4.3)
    tap(s, "ntap", -w, Y_R0 - 4.4, w, Y_R0 - 3.98)
    rect(s, "nwell", -w, Y_P - 0.4, w, Y_R0 - 3.6)
    for r in (0, NU + 1):
        y = Y_M + r * PITCH
        rect(s, "met3", -w, y - ENC3, w, y + UNIT + ENC3)
        rect(s, "met4", -w, y + 0.2, w, y + UNIT - 0.2)
        rect(s, "via3", -0.1, y + UNIT / 2 - 0.1, 0.1, y + UNIT / 2 + 0.1)
    # tank nodes: a met5 stripe over each column, tankp's up to its bar over dummy row 11,
    # tankn's down to its bar over dummy row 0 (mirror images about the active rows' middle)
    xs = SG + UNIT / 2
    yt = Y_M + (NU + 1) * PITCH + 1.49             # tankp's bar over the top dummy row
    rect(s, "met5", -xs - 1.0, Y_M + 5.6, -xs + 1.0, yt + 2.0)
    rect(s, "met5", xs - 1.0, Y_M + 1.86, xs + 1.0, Y_M + NU * PITCH + 3.45)
    rect(s, "met5", -w, yt, w, yt + 2.0)
    rect(s, "met5", -w, Y_M + 1.86, w, Y_M + 3.86)
    return s


def dummy_column(cell, x0):
    """An end column of the dummy ring, capm from x0, rows 0..NU + 1, on one met3 and met4
    strip."""
    for r in range(NU + 2):
        mim_unit(cell, x0, Y_M + r * PITCH, via4=False)
        if r < NU + 1:
            rect(cell, "via3", x0 + UNIT / 2 - 0.1, Y_M + r * PITCH + UNIT + 0.66,
                 x0 + UNIT / 2 + 0.1, Y_M + r * PITCH + UNIT + 0.86)
    rect(cell, "met3", x0 - ENC3, Y_M - ENC3, x0 + UNIT + ENC3, Y_M + (NU + 1) * PITCH + UNIT + ENC3)
    rect(cell, "met4", x0 + 0.2, Y_M + 0.2, x0 + UNIT - 0.2, Y_M + (NU + 1) * PITCH + UNIT - 0.2)


def coarse_slices(cell, x, y):
    """Coarse bits 5..9 as one row of 31 identical slices (SLICE_BITS, left to right) centred
    on x, bottom edge at y, between two dummy columns. Pins: fc5..fc9 (met3, the fc lane of
    each bit's first slice), vss and va (met3) and vdd18 (met1) at the left end, all on the
    bottom edge; tankp (left end) and tankn (right end) on met5 at the top edge."""
    s = slice_cell()
    c = gdstk.Cell("tmp_slices")
    n = len(SLICE_BITS)
    xa = [(i - (n - 1) / 2) * SW for i in range(n)]
    pins = {}
    for i, (xi, k) in enumerate(zip(xa, SLICE_BITS)):
        place(c, s, xi, 0.0, False)
        if i == 0 or SLICE_BITS[i - 1] != k:
            pins["fc%d" % k] = [("met3", xi - 0.2, 0.0, xi + 0.2, 0.6)]
        if i + 1 < n and SLICE_BITS[i + 1] == k:      # the bit's strips joined over the seam
            for yy, sw in BIT_STRIPS.values():
                rect(c, "met2", xi + SW / 2 - 0.2, yy - sw / 2, xi + SW / 2 + 0.2, yy + sw / 2)
    xl, xr = xa[0] - SW / 2, xa[-1] + SW / 2          # the slices' outer edges
    dl, dr = xa[0] - SW + SG, xa[-1] + SW - SG - UNIT  # the dummy columns' capm
    dummy_column(c, dl)
    dummy_column(c, dr)
    rect(c, "nwell", xl - 0.3, Y_P - 0.4, xr + 0.3, Y_R0 - 3.6)   # 0.18 past the ntap's ends
    for r in (0, NU + 1):                             # dummy rows over the end columns
        yr = Y_M + r * PITCH
        for a, b in ((dl - ENC3, xl), (xr, dr + UNIT + ENC3)):
            rect(c, "met3", a, yr - ENC3, b, yr + UNIT + ENC3)
            rect(c, "met4", a, yr + 0.2, b, yr + UNIT - 0.2)
    # left end: the dummy ring's column runs on down as the vss lane (met3), va (met3) and
    # vdd18 (met1, from the ntap row) beside it
    xv = dl + UNIT / 2
    lane(c, xv, 0.0, Y_M, 0.6)
    yv = GLOBAL_STRIPS["vss"][0]
    rect(c, "met2", xv - 0.3, yv - 0.25, xl, yv + 0.25)
    lane_cuts(c, xv, yv, 0.6, 0.5)
    xva = xv - 1.45
    yv = GLOBAL_STRIPS["va"][0]
    rect(c, "met2", xva - 0.3, yv - 0.2, xl, yv + 0.2)
    lane(c, xva, 0.0, yv + 0.2, 0.6)
    lane_cuts(c, xva, yv, 0.6, 0.4)
    xdd = xva - 1.2
    rect(c, "met1", xdd - 0.3, Y_R0 - 4.42, xl, Y_R0 - 3.96)
    rect(c, "met1", xdd - 0.3, 0.0, xdd + 0.3, Y_R0 - 3.96)
    pins["vss"] = [("met3", xv - 0.3, 0.0, xv + 0.3, 0.6)]
    pins["va"] = [("met3", xva - 0.3, 0.0, xva + 0.3, 0.6)]
    pins["vdd18"] = [("met1", xdd - 0.3, 0.0, xdd + 0.3, 0.6)]
    # tank nodes: the bars run on past the dummy columns to a met5 riser at each end, tankp's
    # at the left, tankn's at the right (mirror images), 1.6 clear of the other bar
    top = Y_M + (NU + 1) * PITCH + 3.49
    pl, pr = dl - ENC3 - 1.62, dr + UNIT + ENC3 + 1.62
    rect(c, "met5", pl - 3.0, top - 2.0, xl, top)
    rect(c, "met5", dl - ENC3, top - 2.0, xl, top)
    rect(c, "met5", xr, top - 2.0, dr + UNIT + ENC3, top)
    rect(c, "met5", dl - ENC3, Y_M + 1.86, xl, Y_M + 3.86)
    rect(c, "met5", xr, Y_M + 1.86, pr + 3.0, Y_M + 3.86)
    rect(c, "met5", pr, Y_M + 1.86, pr + 3.0, top)
    pins["tankp"] = [("met5", pl - 3.0, top - 1.0, pl, top)]
    pins["tankn"] = [("met5", pr, top - 1.0, pr + 3.0, top)]
    place(cell, c, x, y, False)
    return shift_pins(pins, x, y, False)


FR_L, FR_N = 117.335, 3             # XRf: 3 bodies of 117.335 = 352 um
FVW = 6.83                          # the fine varactors' width (spice/tank.spice's XV0p..XV4n)
WELL = 10.5                         # pitch of the fine bits' n-wells (9.19 high, 1.31 apart)
INV = 3.7                           # pitch of the fine bits' inverters


def fine_bank(cell, x, y):
    """Fine bits 0..4: the inverters (XIn nfet_01v8 0.42/0.15, XIp pfet_01v8 0.84/0.15, input
    fc_k, output w_k) in a row on the axis at the bottom, bits 3 1 0 2 4 from the left; above
    them the bridge resistors XRf (2^k a side, 3 x 117.335 um, f_k at the top heads, va at the
    bottom) in a field, p side left, n side right; above the field one n-well a bit (net w_k,
    contacted by the tap stripes between the gates; its lane rises by the axis), bit 4 lowest
    and bit 0 on top (the fewest lanes cross the smallest bits), holding the 2^k cap_var_lvt
    (w 6.83 l 1.0) of f_kp left of the axis and their mirror image of f_kn right of it.
    (x, y): the axis at the block's bottom edge. Pins: f_kp / f_kn (met3) on the top edge;
    fc0..fc4, va, vdd18 (met3) and vss (met1) on the bottom edge."""
    t = gdstk.Cell("tmp_fine")         # p half (x < 0), placed twice
    c = gdstk.Cell("tmp_fine_mid")
    pins = {}
    bits = [0, 1, 2, 3, 4]
    ybot, yi = 0.0, 3.2                 # bottom edge, inverters' diffusion bottom
    yb = yi + 8.0                       # resistor bodies' bottom
    S = 8.0                             # field's inner edge
    groups, xo = res_groups(t, [(k, 2 ** k) for k in bits], S, yb, FR_L, FR_N)
    F = -xo
    hstrip(t, -F, 0.0, yb - 1.0)                            # va: every bottom head
    yw0 = yb + FR_L + 2.855 + 1.5                           # lowest n-well's bottom
    ytop = yw0 + 4 * WELL + 9.19 + 0.5
    xw = {}
    for k in bits:
        n = 2 ** k
        yk = yw0 + 1.18 + (4 - k) * WELL                    # tap stripe's bottom
        xv = 0.34 - n * 1.68 - 0.68
        cv = cap_var(t, xv, yk, FVW, 1.0, n, 1)
        gb, gt = cv["gate"]
        xg = (groups[k][0] + groups[k][1]) / 2              # the bit's f lane
        rect(t, "met1", xg - 0.3, gb[1], gb[2], gb[3])
        rect(t, "met1", xv - 0.6, gt[1], gt[2], gt[3])
        rect(t, "met1", xv - 0.6, gb[1], xv - 0.3, gt[3])
        via(t, xg, (gb[1] + gb[3]) / 2, "met1", "met3")
        lane(t, xg, yb + FR_L + 0.8, ytop)
        via(t, xg, yb + FR_L + 1.0, "met2", "met3")
        pins["f%dp" % k] = [("met3", xg - 0.3, ytop - 0.6, xg + 0.3, ytop)]
        pins["f%dn" % k] = [("met3", -xg - 0.3, ytop - 0.6, -xg + 0.3, ytop)]
        ym = yk + FVW / 2
        for cc in cv["well"]:
            via(t, (cc[0] + cc[2]) / 2, ym, "met1", "met2")
        hstrip(t, xv + 0.2, 0.0, ym)
        xw[k] = ym
    # inverters, bit 0's in the middle (its output at x = 0); each output's lane jogs to the
    # bit's lane by the axis: w0 at x = 0, w1 / w2 at -+1.2, w3 / w4 at -+2.4
    X0 = -(4 * INV + 3.25) / 2 + 0.225
    for pos, k in enumerate([3, 1, 0, 2, 4]):
        X = X0 + pos * INV
        px = X + 1.6
        mn = small_mos(c, "nfet_01v8", X, yi, 0.42, 0.15, ext=0.5)
        mp = small_mos(c, "pfet_01v8", px, yi, 0.84, 0.15, ext=0.5)
        tap(c, "ntap", px + 1.05, yi - 0.1, px + 1.47, yi + 0.94)
        rect(c, "nwell", px - 0.3, yi - 0.35, px + 1.65, yi + 1.2)
        rect(c, "met1", px + 0.455, yi + 0.1, px + 1.1, yi + 0.5)     # source to the tap
        cut1(c, px + 1.26, yi + 0.7)
        g, gp = mn["g"], mp["g"]
        rect(c, "met1", g[0], g[1], g[2], gp[3])                        # input fc_k
        rect(c, "met1", g[0], gp[1], gp[2], gp[3])
        xf = (g[0] + g[2]) / 2
        via(c, xf, (gp[1] + gp[3]) / 2, "met1", "met3")
        lane(c, xf, ybot, (gp[1] + gp[3]) / 2 + 0.165)
        pins["fc%d" % k] = [("met3", xf - 0.3, ybot, xf + 0.3, ybot + 0.6)]
        d0, d1 = mn["sd"]
        q0 = mp["sd"][0]
        rect(c, "met1", d1[0], yi - 0.75, q0[2], yi - 0.35)             # output w_k
        rect(c, "met1", d0[0], yi - 1.8, d0[2], yi - 0.6)               # source to vss
        wl = {0: 0.0, 1: -1.2, 2: 1.2, 3: -2.4, 4: 2.4}[k]
        wx, yj = X + 1.4, yi + 2.0 + 0.8 * k
        via(c, wx, yi - 0.55, "met1", "met3")
        lane(c, wx, yi - 0.55 - 0.165, yj + 0.2)
        via(c, wx, yj, "met2", "met3")
        hstrip(c, wx, wl, yj)
        via(c, wl, yj, "met2", "met3")
        wx, ym = wl, xw[k]
        lane(c, wx, yj - 0.2, ym + 0.165)
        via(c, wx, ym, "met2", "met3")
        hstrip(c, min(-1.9, wx - 0.3), max(1.9, wx + 0.3), ym)
    xl, xr = X0 - 3.4, X0 + 4 * INV + 5.6
    tap(c, "ptap", X0 - 2.0, yi - 2.2, X0 + 4 * INV + 3.6, yi - 1.8)
    rect(c, "met1", X0 - 1.8, ybot, X0 - 1.2, yi - 2.0)
    pins["vss"] = [("met1", X0 - 1.8, ybot, X0 - 1.2, ybot + 0.6)]
    hstrip(c, X0 + 1.4, xr - 1.0, yi + 0.7)                            # vdd18
    via(c, xr - 1.3, yi + 0.7, "met2", "met3")
    lane(c, xr - 1.3, ybot, yi + 0.9)
    pins["vdd18"] = [("met3", xr - 1.6, ybot, xr - 1.0, ybot + 0.6)]
    via(c, xl + 0.4, yb - 1.0, "met2", "met3")
    lane(c, xl + 0.4, ybot, yb - 0.8)
    pins["va"] = [("met3", xl + 0.1, ybot, xl + 0.7, ybot + 0.6)]
    place(c, t, 0.0, 0.0, False)
    place(c, t, 0.0, 0.0, True)
    place(cell, c, x, y, False)
    return shift_pins(pins, x, y, False)


def main(argv):
    """python3 layout/draw_core.py [core] [tank]: writes build/layout/CELL.gds."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = os.path.join(root, "build", "layout")
    os.makedirs(out, exist_ok=True)
    drawers = {"core": draw_core, "tank": draw_tank}
    for name in argv or list(drawers):
        if name not in drawers:
            sys.exit(f"draw_core.py: no drawer for the cell {name!r}")
        lib = gdstk.Library(unit=1e-6, precision=5e-9)
        drawers[name](lib)
        lib.write_gds(os.path.join(out, name + ".gds"))
        print(f"{name}: {os.path.join(out, name + '.gds')}")


if __name__ == "__main__":
    main(sys.argv[1:])
