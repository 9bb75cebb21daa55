"""Cell switching spread at the major carry"""
import numpy as np
import pytest

from measure import swspread

T = np.linspace(0, 23e-9, 46001)


def step(t0, rising, width=30e-12):
    s = 0.5 * (1 + np.tanh((T - t0) / width))
    return s if rising else 1 - s


def carry(port_delay, cell_delays):
    """Cell currents for 127 -> 128 at 3 ns and back at 13 ns."""
    currents = []
    for k, (d_up, d_down) in enumerate(cell_delays):
        up = swspread.BIT[k] == 7
        on = step(3e-9 + port_delay + d_up, True) - step(13e-9 + port_delay + d_down, True)
        share = on if up else 1 - on
        current = 20e-6 * 2 ** min(k, 5)
        currents.append((current * share, current * (1 - share)))
    return currents


def test_equal_cells_have_no_spread():
    print("twelve cells 140 ps after the drivers' edge")
    currents = carry(100e-12, [(40e-12, 40e-12)] * 12)
    delays, spreads = swspread.spread(T, currents)
    assert np.allclose(delays["up"], 140e-12, atol=0.2e-12)
    assert spreads["up"] < 0.3e-12 and spreads["down"] < 0.3e-12


@pytest.mark.parametrize("late", [2, 11])
def test_one_late_cell_sets_the_spread_in_either_place(late):
    print(f"cell {late} 5 ps late on the rising carry, 2 ps on the falling")
    cells = [(40e-12, 40e-12)] * 12
    cells[late] = (45e-12, 42e-12)
    currents = carry(100e-12, cells)
    _, spreads = swspread.spread(T, currents)
    assert spreads["up"] == pytest.approx(5e-12, abs=0.3e-12)
    assert spreads["down"] == pytest.approx(2e-12, abs=0.3e-12)


def test_a_cell_that_never_switches_fails():
    print("cell 4 stuck")
    currents = carry(100e-12, [(40e-12, 40e-12)] * 12)
    stuck = currents[4][0].max()
    currents[4] = (np.full_like(T, stuck), np.zeros_like(T))
    with pytest.raises(ValueError):
        swspread.spread(T, currents)


def test_bits_0_and_1_lead_by_design_and_are_left_out():
    print("cells 0 and 1 30 ps early")
    cells = [(40e-12, 40e-12)] * 12
    cells[0] = cells[1] = (10e-12, 10e-12)
    _, spreads = swspread.spread(T, carry(100e-12, cells))
    assert spreads["up"] < 0.3e-12
