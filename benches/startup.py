#!/usr/bin/env python3
"""TEXLO start-up figures from the startup bench's waveforms (its post script).

Reads $SIGNOFF_DIR/clk25.txt (time, v(clk25) at every time point), qib.txt (time, the integral
of the core's reference current on a 1.25 ns grid) and tstep.txt (the run's maxstep h), written
by benches/startup.sp, and prints

  settle_us  µs from the end of the 1 µs VDD33 ramp until every later CLK25 period lies within
             40 ns ± 1000 ppm (specification: startup row); 0 when it is settled by the ramp's end
  bias_us    µs from the ramp's start until the core's reference current, averaged over each
             1.25 ns (one tank period, so the 2f0 charging current of the tail cascode's gate drops
             out: review C7), stays within 5 % of its final value (the mean over the last 0.2 µs)
  fout_mhz   CLK25 frequency over the last 20 periods
  periods    output periods seen after the ramp, and the last period's error (ppm)
  fss_mhz    the steady state that the start-up must reach: the same die at the same corner,
             temperature and VDD33, read as the accuracy bench reads it (its circuit and method,
             trim/standin.py's steady_frequency), as CLK25 (the tank over 32)
  tail_ppm   fout_mhz against fss_mhz (review D3: a slow tail can pass the 1000 ppm band while
             the output is still moving; the own row asks 100 ppm)

Rising edges of CLK25 are taken at half the 1.8 V rail, linearly interpolated. Each output period
spans 32 tank periods, so it carries the trapezoidal rule's error on the tank at step h (the rule
reads a resonance w as (2/h)*atan(w*h/2)): every period is corrected as the frequency benches
correct a frequency (freq.trap_correct on 32/T), before the band test and fout_mhz. The run must be
long enough for the row (review C9): it must reach the row's limit, 2 µs after the ramp's end, and
five output periods more, so that any settle time within the limit is followed by at least five
good periods; a shorter run stops with an error. An output that has not settled (fewer than five
good periods at the end of the run, or no output) gives settle_us as the time from the ramp's end
to the end of the run, a lower bound past the limit that fails the row, and says so; the run's
other figures stand. A missing or unparsed file stops with an error. The steady-state reading
needs the run's corner, temperature and VDD33 from signoff (SIGNOFF_CORNER, SIGNOFF_TEMP,
SIGNOFF_VDD); without them, or when that reading fails, fss_mhz and tail_ppm are not printed and
the script says so and exits 1, after the other figures.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "trim"))
from freq import MeasureError, read_step, read_wrdata, trap_correct  # noqa: E402

T_RAMP = 1e-6
T_OUT = 40e-9
TOL_PPM = 1000.0
V_TH = 0.9
MIN_TAIL = 5
LIMIT = 2e-6


def rising_edges(t, v, th):
    out = []
    for i in range(1, len(t)):
        if v[i - 1] < th <= v[i]:
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (th - v[i - 1]) / (v[i] - v[i - 1]))
    return out


def corrected_edges(edges, h):
    """Edges rebuilt from the first with each period corrected for the step error on the tank.
    A period shorter than 128 steps (a tank above 1/(4h), far out of the band: a glitch while
    the macro starts) is kept as it is, where the correction would not hold."""
    out = edges[:1]
    for a, b in zip(edges, edges[1:]):
        ft = 32.0 / (b - a)
        out.append(out[-1] + (32.0 / trap_correct(ft, h) if ft * h < 0.25 else b - a))
    return out


def settle_time(edges, t_ramp=T_RAMP, period=T_OUT, tol_ppm=TOL_PPM, min_tail=MIN_TAIL):
    """Seconds after t_ramp from which every period is within tolerance (0 if already so)."""
    if len(edges) < min_tail + 1:
        raise MeasureError(f"{len(edges)} output edges: the output does not run")
    tol = period * tol_ppm * 1e-6
    last_bad = None
    for i in range(len(edges) - 1):
        if abs(edges[i + 1] - edges[i] - period) > tol:
            last_bad = i
    start = edges[0] if last_bad is None else edges[last_bad + 1]
    good_after = len(edges) - 1 - (0 if last_bad is None else last_bad + 1)
    if good_after < min_tail:
        raise MeasureError(f"only {good_after} good periods at the end of the run: not settled")
    return max(0.0, start - t_ramp)


def bias_time(t, ib, window=0.2e-6, tol=0.05):
    t_end = t[-1]
    tail = [x for tt, x in zip(t, ib) if tt >= t_end - window]
    final = sum(tail) / len(tail)
    if final == 0:
        raise MeasureError("bias current is zero at the end of the run")
    last_out = None
    for tt, x in zip(t, ib):
        if abs(x - final) > tol * abs(final):
            last_out = tt
    return 0.0 if last_out is None else last_out


def period_means(t, q):
    """Mean current over each grid interval, from its integral q on the grid t."""
    tm, im = [], []
    for i in range(1, len(t)):
        dt = t[i] - t[i - 1]
        if dt <= 0:
            raise MeasureError("qib.txt: time does not rise")
        tm.append(t[i])
        im.append((q[i] - q[i - 1]) / dt)
    return tm, im


def check_length(t_end, t_ramp=T_RAMP, limit=LIMIT, period=T_OUT, tail=MIN_TAIL):
    need = t_ramp + limit + tail * period
    if t_end < need * (1 - 1e-9):
        raise MeasureError(f"the run ends at {t_end * 1e6:.3f} us, before {need * 1e6:.3f} us "
                           "(the ramp, the row's limit and five periods): too short for the row")


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not d:
        sys.exit("startup.py: no folder given and SIGNOFF_DIR is not set")
    try:
        t, v = read_wrdata(os.path.join(d, "clk25.txt"))[:2]
        tq, q = read_wrdata(os.path.join(d, "qib.txt"))[:2]
        h = read_step(d)
        bias = bias_time(*period_means(tq, q))
        check_length(t[-1])
    except MeasureError as e:
        sys.exit(f"startup.py: ERROR {e}")
    edges = corrected_edges(rising_edges(t, v, V_TH), h)
    print(f"tstep_ps = {h * 1e12:.6g}")
    print(f"bias_us = {bias * 1e6:.6g}")
    try:
        settle = settle_time(edges)
    except MeasureError as e:
        settle = t[-1] - T_RAMP
        print(f"startup.py: the output has not settled by the end of the run ({e}); "
              "settle_us is the lower bound, the run's end")
    print(f"settle_us = {settle * 1e6:.6g}")
    if len(edges) >= 21:
        print(f"fout_mhz = {20 / (edges[-1] - edges[-21]) / 1e6:.6g}")
        last = (edges[-1] - edges[-2] - T_OUT) / T_OUT * 1e6
        print(f"last_period_ppm = {last:.6g}")
    print(f"periods = {max(0, sum(1 for x in edges if x > T_RAMP) - 1)}")
    if len(edges) < 21:
        sys.exit("startup.py: ERROR fewer than 21 output edges: no last-periods frequency to "
                 "hold against the steady state")
    fout = 20 / (edges[-1] - edges[-21])
    env = [os.environ.get(k) for k in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")]
    if None in env:
        sys.exit("startup.py: ERROR SIGNOFF_CORNER, SIGNOFF_TEMP or SIGNOFF_VDD is not set: no "
                 "steady-state reading, so no tail_ppm")
    import standin  # noqa: E402  (only here: it reads the kit and runs ngspice)
    fss = standin.steady_frequency(env[0], float(env[1]), float(env[2]),
                                   os.path.join(d, "steady"), os.path.join(d, "cells.spice")) / 32
    print(f"fss_mhz = {fss / 1e6:.6g}")
    print(f"tail_ppm = {(fout - fss) / fss * 1e6:.6g}")


if __name__ == "__main__":
    main()
