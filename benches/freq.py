#!/usr/bin/env python3
"""TEXLO frequency figures from transient tank waveforms (post script of the frequency benches).

After each transient a frequency bench writes the measured stretch of the tank with

    set wr_singlescale
    wrdata tank_<tag>.txt v(tankp)-v(tankn) v(tankp)+v(tankn)

(its tran starts saving at the settling time, so the file holds only what is measured), and
writes its maxstep h, in seconds, to tstep.txt beside it (benches/tstep.inc). This script finds
the rising zero crossings of the differential voltage, linearly interpolated between time
points, and takes two successive 16-period windows from the first crossing. Each window's
frequency is corrected for the trapezoidal rule's error at h: the rule reads a resonance w as
(2/h)*atan(w*h/2), so f = tan(pi*f_read*h)/(pi*h) (about +(w*h)^2/12: +103 ppm at 800 MHz
and 7 ps, +26 ppm at 3.5 ps). The figure is the second window's corrected frequency, and it is accepted only when the
two windows agree within 20 ppm (architecture, Run time: window-agreement settling). A file that
is missing, unparsed, short of 33 crossings or not settled, or a missing or unparsed step,
stops the script with an error (exit 1), so no figure is printed from a failed run.

    python3 benches/freq.py MODE [DIR]      DIR defaults to $SIGNOFF_DIR

MODE accuracy: tank_acc.txt            -> ferr_ppm, f_mhz, amp_v, cm_v, agree_ppm
MODE supply:   tank_v<mV>.txt          -> fshift_ppm (largest-magnitude signed shift from 3300 mV)
MODE trim:     tank_c<code>.txt        -> fmax_mhz, fmin_mhz, step_min_ppm, step_max_ppm, unit_lsb
MODE drift:    tank_t<T>.txt (-40, 27, 105) -> f_m40_mhz, f_27_mhz, f_105_mhz, drift_ppm_k, bow_ppm
MODE drift_parts: one temperature of benches/drift_parts.sp: tank_a.txt, tank_b.txt, ac_ref.txt,
               ac_run.txt -> f_a_mhz, f_b_mhz, amp_a_v, amp_b_v, the parts' shares in ppm
               (coil_ppm, array_ppm, squarer_ppm, branch_ppm, parts_ppm) and the loss split
Every mode above also prints tstep_ps and trap_ppm (the correction added at 800 MHz).
MODE drift_table: DIR holds signoff --out folders of drift_parts (and, if run, of the accuracy
               bench at 3.3 V and of branch_q) at -40, 0, 27, 85 and 105 C: prints the README's
               tables "Native drift, apportioned" (chord, bow at 27 C, curvature k of each part)
               and the residual's parts with the compensation on, then the chords as figures.
"""
import glob
import math
import os
import re
import sys

F_TARGET = 800e6
PERIODS = 16
AGREE_PPM = 20.0
# trim steps judged by the specification: the ends and the five coarse carries
STEP_PAIRS = [(0, 1), (31, 32), (63, 64), (127, 128), (255, 256), (511, 512), (1022, 1023)]


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of a wrdata file with a single scale: time, then one column a vector."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing (the transient did not write it)")
    cols = None
    with open(path) as f:
        for n, line in enumerate(f, 1):
            parts = line.split()
            if not parts:
                continue
            try:
                vals = [float(x) for x in parts]
            except ValueError:
                if n == 1:
                    continue  # the vector names (wr_vecnames)
                raise MeasureError(f"{path}:{n}: unparsed line {line.strip()!r}")
            if cols is None:
                cols = [[] for _ in vals]
            if len(vals) != len(cols):
                raise MeasureError(f"{path}:{n}: {len(vals)} columns, expected {len(cols)}")
            for c, v in zip(cols, vals):
                c.append(v)
    if not cols or len(cols[0]) < 3:
        raise MeasureError(f"{path}: no data")
    return cols


def rising_crossings(t, v):
    out = []
    for i in range(1, len(t)):
        if v[i - 1] < 0.0 <= v[i]:
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (0.0 - v[i - 1]) / (v[i] - v[i - 1]))
    return out


def trap_correct(f_read, h):
    """Frequency free of the trapezoidal rule's error at step h (the rule reads w as
    (2/h)*atan(w*h/2))."""
    return math.tan(math.pi * f_read * h) / (math.pi * h)


