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
Every mode also prints tstep_ps and trap_ppm (the correction added at 800 MHz).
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


MODES = {"accuracy": mode_accuracy, "supply": mode_supply, "trim": mode_trim, "drift": mode_drift}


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
