"""Known-answer tests of settling: from below and from above, larger direction."""
import math

import numpy as np
import pytest

from measure import settle

T = 10e-9
LSB = 2e-3
FINALS = {"up": 255 * LSB, "down": 0.0}


def bench_like(tau_up, tau_down, overshoot=False, delay=0.5e-9):
    """0 -> 255 -> 0, three periods each; each step starts `delay` after its edge and settles
    exponentially, from the far side (below for up) or, with overshoot, from 30 % beyond."""
    codes = [0, 0, 255, 255, 255, 0, 0, 0]
    edges = 5e-9 + T * np.arange(len(codes))
    t = np.linspace(0, edges[-1] + T, 800001)
    v = np.zeros_like(t)
    hi = 255 * LSB
    for i, start, end, tau in ((2, 0.0, hi, tau_up), (5, hi, 0.0, tau_down)):
        on = t >= edges[i] + delay
        x = (t[on] - edges[i] - delay) / tau
        if overshoot:
            v[on] = end + (end - start) * 0.3 * np.exp(-x)
        else:
            v[on] = end - (end - start) * np.exp(-x)
    return t, v, edges, np.array(codes)


def test_from_below_larger_direction():
    t, v, edges, codes = bench_like(150e-12, 300e-12)
    out = settle.measure(t, v, edges, codes, T, FINALS)
    expect_up = 0.5e-9 + 150e-12 * math.log(255 / 0.5)
    expect_down = 0.5e-9 + 300e-12 * math.log(255 / 0.5)
    assert out["t_settle_up_ns"] == pytest.approx(expect_up * 1e9, abs=2e-3)
    assert out["t_settle_down_ns"] == pytest.approx(expect_down * 1e9, abs=2e-3)
    assert out["t_settle_ns"] == pytest.approx(expect_down * 1e9, abs=2e-3)
    assert out["lsb_mv"] == pytest.approx(2.0, rel=1e-4)


def test_larger_direction_other_order():
    t, v, edges, codes = bench_like(300e-12, 150e-12)
    out = settle.measure(t, v, edges, codes, T, FINALS)
    assert out["t_settle_ns"] == pytest.approx(out["t_settle_up_ns"])
    assert out["t_settle_up_ns"] > out["t_settle_down_ns"]


def test_from_above():
    """Overshoot of 30 % of the step decaying with 200 ps: leaves the band at delay + tau ln(0.3*255/0.5)."""
    t, v, edges, codes = bench_like(200e-12, 200e-12, overshoot=True)
    out = settle.measure(t, v, edges, codes, T, FINALS)
    expect = 0.5e-9 + 200e-12 * math.log(0.3 * 255 / 0.5)
    assert out["t_settle_up_ns"] == pytest.approx(expect * 1e9, abs=2e-3)
    assert out["t_settle_down_ns"] == pytest.approx(expect * 1e9, abs=2e-3)


def test_slow_tail_is_judged_against_the_operating_point():
    """A tail of 2 LSB decaying with 20 ns: a mean over the last period would absorb it, the final
    from the operating point does not, and the gap of the held mean is printed."""
    t, v, edges, codes = bench_like(150e-12, 150e-12)
    tail = np.zeros_like(t)
    on = t >= edges[2]
    tail[on] = -2 * LSB * np.exp(-(t[on] - edges[2]) / 20e-9)
    off = t >= edges[5]
    tail[off] = 0.0
    out = settle.measure(t, v + tail, edges, codes, T, FINALS)
    expect = 20e-9 * math.log(2 / 0.5)
    assert out["t_settle_up_ns"] == pytest.approx(expect * 1e9, abs=0.05)
    assert out["hold_gap_up_lsb"] < -0.3
    assert out["hold_gap_down_lsb"] == pytest.approx(0, abs=1e-6)


def test_finals_in_the_wrong_order_fail():
    t, v, edges, codes = bench_like(150e-12, 150e-12)
    with pytest.raises(ValueError):
        settle.measure(t, v, edges, codes, T, {"up": 0.0, "down": 255 * LSB})
