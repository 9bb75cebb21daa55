"""Known-answer tests of the glitch measure: sign, edge, worst-of order, ripple."""
import numpy as np
import pytest

from measure import glitch

T = 10e-9
LAT = 0.7e-9


def staircase(levels, edges, t, lat=LAT):
    """Ideal output: each level takes effect lat after its clock edge."""
    v = np.full_like(t, levels[0])
    for level, edge in zip(levels[1:], edges[1:]):
        v[t >= edge + lat] = level
    return v


def bench_like(glitches=(), lat=LAT, ripple=0.0, delay=0.0):
    """The glitch bench's codes 0 -> 255 -> 127 -> 128 -> 127, two periods each, 2 mV a code."""
    codes = [0, 0, 255, 255, 127, 127, 128, 128, 127, 127, 127]
    edges = 5e-9 + T * np.arange(len(codes))
    t = np.linspace(0, edges[-1] + T, 400001)
    v = staircase([2e-3 * c for c in codes], edges, t, lat)
    # a delayed step at the 127/128 edges only
    for i in (6, 8):
        late = (t >= edges[i] + lat) & (t < edges[i] + lat + delay)
        v[late] = 2e-3 * codes[i - 1]
    for i, area, width in glitches:   # a rectangular glitch of given area 0.2 ns after the edge
        on = (t >= edges[i] + 0.2e-9) & (t < edges[i] + 0.2e-9 + width)
        v[on] += area / width
    v += ripple * np.sin(2 * np.pi * t / T)
    return t, v, edges, np.array(codes)


def test_clean_steps_give_zero():
    t, v, edges, codes = bench_like()
    out = glitch.measure(t, v, edges, codes, T)
    assert abs(out["glitch_up_pvs"]) < 1e-3 and abs(out["glitch_down_pvs"]) < 1e-3
    assert out["t_lat_ns"] == pytest.approx(LAT * 1e9, abs=1e-3)


@pytest.mark.parametrize("area", [2e-12, -2e-12])
def test_sign_of_up_glitch(area):
    t, v, edges, codes = bench_like(glitches=[(6, area, 0.5e-9)])
    out = glitch.measure(t, v, edges, codes, T)
    assert out["glitch_up_pvs"] == pytest.approx(area * 1e12, abs=2e-3)
    assert abs(out["glitch_down_pvs"]) < 2e-3
    assert out["glitch_pvs"] == pytest.approx(abs(area) * 1e12, abs=2e-3)


@pytest.mark.parametrize("area", [1.5e-12, -1.5e-12])
def test_sign_of_down_glitch(area):
    t, v, edges, codes = bench_like(glitches=[(8, area, 0.3e-9)])
    out = glitch.measure(t, v, edges, codes, T)
    assert out["glitch_down_pvs"] == pytest.approx(area * 1e12, abs=2e-3)
    assert abs(out["glitch_up_pvs"]) < 2e-3


def test_step_late_against_t_lat_reads_as_area():
    """A step 50 ps later than t_lat: 127 -> 128 loses 2 mV x 50 ps, 128 -> 127 gains it."""
    t, v, edges, codes = bench_like(delay=50e-12)
    out = glitch.measure(t, v, edges, codes, T)
    # tolerance: the synthetic wave's 0.29 ps grid puts each step up to one grid point off
    assert out["glitch_up_pvs"] == pytest.approx(-2e-3 * 50e-12 * 1e12, abs=1e-3)
    assert out["glitch_down_pvs"] == pytest.approx(+2e-3 * 50e-12 * 1e12, abs=1e-3)


def test_step_placed_at_t_c_plus_t_lat():
    """The settled step switches at t_c + t_lat, with t_lat from the 0 -> 255 step of the same run."""
    lat = 1.3e-9
    t, v, edges, codes = bench_like(lat=lat)
    out = glitch.measure(t, v, edges, codes, T)
    assert out["t_lat_ns"] == pytest.approx(1.3, abs=1e-3)
    assert abs(out["glitch_pvs"]) < 1e-3


def test_clock_ripple_nets_to_zero():
    t, v, edges, codes = bench_like(glitches=[(6, 1e-12, 0.4e-9)], ripple=5e-3)
    out = glitch.measure(t, v, edges, codes, T)
    assert out["glitch_up_pvs"] == pytest.approx(1.0, abs=5e-3)
    assert abs(out["glitch_down_pvs"]) < 5e-3


@pytest.mark.parametrize("up,down", [(1e-12, -3e-12), (-3e-12, 1e-12), (2.5e-12, 0.5e-12), (0.5e-12, 2.5e-12)])
def test_worst_of_in_both_orders(up, down):
    t, v, edges, codes = bench_like(glitches=[(6, up, 0.5e-9), (8, down, 0.5e-9)])
    out = glitch.measure(t, v, edges, codes, T)
    assert out["glitch_pvs"] == pytest.approx(max(abs(up), abs(down)) * 1e12, abs=3e-3)
    assert glitch.worst([up, down]) == glitch.worst([down, up]) == max(abs(up), abs(down))


def test_missing_transition_fails():
    t, v, edges, codes = bench_like()
    with pytest.raises(ValueError):
        glitch.measure(t, v, edges, np.array([0] * len(codes)), T)