def read_step(d):
    """The deck's maxstep in seconds, from tstep.txt in folder d (written by the deck)."""
    path = os.path.join(d, "tstep.txt")
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing (the deck did not write its step)")
    text = open(path).read().split()
    try:
        h = float(text[0])
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: unparsed step {' '.join(text)!r}")
    if not 0 < h < 50e-12:
        raise MeasureError(f"{path}: step {h:g} s is not a frequency bench's maxstep")
    return h


def windows(t, vd, vs, x, h, periods, agree_ppm, what):
    """The two windows of `periods` from crossing x[0]: corrected f (Hz), agreement (ppm),
    the uncorrected f, peak amplitude and common mode over the second window."""
    if len(x) < 2 * periods + 1:
        raise MeasureError(f"{what}: {len(x)} rising crossings, {2 * periods + 1} needed: "
                           "the tank does not oscillate or the run is short")
    r1 = periods / (x[periods] - x[0])
    r2 = periods / (x[2 * periods] - x[periods])
    f1, f2 = trap_correct(r1, h), trap_correct(r2, h)
    agree = abs(f2 - f1) / f2 * 1e6
    if agree > agree_ppm:
        raise MeasureError(f"{what}: windows disagree by {agree:.1f} ppm (limit {agree_ppm:g}): not settled")
    lo, hi = x[periods], x[2 * periods]
    idx = [i for i in range(len(t)) if lo <= t[i] <= hi]
    amp = (max(vd[i] for i in idx) - min(vd[i] for i in idx)) / 2
    cm = sum(vs[i] for i in idx) / len(idx) / 2 if vs else float("nan")
    return {"f": f2, "agree": agree, "f_read": r2, "amp": amp, "cm": cm}


def measure(path, periods=PERIODS, agree_ppm=AGREE_PPM, h=None):
    """Corrected frequency (Hz), window agreement (ppm), differential peak amplitude and common
    mode (V); h defaults to the step in tstep.txt beside the file."""
    if h is None:
        h = read_step(os.path.dirname(path) or ".")
    cols = read_wrdata(path)
    t, vd = cols[0], cols[1]
    vs = cols[2] if len(cols) > 2 else None
    return windows(t, vd, vs, rising_crossings(t, vd), h, periods, agree_ppm, path)


def step_figures(h):
    return [("tstep_ps", h * 1e12), ("trap_ppm", (trap_correct(F_TARGET, h) / F_TARGET - 1) * 1e6)]


def cap_rel(f):
    """Tank capacitance up to a constant: C = 1/(w^2 L)."""
    return 1.0 / (f * f)


def mode_accuracy(d):
    h = read_step(d)
    m = measure(os.path.join(d, "tank_acc.txt"), h=h)
    return [("ferr_ppm", (m["f"] - F_TARGET) / F_TARGET * 1e6), ("f_mhz", m["f"] / 1e6),
            ("amp_v", m["amp"]), ("cm_v", m["cm"]), ("agree_ppm", m["agree"])] + step_figures(h)


def measure_each(d, tag, h):
    """{n: corrected f} of the files tank_<tag><n>.txt in folder d."""
    f = {}
    for p in glob.glob(os.path.join(d, f"tank_{tag}*.txt")):
        f[int(re.search(rf"tank_{tag}(\d+)\.txt$", p).group(1))] = measure(p, h=h)["f"]
    return f


def mode_supply(d):
    h = read_step(d)
    f = measure_each(d, "v", h)
    if 3300 not in f or len(f) < 2:
        raise MeasureError(f"{d}: the supply points (3300 mV and others) are missing: {sorted(f)}")
    shifts = {mv: (fv - f[3300]) / f[3300] * 1e6 for mv, fv in f.items() if mv != 3300}
    worst = max(shifts.values(), key=abs)
    out = [("fshift_ppm", worst)]
    out += [(f"f_{mv}mv_mhz", fv / 1e6) for mv, fv in sorted(f.items())]
    return out + step_figures(h)


def mode_trim(d):
    h = read_step(d)
    f = measure_each(d, "c", h)
    need = sorted({c for pair in STEP_PAIRS for c in pair})
    missing = [c for c in need if c not in f]
    if missing:
        raise MeasureError(f"{d}: codes {missing} were not measured")
    steps = [(f[a] - f[b]) / f[a] * 1e6 for a, b in STEP_PAIRS]
    c0, c31, c32 = cap_rel(f[0]), cap_rel(f[31]), cap_rel(f[32])
    unit_lsb = 31 * (c32 - c0) / (c31 - c0)
    out = [("fmax_mhz", f[0] / 1e6), ("fmin_mhz", f[1023] / 1e6),
           ("step_min_ppm", min(steps)), ("step_max_ppm", max(steps)), ("unit_lsb", unit_lsb)]
    out += [(f"step_{a}_ppm", s) for (a, _), s in zip(STEP_PAIRS, steps)]
    out += [(f"f_c{c}_mhz", f[c] / 1e6) for c in sorted(f)]
    return out + step_figures(h)


