"""Known-answer tests of DNL/INL (endpoint) and of the weight-walk reconstruction."""
import numpy as np
import pytest

from measure import linearity


def test_bowed_staircase_known_inl():
    k = np.arange(256)
    bow = 0.4   # LSB at mid-scale
    vd = 2e-3 * (k + bow * 4 * k * (255 - k) / 255 ** 2)
    dnl, inl, lsb = linearity.dnl_inl(vd)
    assert lsb == pytest.approx(2e-3)
    assert np.max(np.abs(inl)) == pytest.approx(bow * 4 * 127 * 128 / 255 ** 2, rel=1e-9)
    assert np.max(np.abs(dnl)) == pytest.approx(bow * 4 * 254 / 255 ** 2, rel=1e-9)


def test_single_missing_step():
    vd = np.arange(256, dtype=float)
    vd[128:] += 0.3   # the major carry 0.3 LSB too big
    dnl, inl, lsb = linearity.dnl_inl(vd)
    scale = 255 / 255.3
    assert dnl[127] == pytest.approx(1.3 * scale - 1)
    assert linearity.measure(vd, np.zeros(14) + np.arange(14))["dnl_lsb"] == pytest.approx(1.3 * scale - 1)


def superposable_dac(rng):
    units = 1 + 0.01 * rng.standard_normal(12)
    weights = np.array([1, 2, 4, 8, 16, 32, 32, 32, 32, 32, 32, 32]) * units * 2e-3
    offset = 0.1
    vd = np.array([offset + sum(weights[c] for c in linearity.cells_of_code(k)) for k in range(256)])
    walk = np.array([offset, *(offset + weights), offset + weights.sum()])
    return vd, walk


def test_walk_reconstructs_superposable_dac_exactly():
    vd, walk = superposable_dac(np.random.default_rng(1))
    out = linearity.measure(vd, walk)
    assert out["walk_error_lsb"] < 1e-9
    assert out["walk_inl_error_lsb"] < 1e-9
    assert out["dnl_lsb"] > 0.05   # the mismatch is seen, and the walk agrees with it
    assert out["walk_span_lsb"] == pytest.approx(255, rel=1e-9)


def test_walk_sees_non_superposition():
    vd, walk = superposable_dac(np.random.default_rng(2))
    lsb = (vd[-1] - vd[0]) / 255
    vd = vd.copy()
    vd[128:] += 0.2 * lsb       # an interaction the single-cell walk cannot see
    out = linearity.measure(vd, walk)
    assert out["walk_error_lsb"] == pytest.approx(0.2, abs=0.01)


def test_cells_of_code():
    assert linearity.cells_of_code(128) == [8, 9, 10, 11]
    assert linearity.cells_of_code(127) == [0, 1, 2, 3, 4, 5, 6, 7]
    assert linearity.cells_of_code(0) == []


def test_gray_order_is_put_back_in_code_order():
    codes = np.arange(256)
    levels = 0.002 * codes + 1e-5 * codes ** 1.5           # any distinct levels
    swept = levels[codes ^ (codes >> 1)]                    # what a Gray-order sweep records
    assert np.array_equal(linearity.gray_to_code_order(swept), levels)
    # one bit moves a step: neighbours in the sweep differ in exactly one bit
    gray = codes ^ (codes >> 1)
    assert all(bin(int(a) ^ int(b)).count("1") == 1 for a, b in zip(gray[:-1], gray[1:]))


def test_walk_inl_takes_its_lsb_from_all_on():
    """An all-on level 1 % high scales INL'(k) by 1/1.01: at the code k where the sweep's INL is
    largest the error is about k / 101, against none with the true all-on level."""
    vd, walk = superposable_dac(np.random.default_rng(3))
    walk = walk.copy()
    walk[13] = walk[0] + 1.01 * (walk[13] - walk[0])
    out = linearity.measure(vd, walk)
    assert out["walk_error_lsb"] < 1e-9
    k = np.arange(256)
    assert out["walk_inl_error_lsb"] == pytest.approx(np.max(np.abs(k / 101.0)), rel=0.02)


def test_walk_inl_sees_non_superposition():
    vd, walk = superposable_dac(np.random.default_rng(2))
    lsb = (vd[-1] - vd[0]) / 255
    vd = vd.copy()
    vd[100:200] += 0.15 * lsb
    out = linearity.measure(vd, walk)
    assert out["walk_inl_error_lsb"] == pytest.approx(0.15, abs=0.01)


def test_walk_inl_with_all_on_below_all_off_fails():
    vd, walk = superposable_dac(np.random.default_rng(4))
    walk = walk.copy()
    walk[13] = walk[0] - 0.1
    with pytest.raises(ValueError):
        linearity.measure(vd, walk)
