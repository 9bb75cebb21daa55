"""Known-answer tests of the wake-up time, excursion, dips and release order."""
import math

import numpy as np
import pytest

from measure import wakeup

VDD = 1.8
FS = 0.255
FINALS = {"255": (VDD - FS, VDD), "0": (VDD, VDD - FS)}
LSB = 2 * FS / 255
T_PD = 30e-9


def macro(code, kick, t_on=6e-9, tau=4e-9, t_pd=T_PD, dip_p=0.0, t_q=3e-9, t_release=None):
    """One macro's record: outputs at VDD in power-down; from t_pd + t_on vd jumps to final + kick
    and decays with tau, split evenly over the two outputs; dip_p pulls IOUTP down for 1 ns from
    t_pd + t_on + 1 ns; the latch outputs move at t_pd + t_q, WAKEB rises at t_release."""
    t = np.arange(0, 160e-9, 10e-12)
    final = FINALS[code][1] - FINALS[code][0]
    x = np.clip(t - t_pd - t_on, 0, None)
    vd = np.where(t < t_pd + t_on, 0.0, final + kick * np.exp(-x / tau))
    common = np.where(t < t_pd + t_on, VDD, VDD - FS / 2)
    vp = common - vd / 2
    vn = common + vd / 2
    pulse = (t > t_pd + t_on + 1e-9) & (t < t_pd + t_on + 2e-9)
    vp = np.where(pulse, vp - dip_p, vp)
    release = t_pd + t_on if t_release is None else t_release
    wakeb = np.where(t < release, 0.0, VDD)
    start = 0.0 if code == "255" else VDD
    q = np.where(t < t_pd + t_q, start, VDD - start)
    return t, vp, vn, wakeb, [q] * 8


def run(kick255=0.0, kick0=0.0, **kw):
    t, *a = macro("255", kick255, **kw)
    _, *b = macro("0", kick0, **kw)
    pd = np.where(t < T_PD, VDD, 0.0)
    return t, pd, {"255": tuple(a), "0": tuple(b)}


def expect_wake(kick, t_on=6e-9, tau=4e-9):
    return (t_on + tau * math.log(abs(kick) / (0.5 * LSB))) * 1e9


def test_straight_wake_has_no_excursion():
    out = wakeup.measure(FINALS, {"start": run()}, VDD)
    assert out["wake_excursion_mv"] == pytest.approx(0, abs=1e-9)
    assert out["t_wake_ns"] == pytest.approx(6.0, abs=0.02)
    assert out["wake_lsb_mv"] == pytest.approx(2.0, rel=1e-6)


def test_overshoot_beyond_final_is_the_excursion():
    out = wakeup.measure(FINALS, {"start": run(0.060, -0.030)}, VDD)
    assert out["excursion_start_255_mv"] == pytest.approx(60, abs=0.5)
    assert out["excursion_start_0_mv"] == pytest.approx(30, abs=0.5)
    assert out["t_wake_start_255_ns"] == pytest.approx(expect_wake(0.060), abs=0.02)
    assert out["t_wake_start_0_ns"] == pytest.approx(expect_wake(0.030), abs=0.02)


def test_undershoot_inside_the_band_is_no_excursion():
    """Code 255 approaching from below and code 0 from above stay between 0 and final."""
    out = wakeup.measure(FINALS, {"start": run(-0.2, 0.2)}, VDD)
    assert out["wake_excursion_mv"] == pytest.approx(0, abs=1e-9)
    assert out["t_wake_ns"] == pytest.approx(expect_wake(0.2), abs=0.02)


def test_worst_over_runs_in_both_orders():
    runs = {"start": run(0.040, -0.010), "edge": run(0.010, -0.070)}
    out = wakeup.measure(FINALS, runs, VDD)
    assert out["wake_excursion_mv"] == pytest.approx(70, abs=0.5)
    assert out["t_wake_ns"] == pytest.approx(out["t_wake_edge_0_ns"])
    runs = {"start": run(0.010, -0.070), "edge": run(0.040, -0.010)}
    out = wakeup.measure(FINALS, runs, VDD)
    assert out["wake_excursion_mv"] == pytest.approx(70, abs=0.5)
    assert out["t_wake_ns"] == pytest.approx(out["t_wake_start_0_ns"])


def test_dip_below_full_scale_level():
    """Awake, IOUTP of code 255 sits at its full-scale level: a pulse takes it 0.2 V below, while
    IOUTP of code 0, FS above that level, stays above it."""
    out = wakeup.measure(FINALS, {"start": run(dip_p=0.2)}, VDD)
    assert out["dip_ioutp_start_255_mv"] == pytest.approx(200, abs=0.5)
    assert out["dip_ioutp_start_0_mv"] == pytest.approx(0, abs=1e-9)
    assert out["wake_dip_ioutp_mv"] == pytest.approx(200, abs=0.5)
    assert out["wake_dip_ioutn_mv"] == pytest.approx(0, abs=1e-9)


def test_release_margin_sign():
    out = wakeup.measure(FINALS, {"start": run(t_q=3e-9)}, VDD)
    assert out["wake_release_ns"] == pytest.approx(3.0, abs=0.02)
    out = wakeup.measure(FINALS, {"start": run(t_q=8e-9)}, VDD)
    assert out["wake_release_ns"] == pytest.approx(-2.0, abs=0.02)


def test_excursion_counts_only_after_pd_falls():
    t, pd, macros = run()
    vp, vn, wakeb, q = macros["255"]
    macros["255"] = (np.where(t < 20e-9, vp - 5.0, vp), vn, wakeb, q)
    out = wakeup.measure(FINALS, {"start": (t, pd, macros)}, VDD)
    assert out["wake_excursion_mv"] == pytest.approx(0, abs=1e-9)


def test_pd_that_never_falls_fails():
    t, pd, macros = run()
    with pytest.raises(ValueError):
        wakeup.measure(FINALS, {"start": (t, np.full_like(t, VDD), macros)}, VDD)


def test_wakeb_that_never_rises_prints_no_release():
    """Without a wake pulse WAKEB stays high: the other figures stand, the release has none."""
    t, pd, macros = run(0.1, -0.1)
    vp, vn, wakeb, q = macros["0"]
    macros["0"] = (vp, vn, np.full_like(t, VDD), q)
    out = wakeup.measure(FINALS, {"start": (t, pd, macros)}, VDD)
    assert "wake_release_ns" not in out and "release_start_0_ns" not in out
    assert out["release_start_255_ns"] == pytest.approx(3.0, abs=0.02)
    assert out["wake_excursion_mv"] == pytest.approx(100, abs=0.5)


def test_latch_that_never_moves_fails():
    t, pd, macros = run()
    vp, vn, wakeb, q = macros["255"]
    macros["255"] = (vp, vn, wakeb, [np.zeros_like(t)] * 8)
    with pytest.raises(ValueError):
        wakeup.measure(FINALS, {"start": (t, pd, macros)}, VDD)


def test_unsettled_run_fails():
    with pytest.raises(ValueError):
        wakeup.measure(FINALS, {"start": run(0.3, -0.3, tau=40e-9)}, VDD)


def test_missing_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        wakeup.main()
