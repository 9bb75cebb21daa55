"""Known-answer tests of the wake-up time and peak."""
import math

import numpy as np
import pytest

from measure import wakeup

VDD = 1.8
FINALS = (0.255, -0.255)
LSB = 2e-3
T_PD = 32.5e-9


def run(kick255, kick0, t_on=6e-9, tau=4e-9, t_pd=T_PD):
    """PD falls at t_pd; vd sits at 0 (power-down) until t_pd + t_on, then jumps to final + kick
    and decays to final with tau."""
    t = np.arange(0, 160e-9, 10e-12)
    pd = np.where(t < t_pd - 25e-12, VDD, np.where(t > t_pd + 25e-12, 0.0, VDD * (t_pd + 25e-12 - t) / 50e-12))
    waves = []
    for final, kick in ((FINALS[0], kick255), (FINALS[1], kick0)):
        x = np.clip(t - t_pd - t_on, 0, None)
        vd = np.where(t < t_pd + t_on, 0.0, final + kick * np.exp(-x / tau))
        waves.append(vd)
    return t, pd, waves[0], waves[1]


def expect_wake(kick, t_on=6e-9, tau=4e-9):
    return (t_on + tau * math.log(abs(kick) / (0.5 * LSB))) * 1e9


def test_peak_and_time_of_an_overshoot():
    out = wakeup.measure(FINALS, {"low": run(0.6, -0.3)}, VDD)
    assert out["wake_peak_low_255_mv"] == pytest.approx(600, abs=0.5)
    assert out["wake_peak_low_0_mv"] == pytest.approx(300, abs=0.5)
    assert out["wake_peak_mv"] == pytest.approx(600, abs=0.5)
    assert out["t_wake_low_255_ns"] == pytest.approx(expect_wake(0.6), abs=0.02)
    assert out["t_wake_low_0_ns"] == pytest.approx(expect_wake(0.3), abs=0.02)
    assert out["t_wake_ns"] == pytest.approx(expect_wake(0.6), abs=0.02)
    assert out["wake_lsb_mv"] == pytest.approx(2.0, rel=1e-6)


def test_overshoot_beyond_final():
    """Code 255 starts below final (vd = 0 in power-down): a kick of +0.6 V overshoots by 600 mV;
    code 0 starts above final, so a kick of +0.3 V is an overshoot and -0.1 V is none."""
    out = wakeup.measure(FINALS, {"low": run(0.6, 0.3)}, VDD)
    assert out["wake_overshoot_low_255_mv"] == pytest.approx(600, abs=0.5)
    assert out["wake_overshoot_low_0_mv"] == pytest.approx(0, abs=1e-9)
    out = wakeup.measure(FINALS, {"low": run(-0.1, -0.3)}, VDD)
    assert out["wake_overshoot_low_255_mv"] == pytest.approx(0, abs=1e-9)
    assert out["wake_overshoot_low_0_mv"] == pytest.approx(300, abs=0.5)
    assert out["wake_overshoot_mv"] == pytest.approx(300, abs=0.5)


def test_worst_of_four_in_both_orders():
    runs = {"low": run(0.4, -0.2), "edge": run(0.2, -0.7)}
    out = wakeup.measure(FINALS, runs, VDD)
    assert out["wake_peak_mv"] == pytest.approx(700, abs=0.5)
    assert out["t_wake_ns"] == pytest.approx(out["t_wake_edge_0_ns"])
    runs = {"low": run(0.2, -0.7), "edge": run(0.4, -0.2)}
    out = wakeup.measure(FINALS, runs, VDD)
    assert out["wake_peak_mv"] == pytest.approx(700, abs=0.5)
    assert out["t_wake_ns"] == pytest.approx(out["t_wake_low_0_ns"])


def test_peak_without_overshoot_is_the_power_down_step():
    """A monotone approach from the power-down level 0: the peak is |final|, 255 mV."""
    out = wakeup.measure(FINALS, {"low": run(-0.255, 0.255)}, VDD)
    assert out["wake_peak_low_255_mv"] == pytest.approx(255, abs=0.5)
    assert out["wake_peak_low_0_mv"] == pytest.approx(255, abs=0.5)


def test_peak_counts_only_after_pd_falls():
    t, pd, va, vb = run(0.3, -0.3)
    va = np.where(t < 20e-9, 5.0, va)
    out = wakeup.measure(FINALS, {"low": (t, pd, va, vb)}, VDD)
    assert out["wake_peak_low_255_mv"] == pytest.approx(300, abs=0.5)


def test_pd_that_never_falls_fails():
    t, pd, va, vb = run(0.3, -0.3)
    with pytest.raises(ValueError):
        wakeup.measure(FINALS, {"low": (t, np.full_like(t, VDD), va, vb)}, VDD)


def test_unsettled_run_fails():
    with pytest.raises(ValueError):
        wakeup.measure(FINALS, {"low": run(0.3, -0.3, tau=40e-9)}, VDD)


def test_missing_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        wakeup.main()
