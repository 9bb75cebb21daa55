"""Known-answer tests of the IREF step response."""
import math

import numpy as np
import pytest

from measure import iref_step

T = np.arange(0, 600e-9, 0.1e-9)
T_STEP = iref_step.T_STEP
START, FINAL = 5.1e-3, 5.61e-3


def second_order(start, final, zeta, wn=2 * math.pi * 20e6):
    """Unit-step response of wn^2 / (s^2 + 2 zeta wn s + wn^2) from start to final, at T_STEP."""
    x = np.clip(T - T_STEP, 0, None)
    if zeta >= 1:
        shape = 1 - np.exp(-x * wn)
    else:
        wd = wn * math.sqrt(1 - zeta ** 2)
        shape = 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * x))
    return start + (final - start) * shape


def first_order(start, final, tau):
    x = np.clip(T - T_STEP, 0, None)
    return final + (start - final) * np.exp(-x / tau)


def overshoot_of(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def test_first_order_step_has_no_overshoot_and_settles_in_tau_log():
    band = 0.5 * FINAL / 255
    out = iref_step.response(T, first_order(START, FINAL, 12e-9), T_STEP, FINAL, band)
    assert out["overshoot_pct"] == pytest.approx(0, abs=1e-9)
    assert out["ringing"] == 0
    assert out["settle"] == pytest.approx(12e-9 * math.log((FINAL - START) / band), abs=0.05e-9)
    assert out["step"] == pytest.approx(FINAL - START, rel=1e-9)


@pytest.mark.parametrize("zeta,ringing", [(0.7, 0), (0.5, 1), (0.3, 3)])
def test_second_order_overshoot_and_ringing(zeta, ringing):
    """Peaks beyond final alternate in sign and shrink by exp(-pi zeta / sqrt(1 - zeta^2)): 4.6,
    -0.21 % at zeta 0.7; 16.3, -2.7, 0.43 % at 0.5; 37.2, -13.8, 5.1, -1.9, 0.7 % at 0.3. The
    returns beyond 1 % after the first crossing are 0, 1 and 3."""
    y = second_order(START, FINAL, zeta)
    out = iref_step.response(T, y, T_STEP, FINAL, 0.5 * FINAL / 255)
    assert out["overshoot_pct"] == pytest.approx(overshoot_of(zeta), rel=2e-3)
    assert out["ringing"] == ringing


def test_falling_step_counts_its_undershoot():
    """A -10 % step: the excursion below final is the overshoot, as for a rising one."""
    y = second_order(FINAL, START, 0.5)
    out = iref_step.response(T, y, T_STEP, START, 0.5 * START / 255)
    assert out["overshoot_pct"] == pytest.approx(overshoot_of(0.5), rel=2e-3)
    assert out["step"] == pytest.approx(START - FINAL, rel=1e-9)
    y = first_order(FINAL, START, 12e-9)
    assert iref_step.response(T, y, T_STEP, START, 0.5 * START / 255)["overshoot_pct"] == pytest.approx(0, abs=1e-9)


def runs_of(up_zeta, down_zeta):
    finals = {"up": (FINAL, 0.66, 1.22), "down": (START, 0.60, 1.17)}
    runs = {"up": (T, second_order(START, FINAL, up_zeta), first_order(0.63, 0.66, 10e-9), second_order(1.2, 1.22, 0.5)),
            "down": (T, second_order(5.61e-3, START, down_zeta), first_order(0.63, 0.60, 10e-9), first_order(1.2, 1.17, 5e-9))}
    return finals, runs


def test_worst_of_two_steps_in_both_orders():
    out = iref_step.measure(*runs_of(0.7, 0.5))
    assert out["step_overshoot_pct"] == pytest.approx(overshoot_of(0.5), rel=2e-3)
    assert out["step_ringing"] == 1
    assert out["step_settle_ns"] == pytest.approx(out["step_down_settle_ns"])
    out = iref_step.measure(*runs_of(0.5, 0.7))
    assert out["step_overshoot_pct"] == pytest.approx(overshoot_of(0.5), rel=2e-3)
    assert out["step_settle_ns"] == pytest.approx(out["step_up_settle_ns"])
    assert out["step_vbc_overshoot_pct"] == pytest.approx(overshoot_of(0.5), rel=2e-3)
    assert out["step_vbn_overshoot_pct"] == pytest.approx(0, abs=1e-9)


def test_record_that_has_not_settled_fails():
    y = first_order(START, FINAL, 200e-9)
    with pytest.raises(ValueError, match="outside the band"):
        iref_step.response(T, y, T_STEP, FINAL, 0.5 * FINAL / 255)


def test_final_on_the_wrong_side_fails():
    """A final taken from the wrong operating point (the level before the step): no step."""
    y = np.full(len(T), START)
    with pytest.raises(ValueError, match="moved nothing"):
        iref_step.response(T, y, T_STEP, START, 1e-6)


def test_garbled_or_missing_record_fails(tmp_path, monkeypatch):
    y = first_order(START, FINAL, 12e-9)
    y[100] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        iref_step.response(T, y, T_STEP, FINAL, 1e-5)
    with pytest.raises(ValueError, match="does not hold the step"):
        iref_step.response(T[T > 95e-9], first_order(START, FINAL, 12e-9)[T > 95e-9], T_STEP, FINAL, 1e-5)
    finals, runs = runs_of(0.7, 0.7)
    del finals["down"]
    with pytest.raises(ValueError, match="no final"):
        iref_step.measure(finals, runs)
    with pytest.raises(ValueError, match="no step run"):
        iref_step.measure({}, {})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        iref_step.main()