def mode_drift(d):
    h = read_step(d)
    f = {t: measure(os.path.join(d, f"tank_t{t}.txt"), h=h)["f"] for t in (-40, 27, 105)}
    chord = (f[105] - f[-40]) / 145.0  # Hz per K
    at27 = f[-40] + chord * (27 + 40)
    return [("f_m40_mhz", f[-40] / 1e6), ("f_27_mhz", f[27] / 1e6), ("f_105_mhz", f[105] / 1e6),
            ("drift_ppm_k", chord / f[27] * 1e6), ("bow_ppm", (f[27] - at27) / f[27] * 1e6)] + step_figures(h)


# --- the drift apportioned (review D2): benches/drift_parts.sp, one temperature a deck
# ac_ref.txt / ac_run.txt columns (wr_singlescale): frequency (scale), frequency, then real and
# imaginary parts of (b)'s tank cell, coil, squarer, one branch pair (differential) and (a)'s core
AC_COLS = ["scale", "f", "tank_g", "tank_b", "coil_g", "coil_b", "sq_g", "sq_b", "br_g", "br_b",
           "core_g", "core_b"]
PARTS = ["coil", "array", "squarer", "branch"]


def read_ac(path):
    cols = read_wrdata(path)
    if len(cols) != len(AC_COLS):
        raise MeasureError(f"{path}: {len(cols)} columns, expected {len(AC_COLS)}")
    return dict(zip(AC_COLS, cols))


def interp(xs, ys, x):
    """Linear interpolation of ys(xs) at x, inside the grid only."""
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:g} lies outside the AC grid {xs[0]:g}..{xs[-1]:g}")
    for i in range(1, len(xs)):
        if x <= xs[i]:
            w = (x - xs[i - 1]) / (xs[i] - xs[i - 1])
            return ys[i - 1] + w * (ys[i] - ys[i - 1])
    return ys[-1]


def slope(xs, ys, x):
    """x * dy/dx at x: central differences on the grid, interpolated linearly."""
    d = [(ys[i + 1] - ys[i - 1]) / (xs[i + 1] - xs[i - 1]) for i in range(1, len(xs) - 1)]
    return x * interp(xs[1:-1], d, x)


def parts_at(ref, run, f):
    """Each part's frequency share (ppm) at (b)'s frequency f: -dB/S, dB the part's susceptance
    at this temperature less that at 27 C, S = w dB/dw of (b)'s passive tank (tank cell, coil,
    squarer); the array is the tank cell less the branch pair (MIM and varactor C carry no
    temperature term). Also the loss split and the branch pair's Q at this temperature."""
    fs = run["f"]
    btot = [a + b + c for a, b, c in zip(run["tank_b"], run["coil_b"], run["sq_b"])]
    s = slope(fs, btot, f)
    if s <= 0:
        raise MeasureError(f"the passive tank's susceptance does not rise with frequency at {f:g} Hz")

    def db(key):
        return interp(fs, run[key], f) - interp(ref["f"], ref[key], f)
    d = {"coil": db("coil_b"), "squarer": db("sq_b"), "branch": db("br_b")}
    d["array"] = db("tank_b") - d["branch"]
    out = {p: -d[p] / s * 1e6 for p in PARTS}
    g = {k: interp(fs, run[k + "_g"], f) for k in ("tank", "coil", "sq", "br")}
    gsum = g["tank"] + g["coil"] + g["sq"]
    loss = {"coil_loss_pct": g["coil"] / gsum * 100, "branch_loss_pct": g["br"] / gsum * 100,
            "array_loss_pct": (g["tank"] - g["br"]) / gsum * 100, "squarer_loss_pct": g["sq"] / gsum * 100,
            "q_branch": interp(fs, run["br_b"], f) / g["br"], "q_tank": interp(fs, run["tank_b"], f) / g["tank"],
            "q_passive": s / 2 / gsum}
    return out, loss


