"""Known-answer tests of the real-number model and its characterisation."""
import math
import shutil

import numpy as np
import pytest

from measure import sfdr
from model import characterise, glitch as model_glitch_bench, simulate

UNITS = [1, 2, 4, 8, 16, 32, 32, 32, 32, 32, 32, 32]
ILSB = 20e-6
VDD = 1.8

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def parameters(rise=650.0, fall=650.0, z0=None, c_unit=0.0, charge=None):
    """Ideal weights; rise and fall in ps (one value or one a cell); z0 per unit, in ohm;
    charge (12, 4) drawn from IOUTP and IOUTN at a rise, then at a fall."""
    rise = np.broadcast_to(np.asarray(rise, float), (12,))
    fall = np.broadcast_to(np.asarray(fall, float), (12,))
    g = 0.0 if z0 is None else 1.0 / z0
    return {"vdd": VDD, "current": np.array(UNITS) * ILSB, "rise": rise * 1e-12, "fall": fall * 1e-12,
            "conductance": np.array(UNITS) * g, "capacitance": np.array(UNITS) * c_unit, "c_fixed": 0.0,
            "charge": np.zeros((12, 4)) if charge is None else np.asarray(charge, float)}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.skip("Icarus is not installed")
    return simulate.compile_model(tmp_path_factory.mktemp("model"))


def settled_levels(folder, binary, p, codes):
    """Each code's settled single-ended levels, at the end of its clock."""
    path = folder / "model.params"
    characterise.write_parameters(path, p)
    _, samples = simulate.run_model(folder, binary, path, codes, "levels", samples=True, sample_ps=50)
    data = simulate.read_columns(samples, 3)
    ends = (np.arange(1, len(codes)) + 1) * simulate.PERIOD - 100e-12
    t = data[:, 0] * 1e-12
    return np.interp(ends, t, data[:, 1]), np.interp(ends, t, data[:, 2])


def endpoint_inl(v):
    """INL (LSB) of a single-ended transfer against its endpoint line."""
    line = v[0] + (v[-1] - v[0]) * np.arange(len(v)) / (len(v) - 1)
    lsb = (v[-1] - v[0]) / (len(v) - 1)
    return (v - line) / lsb


@needs_icarus
def test_bow_follows_the_output_impedance(tmp_path, binary):
    """Single-ended bow INL = R_L 2^(2N) / (4 Z0): 0.8192 LSB at Z0 = 1 MOhm, 0.4096 at 2 MOhm."""
    codes = [0] + list(range(256))
    for z0, expect in ((1e6, 0.8192), (2e6, 0.4096)):
        vp, vn = settled_levels(tmp_path, binary, parameters(z0=z0), codes)
        inl_p, inl_n = endpoint_inl(vp), endpoint_inl(vn)
        assert np.max(np.abs(inl_p)) == pytest.approx(expect, rel=0.02)
        assert np.max(np.abs(inl_n)) == pytest.approx(expect, rel=0.02)
        # the bows are opposite, so the differential output keeps none of it
        assert np.sign(inl_p[128]) == -np.sign(inl_n[128])
        assert np.max(np.abs(endpoint_inl(vn - vp))) < 0.01 * expect


@needs_icarus
def test_static_linearity_of_one_moved_unit(tmp_path, binary):
    """One unit moved from bit 7 to bit 6 (127 and 65 units): DNL at 127 -> 128 is
    (127 - 128 - 1) / (255 / 255) = -2 LSB and the INL peaks near 1 LSB; ideal weights give 0."""
    p = tmp_path / "model.params"
    characterise.write_parameters(p, parameters())
    assert max(simulate.static_linearity(tmp_path, binary, p)) < 1e-6
    moved = parameters()
    moved["current"] = moved["current"].copy()
    moved["current"][8] -= ILSB
    moved["current"][7] += ILSB
    characterise.write_parameters(p, moved)
    dnl, inl = simulate.static_linearity(tmp_path, binary, p)
    assert dnl == pytest.approx(2.0, abs=0.01)
    assert inl == pytest.approx(1.0, abs=0.01)


