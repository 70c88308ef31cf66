"""benches/freq.py: frequency, window agreement, the step correction and the trim and supply figures."""
import math

import pytest

import freq

H = 7e-12  # the decks' maxstep in these cases


def read_at(f, h=H):
    """What the trapezoidal rule at step h reads for a resonance at f (the inverse of the
    correction): (1/(pi h)) * atan(pi f h)."""
    return math.atan(math.pi * f * h) / (math.pi * h)


def write_step(folder, h=H):
    (folder / "tstep.txt").write_text(f"{h:.6E}\n")


def write_sine(path, f, amp=0.9, cm=0.9, t0=150e-9, t1=350e-9, dt=3e-12, chirp=0.0, h=H):
    """A tank waveform as a deck at step h writes it for a true frequency f."""
    write_step(path.parent, h)
    fr = read_at(f, h)
    with open(path, "w") as fh:
        fh.write(" time v(tankp)-v(tankn) v(tankp)+v(tankn)\n")
        n = int((t1 - t0) / dt)
        for i in range(n + 1):
            t = t0 + i * dt
            ph = 2 * math.pi * (fr * t + 0.5 * chirp * t * t) + 0.3
            fh.write(f"{t:.15e} {amp * math.sin(ph):.12e} {2 * cm:.12e}\n")


def test_measure_sine(tmp_path):
    p = tmp_path / "tank_acc.txt"
    write_sine(p, 801e6)
    m = freq.measure(str(p))
    assert abs(m["f"] - 801e6) / 801e6 < 2e-6
    assert m["agree"] < 1
    assert abs(m["amp"] - 0.9) < 1e-3
    assert abs(m["cm"] - 0.9) < 1e-9


def test_unsettled_is_an_error(tmp_path):
    p = tmp_path / "tank_acc.txt"
    write_sine(p, 800e6, chirp=8e6 / 100e-9)  # drifts 8 MHz over 100 ns
    with pytest.raises(freq.MeasureError, match="disagree"):
        freq.measure(str(p))


def test_short_run_is_an_error(tmp_path):
    p = tmp_path / "tank_acc.txt"
    write_sine(p, 800e6, t1=170e-9)
    with pytest.raises(freq.MeasureError, match="crossings"):
        freq.measure(str(p))


def test_missing_and_unparsed(tmp_path):
    with pytest.raises(freq.MeasureError, match="missing"):
        freq.measure(str(tmp_path / "none.txt"))
    p = tmp_path / "bad.txt"
    p.write_text("time v\n0 0\n1e-9 x\n")
    with pytest.raises(freq.MeasureError, match="unparsed"):
        freq.measure(str(p))


def test_accuracy_mode(tmp_path):
    write_sine(tmp_path / "tank_acc.txt", 800.4e6)
    fig = dict(freq.mode_accuracy(str(tmp_path)))
    assert abs(fig["ferr_ppm"] - 500) < 2


def test_supply_mode_keeps_sign(tmp_path):
    for mv, f in ((2700, 800.05e6), (3000, 800.0e6), (3300, 800.0e6), (3600, 799.9e6)):
        write_sine(tmp_path / f"tank_v{mv}.txt", f)
    fig = dict(freq.mode_supply(str(tmp_path)))
    assert abs(fig["fshift_ppm"] + 125) < 2


def test_correction_undoes_the_rule():
    # the rule's error at 800 MHz and 7 ps is about (w h)^2/12 = 103 ppm; the correction undoes it
    fr = read_at(800e6)
    assert (800e6 - fr) / 800e6 * 1e6 == pytest.approx((2 * math.pi * 800e6 * H) ** 2 / 12 * 1e6, rel=0.02)
    assert freq.trap_correct(fr, H) == pytest.approx(800e6, rel=1e-12)


def test_missing_or_bad_step_is_an_error(tmp_path):
    p = tmp_path / "tank_acc.txt"
    write_sine(p, 800e6)
    (tmp_path / "tstep.txt").unlink()
    with pytest.raises(freq.MeasureError, match="step"):
        freq.mode_accuracy(str(tmp_path))
    (tmp_path / "tstep.txt").write_text("seven\n")
    with pytest.raises(freq.MeasureError, match="unparsed"):
        freq.mode_accuracy(str(tmp_path))


def test_trim_mode_linear_array(tmp_path):
    # tank capacitance linear in the code: 1 fF a code on 3.5 pF with 10 nH
    for code in sorted({c for p in freq.STEP_PAIRS for c in p}):
        c = 3.5e-12 + code * 1e-15
        write_sine(tmp_path / f"tank_c{code}.txt", 1 / (2 * math.pi * math.sqrt(10e-9 * c)))
    fig = dict(freq.mode_trim(str(tmp_path)))
    assert abs(fig["unit_lsb"] - 32) < 0.05
    assert 0 < fig["step_min_ppm"] < fig["step_max_ppm"] < 150
    assert fig["fmax_mhz"] == pytest.approx(1e-6 / (2 * math.pi * math.sqrt(10e-9 * 3.5e-12)), rel=2e-6)


def test_trim_mode_missing_code(tmp_path):
    write_sine(tmp_path / "tank_c0.txt", 850e6)
    with pytest.raises(freq.MeasureError, match="not measured"):
        freq.mode_trim(str(tmp_path))


def test_drift_chord_and_bow(tmp_path):
    # a tank falling 50 ppm/K on its chord, 300 ppm below the chord at 27 C
    f27 = 800e6
    fm40 = f27 * (1 + 50e-6 * 67)
    f105 = f27 * (1 - 50e-6 * 78)
    chord_at_27 = fm40 + (f105 - fm40) / 145 * 67
    f27 = chord_at_27 * (1 - 300e-6)
    for t, f in ((-40, fm40), (27, f27), (105, f105)):
        write_sine(tmp_path / f"tank_t{t}.txt", f)
    out = dict(freq.mode_drift(str(tmp_path)))
    assert out["f_27_mhz"] == pytest.approx(f27 / 1e6, rel=2e-7)
    assert out["bow_ppm"] == pytest.approx(-300, abs=1)
    assert out["drift_ppm_k"] == pytest.approx((f105 - fm40) / 145 / f27 * 1e6, rel=1e-4)