def mode_drift_parts(d):
    h = read_step(d)
    a = measure(os.path.join(d, "tank_a.txt"), h=h)
    b = measure(os.path.join(d, "tank_b.txt"), h=h)
    ref = read_ac(os.path.join(d, "ac_ref.txt"))
    run = read_ac(os.path.join(d, "ac_run.txt"))
    share, loss = parts_at(ref, run, b["f"])
    out = [("f_a_mhz", a["f"] / 1e6), ("f_b_mhz", b["f"] / 1e6),
           ("ferr_a_ppm", (a["f"] - F_TARGET) / F_TARGET * 1e6), ("ferr_b_ppm", (b["f"] - F_TARGET) / F_TARGET * 1e6),
           ("amp_a_v", a["amp"]), ("amp_b_v", b["amp"]),
           ("cm_a_v", a["cm"]), ("agree_a_ppm", a["agree"]), ("agree_b_ppm", b["agree"])]
    out += [(f"{p}_ppm", share[p]) for p in PARTS]
    out += [("parts_ppm", sum(share.values()))]
    out += list(loss.items())
    return out + step_figures(h)


def read_figures(folder):
    """The 'name = number' lines of a run folder's run.log and post.log."""
    fig = {}
    for name in ("run.log", "post.log"):
        p = os.path.join(folder, name)
        if os.path.exists(p):
            for m in re.finditer(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$", open(p).read(), re.M):
                fig[m.group(1)] = float(m.group(2))
    return fig


def run_points(root, bench):
    """{corner: {temp: figures}} of every run folder of bench under root (spec/BENCH/C_temp_T...)."""
    pts = {}
    for f in sorted(glob.glob(os.path.join(root, "**", "spec", bench, "*_temp_*"), recursive=True)):
        m = re.match(r"(.+)_temp_(-?[0-9.]+)(_vdd_([0-9.]+))?$", os.path.basename(f))
        if not m or (m.group(4) and abs(float(m.group(4)) - 3.3) > 1e-6):
            continue
        fig = read_figures(f)
        fig["_dir"] = f
        pts.setdefault(m.group(1), {})[round(float(m.group(2)))] = fig
    return pts


TEMPS = [-40, 0, 27, 85, 105]


def fit_k(ts, ys):
    """Curvature k (per K^2) of the least-squares quadratic y = c0 + c1 x + k x^2, x = T - 27."""
    n = 3
    xs = [t - 27.0 for t in ts]
    a = [[sum(x ** (i + j) for x in xs) for j in range(n)] for i in range(n)]
    v = [sum(y * x ** i for x, y in zip(xs, ys)) for i in range(n)]
    for c in range(n):  # Gauss-Jordan
        p = max(range(c, n), key=lambda r: abs(a[r][c]))
        a[c], a[p], v[c], v[p] = a[p], a[c], v[p], v[c]
        for r in range(n):
            if r != c:
                k = a[r][c] / a[c][c]
                a[r] = [x - k * y for x, y in zip(a[r], a[c])]
                v[r] -= k * v[c]
    return v[2] / a[2][2]


def chord_bow_k(y):
    """y: {T: ppm}. Chord (ppm/K, -40..105), bow (ppm at 27 C about the chord), k (ppm/K^2)."""
    chord = (y[105] - y[-40]) / 145.0
    bow = y[27] - (y[-40] + chord * 67)
    return chord, bow, fit_k(TEMPS, [y[t] for t in TEMPS])


def mode_drift_table(d):
    parts = run_points(d, "drift_parts")
    acc = run_points(d, "accuracy")
    bq = run_points(d, "branch_q")
    if not parts:
        raise MeasureError(f"{d}: no drift_parts run folders (spec/drift_parts/CORNER_temp_T)")
    corners = [c for c in ("tt", "ss_cold", "ff_hot") if c in parts] + sorted(set(parts) - {"tt", "ss_cold", "ff_hot"})
    figs, rows, pts = [], [], []
    for c in corners:
        p = parts[c]
        missing = [t for t in TEMPS if t not in p or "ferr_b_ppm" not in p[t]]
        if missing:
            raise MeasureError(f"{d}: drift_parts at {c} lacks the points {missing} (or their figures)")
        ppm = {}
        for v in ("a", "b"):
            # from the ppm figures (0.1 ppm printed), not the MHz ones (1 kHz printed)
            f27 = 1 + p[27][f"ferr_{v}_ppm"] * 1e-6
            ppm[v] = {t: ((1 + p[t][f"ferr_{v}_ppm"] * 1e-6) / f27 - 1) * 1e6 for t in TEMPS}
        ppm["pairs"] = {t: ppm["a"][t] - ppm["b"][t] for t in TEMPS}
        for q in PARTS:
            ppm[q] = {t: p[t][f"{q}_ppm"] for t in TEMPS}
        ppm["rest"] = {t: ppm["b"][t] - sum(ppm[q][t] for q in PARTS) for t in TEMPS}
        names = [("a", "as built (a)"), ("pairs", "pairs: (a) - (b)"), ("b", "limiter core (b)"),
                 ("coil", "  coil loss"), ("array", "  array"), ("squarer", "  squarer"),
                 ("branch", "  varactor branch loss"), ("rest", "  rest of (b): swing, harmonics, large signal")]
        for key, label in names:
            ch, bw, k = chord_bow_k(ppm[key])
            rows.append(f"| {c} | {label} | " + " | ".join(f"{round(ppm[key][t]):+d}" for t in TEMPS)
                        + f" | {ch:+.1f} | {bw:+.0f} | {k:+.3f} |")
            figs += [(f"{c}_{key}_chord_ppm_k", ch), (f"{c}_{key}_bow_ppm", bw), (f"{c}_{key}_k_ppm_k2", k)]
        for t in TEMPS:
            pt = p[t]
            line = (f"| {c} | {t} | {pt['f_a_mhz']:.3f} | {pt['f_b_mhz']:.3f} | {pt['amp_a_v']:.3f} | "
                    f"{pt['amp_b_v']:.3f} | {pt.get('limiter_scale', float('nan')):.3f} | "
                    f"{pt.get('q_branch', float('nan')):.2f} | {pt.get('branch_loss_pct', float('nan')):.1f} |")
            a, q = acc.get(c, {}).get(t), bq.get(c, {}).get(t)
            if a and "ferr_ppm" in a:
                qa = float("nan")
                if q and "vgw_mv" in a:
                    qa = q_at(q["_dir"], a["vgw_mv"] / 1e3)
                line += (f" {a['ferr_ppm']:+.1f} | {a['amp_v']:.3f} | {a['vgw_mv']:.1f} | {qa:.2f} |")
            else:
                line += " | | | |"
            pts.append(line)
    print("Parts of the native drift (ppm from each variant's own 27 C frequency; parts: the shift each")
    print("part's change from 27 C gives (b)), chord over -40..105 C, bow at 27 C about the chord, and")
    print("the curvature k of a quadratic fit over the five points:\n")
    print("| corner | part | " + " | ".join(f"{t} C" for t in TEMPS) + " | chord (ppm/K) | bow (ppm) | k (ppm/K²) |")
    print("|---|---|" + "---|" * (len(TEMPS) + 3))
    print("\n".join(rows))
    print("\nEach point (drift_parts: vctrl, vg, va held; accuracy at 3.3 V and branch_q: the compensation"
          " acting):\n")
    print("| corner | T (°C) | f (a) (MHz) | f (b) (MHz) | swing (a) (V) | swing (b) (V) | limiter / tail "
          "| branch Q, held | branch loss (% of tank) | accuracy (ppm) | swing (V) | vg − vctrl (mV) | branch Q |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    print("\n".join(pts))
    print()
    return figs


def q_at(folder, vgw):
    """The branch's Q at bias vgw (V) from branch_q's q_vgw.txt (linear interpolation)."""
    rows = [r.split() for r in open(os.path.join(folder, "q_vgw.txt")).read().splitlines()[1:] if r.strip()]
    xs, qs = [float(r[0]) for r in rows], [float(r[2]) for r in rows]
    return interp(xs, qs, vgw)


MODES = {"accuracy": mode_accuracy, "supply": mode_supply, "trim": mode_trim, "drift": mode_drift,
         "drift_parts": mode_drift_parts, "drift_table": mode_drift_table}


def main(argv):
    if len(argv) < 2 or argv[1] not in MODES:
        sys.exit(f"usage: freq.py {{{'|'.join(MODES)}}} [DIR]")
    d = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR")
    if not d:
        sys.exit("freq.py: no folder given and SIGNOFF_DIR is not set")
    try:
        figures = MODES[argv[1]](d)
    except MeasureError as e:
        sys.exit(f"freq.py: ERROR {e}")
    print("freq.py: every frequency corrected for the trapezoidal rule at the deck's maxstep h: "
          "f = tan(pi*f_read*h)/(pi*h)")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