@needs_icarus
def test_ideal_levels_and_sign(tmp_path, binary):
    """Code k sinks k LSB from IOUTP; vd = v(IOUTN) - v(IOUTP) rises 2 mV a code."""
    vp, vn = settled_levels(tmp_path, binary, parameters(), [0, 0, 1, 128, 255])
    assert vp == pytest.approx(VDD - np.array([0, 1, 128, 255]) * ILSB * 50, abs=1e-9)
    assert vn - vp == pytest.approx(np.array([-255, -253, 1, 255]) * 1e-3, abs=1e-9)


def step_area(steps, t_lat, tau=100e-12):
    """Net area of exponential steps (volts, delay from the edge) against one ideal step at t_lat."""
    return sum(a * (t_lat - d - tau) for a, d in steps)


@needs_icarus
def test_late_bit7_rise_gives_negative_up_glitch(tmp_path, binary):
    """Bit 7 rising 10 ps after bits 0..6 fall: vd drops 254 mV for 10 ps at 127 -> 128, so
    A_up is about -2.6 pV.s and A_down about 0; a late fall moves it to A_down, positive.
    Known answer: each step a_j at delay d_j settles with tau = 100 ps, so against the settled
    step at t_lat the area is sum a_j (t_lat - d_j - tau)."""
    p = tmp_path / "model.params"
    late = [650.0] * 8 + [660.0] * 4
    characterise.write_parameters(p, parameters(rise=late))
    up = simulate.model_glitch(tmp_path, binary, p)
    t_lat = up["t_lat_ns"] * 1e-9
    assert up["glitch_up_pvs"] * 1e-12 == pytest.approx(step_area([(0.256, 660e-12), (-0.254, 650e-12)], t_lat), rel=0.01)
    assert up["glitch_down_pvs"] * 1e-12 == pytest.approx(step_area([(-0.256, 650e-12), (0.254, 650e-12)], t_lat), rel=0.01)
    assert up["glitch_up_pvs"] < -2.5
    characterise.write_parameters(p, parameters(fall=late))
    down = simulate.model_glitch(tmp_path, binary, p)
    t_lat = down["t_lat_ns"] * 1e-9
    assert down["glitch_down_pvs"] * 1e-12 == pytest.approx(step_area([(-0.256, 660e-12), (0.254, 650e-12)], t_lat), rel=0.01)
    assert down["glitch_down_pvs"] > 2.5
    assert down["glitch_up_pvs"] * 1e-12 == pytest.approx(step_area([(0.256, 650e-12), (-0.254, 650e-12)], t_lat), rel=0.01)
    assert down["glitch_pvs"] == pytest.approx(abs(down["glitch_down_pvs"]))


@needs_icarus
def test_equal_delays_give_no_glitch_and_clean_tone(tmp_path, binary):
    p = tmp_path / "model.params"
    characterise.write_parameters(p, parameters())
    # a single pole leaves 2 mV x tau (1 - ln 2) against the settled step at the 50 % point
    assert simulate.model_glitch(tmp_path, binary, p)["glitch_up_pvs"] == pytest.approx(-2e-3 * 100 * (1 - math.log(2)), rel=0.01)
    value, _ = simulate.tone(tmp_path, binary, p)
    # 8-bit quantisation alone, coherent full-scale tone
    assert value > 60


GOOD_HEAD = "vdd 1.8\nr_load 50\nc_load 2e-12\nc_fixed 0\n"
GOOD_CELLS = "".join(f"cell {k} {UNITS[k] * ILSB:g} 650 650 0 0 0 0 0 0\n" for k in range(12))


