"""Known-answer tests of the skew measure: per-cell delays, carry skew, worst-of picks, tail dips."""
import numpy as np
import pytest

from measure import skew

T = 10e-9
UNIT = 20e-6
RAMP = 40e-12
CODES = [127, 127, 128, 128, 127, 127]
EDGES = 15e-9 + T * np.arange(len(CODES))
TIME = np.linspace(0, EDGES[-1] + T, 300001)
BIT7 = [8, 9, 10, 11]


def ramp(t, centre, low, high, width=RAMP):
    """A linear step from low to high over width, centred on centre: its centroid and midpoint are both centre."""
    x = np.clip((t - centre) / width + 0.5, 0, 1)
    return low + (high - low) * x


def currents(rise, fall):
    """Differential currents of the twelve cells at the bench's 127 -> 128 -> 127, delays from the edges."""
    t_up, t_down = EDGES[2], EDGES[4]
    out = []
    for k in range(12):
        amp = skew.UNITS[k] * UNIT
        if k in BIT7:
            i = ramp(TIME, t_up + rise[k], -amp, amp)
            i = np.where(TIME > t_up + T / 2, ramp(TIME, t_down + fall[k], amp, -amp), i)
        else:
            i = ramp(TIME, t_up + fall[k], amp, -amp)
            i = np.where(TIME > t_up + T / 2, ramp(TIME, t_down + rise[k], -amp, amp), i)
        out.append(i)
    return out


def tails(dips=()):
    """Flat tails at 0.9 V; each (cell, edge, depth) puts a triangular dip 0.5 ns after that edge."""
    out = [np.full_like(TIME, 0.9) for _ in range(12)]
    for k, edge, depth in dips:
        out[k] = out[k] - depth * np.clip(1 - np.abs(TIME - EDGES[edge] - 0.5e-9) / 0.1e-9, 0, None)
    return out


def run(rise, fall, dips=()):
    i = currents(rise, fall)
    return skew.measure(TIME, EDGES, np.array(CODES), i, i, tails(dips), T)


def test_known_delays_each_cell_each_direction():
    rise = [500e-12 + 3e-12 * k for k in range(12)]
    fall = [520e-12 - 2e-12 * k for k in range(12)]
    out = run(rise, fall)
    for k in range(12):
        assert out[f"delay_rise_c{k}_ps"] == pytest.approx(rise[k] * 1e12, abs=0.05)
        assert out[f"delay_fall_c{k}_ps"] == pytest.approx(fall[k] * 1e12, abs=0.05)
        assert out[f"midpoint_rise_c{k}_ps"] == pytest.approx(rise[k] * 1e12, abs=0.05)
        assert out[f"midpoint_fall_c{k}_ps"] == pytest.approx(fall[k] * 1e12, abs=0.05)
    assert out["spread_rise_ps"] == pytest.approx(33.0, abs=0.1)
    assert out["spread_fall_ps"] == pytest.approx(22.0, abs=0.1)
    assert out["spread_full_rise_ps"] == pytest.approx(27.0, abs=0.1)
    assert out["spread_full_fall_ps"] == pytest.approx(18.0, abs=0.1)


def test_bit7_late_by_six_ps_at_127_to_128():
    rise = [500e-12] * 8 + [506e-12] * 4
    out = run(rise, [500e-12] * 12)
    assert out["skew_carry_up_ps"] == pytest.approx(6.0, abs=0.05)
    assert out["skew_carry_down_ps"] == pytest.approx(0.0, abs=0.05)


def test_skew_weights_cells_by_current():
    """Cell 5 (32 of bits 0..6's 127 units) 12.7 ps late moves their mean by 3.2 ps, not 12.7 / 8."""
    fall = [500e-12] * 12
    fall[5] = 512.7e-12
    out = run([500e-12] * 12, fall)
    assert out["skew_carry_up_ps"] == pytest.approx(-32 / 127 * 12.7, abs=0.05)


def test_charge_moves_the_centroid_not_the_midpoint():
    """A charge of 0.2 fC against a 40 uA step of cell 0 reads as 5 ps of delay at the centroid."""
    i = currents([500e-12] * 12, [500e-12] * 12)
    pulse = (TIME > EDGES[4] + 200e-12) & (TIME < EDGES[4] + 250e-12)
    i[0] = i[0] - pulse * 0.2e-15 / 50e-12
    out = skew.measure(TIME, EDGES, np.array(CODES), i, i, tails(), T)
    assert out["delay_rise_c0_ps"] == pytest.approx(505.0, abs=0.1)
    assert out["midpoint_rise_c0_ps"] == pytest.approx(500.0, abs=0.05)


@pytest.mark.parametrize("charge", [10e-15, -4e-15])
def test_coupled_charge_reads_as_area_on_its_own_edge(charge):
    """10 fC coupled into cell 9 at 127 -> 128 puts 50 ohm x 10 fC = 0.5 pV.s on vd, none at 128 -> 127,
    and leaves the delays, which come from the channel, alone."""
    channel = currents([500e-12] * 12, [500e-12] * 12)
    terminal = [i.copy() for i in channel]
    pulse = (TIME > EDGES[2] + 300e-12) & (TIME < EDGES[2] + 400e-12)
    terminal[9] = terminal[9] + pulse * charge / 100e-12
    out = skew.measure(TIME, EDGES, np.array(CODES), channel, terminal, tails(), T)
    assert out["coupled_up_pvs"] == pytest.approx(50 * charge * 1e12, abs=2e-3)
    assert out["coupled_down_pvs"] == pytest.approx(0.0, abs=1e-6)
    assert out["delay_rise_c9_ps"] == pytest.approx(500.0, abs=0.05)


