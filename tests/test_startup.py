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
        startup.settle_time(edges(n=30, bad=(20,)))


def test_bias_time():
    t = [i * 1e-9 for i in range(3401)]
    ib = [20e-6 * min(1.0, x / 0.8e-6) for x in t]
    assert startup.bias_time(t, ib) == pytest.approx(0.76e-6, abs=2e-9)