@needs_icarus
@pytest.mark.parametrize("text", [
    GOOD_HEAD,                                                   # no cell lines
    GOOD_HEAD + GOOD_CELLS.replace("cell 11 ", "cell 10 "),      # cell 11 missing
    GOOD_HEAD.replace("50", "fifty") + GOOD_CELLS,               # not a number
    GOOD_HEAD + "volume 3\n" + GOOD_CELLS,                       # unknown key
    GOOD_HEAD + GOOD_CELLS.replace("cell 3 0.00016 650 650 0 0 0 0 0 0", "cell 3 0.00016 650 650 0 0"),  # short line
    GOOD_HEAD + GOOD_CELLS.replace("cell 5 0.00064 650 650", "cell 5 0.00064 -650 650"),  # negative delay
])
def test_garbled_parameter_file_fails(tmp_path, binary, text):
    p = tmp_path / "bad.params"
    p.write_text(text)
    with pytest.raises(RuntimeError):
        simulate.model_glitch(tmp_path, binary, p)


@needs_icarus
def test_good_parameter_file_runs(tmp_path, binary):
    p = tmp_path / "good.params"
    p.write_text(GOOD_HEAD + GOOD_CELLS)
    assert simulate.model_glitch(tmp_path, binary, p)["glitch_pvs"] < 0.07


@needs_icarus
@needs_icarus
def test_no_parameter_file_gives_the_nominal_model(tmp_path, binary):
    """Ideal weights and equal 650 ps delays: code 128 sits 128 mV below VDD on IOUTP and the glitch
    is the single pole's alone."""
    _, samples = simulate.run_model(tmp_path, binary, None, [0, 0, 128], "nominal", samples=True, sample_ps=50)
    data = simulate.read_columns(samples, 3)
    assert data[-1, 1] == pytest.approx(VDD - 0.128, abs=1e-9)
    assert data[-1, 2] == pytest.approx(VDD - 0.127, abs=1e-9)
    events = simulate.read_columns(tmp_path / "nominal.events", 7)
    assert events[:, 0] == pytest.approx([20650.0])


@needs_icarus
def test_missing_parameter_file_fails(tmp_path, binary):
    with pytest.raises(RuntimeError):
        simulate.model_glitch(tmp_path, binary, tmp_path / "absent.params")


def test_weights_from_the_walk():
    """Moving cell i to IOUTP steps vd by 2 I_i R_L."""
    current = np.array(UNITS) * ILSB * (1 + 0.01 * np.arange(12))
    vn = np.full(14, VDD - 255 * ILSB * 50)
    vp = np.full(14, VDD)
    for i, c in enumerate(current):
        vn[i + 1] += c * 50
        vp[i + 1] -= c * 50
    assert characterise.weights(vn, vp) == pytest.approx(current, rel=1e-9)
    with pytest.raises(ValueError):
        characterise.weights(vn[:13], vp[:13])
    with pytest.raises(ValueError):
        characterise.weights(vp, vn)          # swapped sides step the wrong way


def test_impedances_known_answer():
    """Code 127 less code 127 with bit b cleared: the admittance of bit b's cells; bit 6 has two."""
    w = characterise.OMEGA
    unit_c, unit_g, wiring = 0.2e-15, 2e-9, 100e-15
    cell_c = np.array(UNITS) * unit_c * (1 + 0.1 * np.arange(12))
    ac = {}
    for b in range(6):
        ac[f"ac_g{b}"] = UNITS[b] * unit_g
        ac[f"ac_b{b}"] = w * cell_c[b]
    ac["ac_g6"] = 64 * unit_g
    ac["ac_b6"] = w * (cell_c[6] + cell_c[7])
    ac["ac_sense_g"] = 127 * unit_g
    ac["ac_sense_b"] = w * (wiring + cell_c[:6].sum() + cell_c[6] + cell_c[7])
    g, c, fixed = characterise.impedances(ac)
    assert g == pytest.approx(np.array(UNITS) * unit_g, rel=1e-9)
    mean_32 = (cell_c[5] + (cell_c[6] + cell_c[7])) / 3
    assert c[:6] == pytest.approx(cell_c[:6], rel=1e-9)
    assert c[6:8] == pytest.approx([(cell_c[6] + cell_c[7]) / 2] * 2, rel=1e-9)
    assert c[8:] == pytest.approx([mean_32] * 4, rel=1e-9)
    assert fixed == pytest.approx(wiring, rel=1e-6)
    del ac["ac_b3"]
    with pytest.raises(ValueError):
        characterise.impedances(ac)
    ac["ac_b3"] = -w * cell_c[3]
    with pytest.raises(ValueError):
        characterise.impedances(ac)


