"""benches/startup.py: settle and bias times from output edges and the bias current."""
import pytest

import startup
from freq import MeasureError


def edges(first=1.2e-6, n=60, bad=()):
    out, t = [], first
    for i in range(n):
        out.append(t)
        t += 40e-9 * (1.01 if i in bad else 1.0)
    return out


def test_settled_from_first_edge():
    assert startup.settle_time(edges(first=1.3e-6)) == pytest.approx(0.3e-6)


def test_settle_after_last_bad_period():
    e = edges(first=1.1e-6, bad=(0, 1, 2, 5))
    # the last bad period is the sixth, so the output settles at the seventh edge
    assert startup.settle_time(e) == pytest.approx(e[6] - 1e-6)


def test_settled_before_ramp_end_is_zero():
    assert startup.settle_time(edges(first=0.5e-6, n=80)) == 0.0


def test_no_output_is_an_error():
    with pytest.raises(MeasureError):
        startup.settle_time(edges(n=5))


def test_unsettled_tail_is_an_error():
    with pytest.raises(MeasureError):
        startup.settle_time(edges(n=30, bad=(26,)))  # three good periods after the last bad one


def test_bias_time():
    t = [i * 1e-9 for i in range(3401)]
    ib = [20e-6 * min(1.0, x / 0.8e-6) for x in t]
    assert startup.bias_time(t, ib) == pytest.approx(0.76e-6, abs=2e-9)


def write_run(folder, f_out, t_end=3.2e-6, start=1.1e-6, h=10e-12):
    """clk25.txt: a clock (a sine about half the rail) from `start`, as a run at step h shows an
    output of true frequency f_out (its tank, 32 times faster, read low by the trapezoidal rule);
    qib.txt: the integral of a reference current that rises to 20 uA by 0.5 us, on a 1.25 ns
    grid; tstep.txt: h."""
    import math
    (folder / "tstep.txt").write_text(f"{h:.6E}\n")
    f_out = math.atan(math.pi * 32 * f_out * h) / (math.pi * h) / 32
    with open(folder / "clk25.txt", "w") as fh:
        fh.write(" time v(clk25)\n")
        t, dt = 0.0, 1e-10
        while t <= t_end:
            v = 0.9 - 0.9 * math.cos(2 * math.pi * f_out * (t - start)) if t >= start else 0.0
            fh.write(f"{t:.12e} {v:.9f}\n")
            t += dt
    with open(folder / "qib.txt", "w") as fh:
        fh.write(" time qib\n")
        q, dt = 0.0, 1.25e-9
        for i in range(int(round(t_end / dt)) + 1):
            fh.write(f"{i * dt:.12e} {q:.12e}\n")
            q += 20e-6 * min(1.0, (i + 0.5) * dt / 0.5e-6) * dt


def run_main(folder):
    import subprocess
    import sys
    import os
    here = os.path.dirname(os.path.abspath(__file__))
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, os.path.join(here, "..", "benches", "startup.py"), str(folder)],
                          capture_output=True, text=True, env=env)


def test_main_settled(tmp_path):
    write_run(tmp_path, 25e6)
    r = run_main(tmp_path)
    # outside signoff there is no corner for the steady-state reading: the figures of the run
    # are printed, tail_ppm is not, and the script fails
    assert r.returncode == 1
    assert "SIGNOFF_CORNER" in r.stderr and "tail_ppm =" not in r.stdout
    fig = dict(l.split(" = ") for l in r.stdout.splitlines() if " = " in l)
    assert float(fig["settle_us"]) == pytest.approx(0.11, abs=0.005)  # the first rising edge, a quarter period after 1.1 us
    assert float(fig["fout_mhz"]) == pytest.approx(25.0, rel=1e-5)
    assert float(fig["tstep_ps"]) == pytest.approx(10)


def test_main_without_the_step_is_an_error(tmp_path):
    write_run(tmp_path, 25e6)
    (tmp_path / "tstep.txt").unlink()
    r = run_main(tmp_path)
    assert r.returncode != 0
    assert "tstep.txt" in r.stdout + r.stderr


def test_main_not_settled_gives_a_failing_lower_bound(tmp_path):
    write_run(tmp_path, 25.2e6)  # 8000 ppm off: never within 1000 ppm
    r = run_main(tmp_path)
    assert r.returncode == 1  # no steady-state reading outside signoff (test_main_settled)
    fig = dict(l.split(" = ") for l in r.stdout.splitlines() if " = " in l)
    assert float(fig["settle_us"]) == pytest.approx(2.2, abs=1e-6)
    assert "not settled" in r.stdout
    assert float(fig["bias_us"]) > 0


def test_main_short_run_is_an_error(tmp_path):
    write_run(tmp_path, 25e6, t_end=2.9e-6)  # ends before the row's limit and five periods
    r = run_main(tmp_path)
    assert r.returncode != 0
    assert "too short" in r.stdout + r.stderr


def test_period_means_drop_a_periodic_ripple():
    import math
    dt, f2 = 1.25e-9, 1.6e9  # grid of one tank period; ripple at twice the tank frequency
    t = [i * dt for i in range(101)]
    q = [20e-6 * x + 5e-6 / (2 * math.pi * f2) * math.sin(2 * math.pi * f2 * x) for x in t]
    _, im = startup.period_means(t, q)
    assert max(abs(x - 20e-6) for x in im) < 1e-9