@pytest.mark.parametrize("late_up,late_down", [(3e-12, -5e-12), (-5e-12, 3e-12), (4e-12, 1e-12), (1e-12, 4e-12)])
def test_carry_skew_worst_in_both_orders(late_up, late_down):
    rise = [500e-12] * 8 + [500e-12 + late_up] * 4
    fall = [500e-12] * 8 + [500e-12 + late_down] * 4
    out = run(rise, fall)
    assert out["skew_carry_up_ps"] == pytest.approx(late_up * 1e12, abs=0.05)
    assert out["skew_carry_down_ps"] == pytest.approx(late_down * 1e12, abs=0.05)
    assert out["skew_carry_ps"] == pytest.approx(max(abs(late_up), abs(late_down)) * 1e12, abs=0.05)
    assert skew.worst([late_up, late_down]) == skew.worst([late_down, late_up])


@pytest.mark.parametrize("first,second", [(0.030, 0.012), (0.012, 0.030)])
def test_dip_largest_of_cells_and_edges_in_both_orders(first, second):
    out = run([500e-12] * 12, [500e-12] * 12, dips=[(3, 2, first), (9, 4, second)])
    assert out["dip_c3_mv"] == pytest.approx(first * 1e3, abs=0.01)
    assert out["dip_c9_mv"] == pytest.approx(second * 1e3, abs=0.01)
    assert out["dip_c0_mv"] == pytest.approx(0.0, abs=1e-6)
    assert out["dip_max_mv"] == pytest.approx(max(first, second) * 1e3, abs=0.01)
    assert out["bump_max_mv"] == pytest.approx(0.0, abs=1e-6)


def test_bump_is_a_rise_not_a_dip():
    out = run([500e-12] * 12, [500e-12] * 12, dips=[(5, 4, -0.080)])
    assert out["bump_max_mv"] == pytest.approx(80.0, abs=0.01)
    assert out["dip_max_mv"] == pytest.approx(0.0, abs=1e-6)


def test_missing_carry_fails():
    i = currents([5e-10] * 12, [5e-10] * 12)
    with pytest.raises(ValueError):
        skew.measure(TIME, EDGES, np.array([127] * 6), i, i, tails(), T)


def test_cell_that_never_switches_fails():
    i = currents([5e-10] * 12, [5e-10] * 12)
    i[4] = np.full_like(TIME, 16 * UNIT)
    with pytest.raises(ValueError):
        skew.measure(TIME, EDGES, np.array(CODES), i, i, tails(), T)


def test_missing_cell_fails():
    i = currents([5e-10] * 12, [5e-10] * 12)
    with pytest.raises(ValueError):
        skew.measure(TIME, EDGES, np.array(CODES), i[:11], i, tails(), T)


def test_not_a_number_fails():
    i = currents([5e-10] * 12, [5e-10] * 12)
    i[2][1000:1010] = np.nan
    with pytest.raises(ValueError):
        skew.measure(TIME, EDGES, np.array(CODES), i, i, tails(), T)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        skew.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "skew.txt").write_text("0 1.8 0 0\n1e-12 1.8 zero 0\n")
    with pytest.raises(ValueError):
        skew.main()


def test_lag_of_bit7_on_each_bit():
    """Bit 6's two cells 4 and 6 ps early at 128 -> 127 read as bit 7 lagging bit 6 by 5 ps."""
    rise = [500e-12] * 12
    rise[6], rise[7] = 496e-12, 494e-12
    out = run(rise, [500e-12] * 12)
    assert out["lag_b6_down_ps"] == pytest.approx(5.0, abs=0.05)
    assert out["lag_b6_up_ps"] == pytest.approx(0.0, abs=0.05)
    assert out["lag_b5_down_ps"] == pytest.approx(0.0, abs=0.05)


def test_lag_sign_when_bit7_leads():
    rise = [500e-12] * 8 + [490e-12] * 4
    out = run(rise, [500e-12] * 12)
    for b in range(7):
        assert out[f"lag_b{b}_up_ps"] == pytest.approx(-10.0, abs=0.05)


@pytest.mark.parametrize("lead0,lead1", [(40e-12, 20e-12), (20e-12, 40e-12)])
def test_residue_of_bits_0_and_1(lead0, lead1):
    """Bit 0 (2 mV a step) and bit 1 (4 mV) early by lead0 and lead1 at 127 -> 128."""
    fall = [500e-12] * 12
    fall[0], fall[1] = 500e-12 - lead0, 500e-12 - lead1
    out = run([500e-12] * 12, fall)
    expected = (2e-3 * lead0 + 4e-3 * lead1) * 1e12
    assert out["residue_b01_up_pvs"] == pytest.approx(expected, abs=1e-3)
    assert out["residue_b01_down_pvs"] == pytest.approx(0.0, abs=1e-4)
    assert out["residue_b01_pvs"] == pytest.approx(expected, abs=1e-3)