@needs_icarus
def test_switch_charge_adds_its_area(tmp_path, binary):
    """1 fC drawn from IOUTP by each bit-7 cell as it rises adds 4 x 1 fC x 50 ohm = 0.2 pV.s to
    A_up (IOUTP dips, vd rises) and leaves A_down nearly as it was."""
    p = tmp_path / "model.params"
    characterise.write_parameters(p, parameters())
    plain = simulate.model_glitch(tmp_path, binary, p)
    charge = np.zeros((12, 4))
    charge[8:, 0] = 1e-15
    characterise.write_parameters(p, parameters(charge=charge))
    charged = simulate.model_glitch(tmp_path, binary, p)
    assert charged["glitch_up_pvs"] - plain["glitch_up_pvs"] == pytest.approx(0.2, rel=0.01)
    # only through t_lat, which the same charge moves at the 0 -> 255 step
    assert charged["glitch_down_pvs"] == pytest.approx(plain["glitch_down_pvs"], abs=2e-3)


def test_jump_spectrum_is_a_decaying_pulse():
    """A jump h decaying with tau has the area h tau: its X_m tends to h tau / T at low m."""
    x = sfdr.step_coefficients([1e-9], [0.01], 1e-6, 4, 100e-12, pulse=True)
    assert abs(x[1]) == pytest.approx(0.01 * 100e-12 / 1e-6, rel=1e-6)


def test_per_step_pole_equals_one_pole():
    t = np.array([1e-9, 3e-9])
    a = np.array([1.0, -1.0])
    one = sfdr.step_spectrum(t, a, 10e-9, 8, 100e-12)
    each = sfdr.step_spectrum(t, a, 10e-9, 8, np.array([100e-12, 100e-12]))
    assert each == pytest.approx(one, rel=1e-12)
    slower = sfdr.step_spectrum(t, a, 10e-9, 8, np.array([100e-12, 300e-12]))
    assert not np.allclose(slower, one)


def test_event_steps_take_vd_rising_with_code():
    """Events: time (ps), target_p, target_n, tau_p, tau_n, jump_p, jump_n; a code step up lowers IOUTP."""
    events = np.array([[0, 1.8, 1.545, 1e-10, 1e-10, 0, 0], [10650, 1.545, 1.8, 1e-10, 2e-10, 1e-3, 0]])
    times, amps, jumps, taus = simulate.event_steps(events, 0, 20e-9)
    assert sorted(amps) == pytest.approx([0.255, 0.255])
    assert sorted(jumps) == pytest.approx([-1e-3, 0])
    with pytest.raises(ValueError):
        simulate.event_steps(events[:, :5], 0, 20e-9)
    assert sorted(taus) == pytest.approx([1e-10, 2e-10])
    assert times == pytest.approx([10.65e-9, 10.65e-9])


def test_agreement_bound():
    assert model_glitch_bench.agreement(1.0, 0.8) == pytest.approx(0.4)      # 0.5 pV.s floor
    assert model_glitch_bench.agreement(1.0, 4.0) == pytest.approx(3.0)      # 25 % of 4
    assert model_glitch_bench.agreement(-1.0, 1.0) == pytest.approx(4.0)
    assert model_glitch_bench.agreement(4.0, 1.0) == pytest.approx(6.0)      # judged on the extracted one
