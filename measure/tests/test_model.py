"""Known-answer tests of the real-number model and its characterisation."""
import math
import shutil

import numpy as np
import pytest

from measure import sfdr, skew, waves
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
    assert up["glitch_up_pvs"] * 1e-12 == pytest.approx(step_area([(0.256, 660e-12), (-0.254, 650e-12)], t_lat), rel=0.01, abs=0)
    assert up["glitch_down_pvs"] * 1e-12 == pytest.approx(step_area([(-0.256, 650e-12), (0.254, 650e-12)], t_lat), rel=0.01, abs=0)
    assert up["glitch_up_pvs"] < -2.5
    characterise.write_parameters(p, parameters(fall=late))
    down = simulate.model_glitch(tmp_path, binary, p)
    t_lat = down["t_lat_ns"] * 1e-9
    assert down["glitch_down_pvs"] * 1e-12 == pytest.approx(step_area([(-0.256, 660e-12), (0.254, 650e-12)], t_lat), rel=0.01, abs=0)
    assert down["glitch_down_pvs"] > 2.5
    assert down["glitch_up_pvs"] * 1e-12 == pytest.approx(step_area([(0.256, 650e-12), (-0.254, 650e-12)], t_lat), rel=0.01, abs=0)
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


def ac_figures(on_c, off_c, on_g, wiring):
    """Echoed admittances of the deck: each switch's own, on and off, and IOUTP's at code 127."""
    w = characterise.OMEGA
    ac = {}
    for k in range(12):
        ac[f"ac_on_g{k}"], ac[f"ac_on_b{k}"] = on_g[k], w * on_c[k]
        ac[f"ac_off_g{k}"], ac[f"ac_off_b{k}"] = 0.01 * on_g[k], w * off_c[k]
    on_127 = [k for k in range(12) if 127 >> skew.BIT_OF_CELL[k] & 1]
    off_127 = [k for k in range(12) if k not in on_127]
    ac["ac_sense_g"] = sum(on_g[k] for k in on_127)
    ac["ac_sense_b"] = w * (wiring + sum(on_c[k] for k in on_127) + sum(off_c[k] for k in off_127))
    return ac


def test_impedances_known_answer():
    """Each cell its own figure, cells 8..11 too: the on less the off admittance of its own switch;
    the fixed capacitance is the rest of IOUTP's at code 127."""
    units = np.array(UNITS, float)
    on_c = units * 0.6e-15 * (1 + 0.1 * np.arange(12))
    off_c = units * 0.4e-15
    on_g = units * 2e-9 * (1 + 0.05 * np.arange(12))
    wiring = 100e-15
    g, c, fixed = characterise.impedances(ac_figures(on_c, off_c, on_g, wiring))
    # femtofarads and nanosiemens: no absolute tolerance
    assert g == pytest.approx(0.99 * on_g, rel=1e-9, abs=0)
    assert c == pytest.approx(on_c - off_c, rel=1e-9, abs=0)
    # cells 8..11 differ from each other and from the mean of cells 5..7
    assert c[11] == pytest.approx(32 * 0.6e-15 * 2.1 - 32 * 0.4e-15, rel=1e-9, abs=0)
    assert c[8] != pytest.approx(np.mean(c[5:8]), rel=0.05, abs=0)
    assert fixed == pytest.approx(wiring + off_c.sum(), rel=1e-9, abs=0)


def test_impedances_fail_on_a_missing_or_wrong_figure():
    units = np.array(UNITS, float)
    ac = ac_figures(units * 0.6e-15, units * 0.4e-15, units * 2e-9, 100e-15)
    missing = dict(ac)
    del missing["ac_on_b9"]
    with pytest.raises(ValueError):
        characterise.impedances(missing)
    swapped = dict(ac)
    swapped["ac_on_b9"], swapped["ac_off_b9"] = ac["ac_off_b9"], ac["ac_on_b9"]
    with pytest.raises(ValueError):
        characterise.impedances(swapped)
    garbled = dict(ac)
    garbled["ac_on_g3"] = float("nan")
    with pytest.raises(ValueError):
        characterise.impedances(garbled)


def core_netlist(reverse=None, split=None, drop=None):
    """A switch core with its switches at the top level, as the extraction writes it, and a
    distractor: a pfet on IOUTP and an nfet from IOUTP to a non-tail net."""
    lines = [".subckt nagsteer_array VSS C0", "X1 C0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1", ".ends",
             ".subckt nagsteer_swcore VDD VSS IOUTP IOUTN C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11",
             "X900 IOUTP g VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15",
             "X901 IOUTP g xc0_a VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
    number = 1
    for k in range(12):
        for side, out in (("p", "IOUTP"), ("n", "IOUTN")):
            if (side, k) == drop:
                continue
            count = 2 if (side, k) == split else 1
            for _ in range(count):
                ends = (f"C{k}", out) if (side, k) == reverse else (out, f"C{k}")
                lines.append(f"X{number} {ends[0]} xc{k}_g{side} {ends[1]} VSS sky130_fd_pr__nfet_01v8")
                lines.append("+ w=2.8 l=0.15 m=8")
                number += 1
    lines.append(".ends nagsteer_swcore")
    return "\n".join(lines) + "\n"


def test_switches_are_found_and_sensed():
    """Each switch of each cell, its output at the drain (+1) or the source (-1), two fingers on one
    sense; the switch's output end is moved behind a 0 V source, nothing else."""
    text, found = characterise.sensed_netlist(core_netlist(reverse=("n", 9), split=("p", 8)))
    assert len(found) == 24
    assert [sign for _, _, sign in found[("n", 9)]] == [-1]
    assert [sign for _, _, sign in found[("p", 9)]] == [1]
    assert len(found[("p", 8)]) == 2
    lines = text.splitlines()
    assert "Vswp8 IOUTP swp8 0" in lines and "Vswn9 IOUTN swn9 0" in lines
    assert sum(line.startswith("Vsw") for line in lines) == 24
    assert lines.index("Vswp0 IOUTP swp0 0") < lines.index(".ends nagsteer_swcore")
    reversed_line = next(line for line in lines if " xc9_gn " in line)
    assert reversed_line.split()[1:4] == ["C9", "xc9_gn", "swn9"]
    assert sum(" swp8 " in line for line in lines if line.startswith("X")) == 2
    assert "X900 IOUTP g VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15" in lines
    assert "X1 C0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1" in lines
    expression = characterise.device_current("x5", -1)
    assert expression == "(-@m.xdut.xsw.x5.msky130_fd_pr__nfet_01v8[id])"


def test_missing_switch_or_core_fails():
    with pytest.raises(ValueError):
        characterise.sensed_netlist(core_netlist(drop=("n", 11)))
    with pytest.raises(ValueError):
        characterise.sensed_netlist(core_netlist().replace("nagsteer_swcore", "other_core"))
    schematic = (".subckt nagsteer_swcore VDD VSS IOUTP IOUTN C0\n"
                 "xc0 VDD VSS IOUTP IOUTN C0 nagsteer_swcore_cell1\n.ends\n")
    with pytest.raises(ValueError):
        characterise.sensed_netlist(schematic)


def test_deck_reads_each_switch_at_both_codes():
    """The .ac at 127 reads cells 0..7 on and 8..11 off, then code 128 (bits 0..6 cleared, bit 7 set)
    the other way round; the delays come from the devices found, signed."""
    _, found = characterise.sensed_netlist(core_netlist(reverse=("n", 9)))
    text = characterise.deck("h.spice", "c.spice", 1.8, found)
    at_128 = text.index("alter vclear7 dc = 1.8")
    assert all(f"alter vclear{b} dc = -1.8" in text for b in range(7))
    for k in range(12):
        first, second = ("on", "off") if k < 8 else ("off", "on")
        assert text.index(f"ac_{first}_g{k} =") < at_128 < text.index(f"ac_{second}_g{k} =")
    assert "xpp" not in text and "Epp" not in text
    assert "let channel9 = @m.xdut.xsw.x19.msky130_fd_pr__nfet_01v8[id] - ((-@m.xdut.xsw.x20.msky130_fd_pr__nfet_01v8[id]))" in text


def test_rise_fall_worst_keeps_sign_in_either_order():
    assert characterise.rise_fall_worst([1e-9, 1e-9], [1.03e-9, 0.99e-9]) == pytest.approx(30e-12, abs=1e-16)
    assert characterise.rise_fall_worst([1e-9, 1e-9], [0.99e-9, 1.03e-9]) == pytest.approx(30e-12, abs=1e-16)
    assert characterise.rise_fall_worst([1e-9, 1e-9], [0.96e-9, 1.01e-9]) == pytest.approx(-40e-12, abs=1e-16)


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
    assert sorted(taus) == pytest.approx([1e-10, 2e-10], rel=1e-9, abs=0)
    assert times == pytest.approx([10.65e-9, 10.65e-9])


def test_agreement_bound():
    assert model_glitch_bench.agreement(1.0, 0.8) == pytest.approx(0.4)      # 0.5 pV.s floor
    assert model_glitch_bench.agreement(1.0, 4.0) == pytest.approx(3.0)      # 25 % of 4
    assert model_glitch_bench.agreement(-1.0, 1.0) == pytest.approx(4.0)
    assert model_glitch_bench.agreement(4.0, 1.0) == pytest.approx(6.0)      # judged on the extracted one


def full_and_empty(p, vdd=VDD):
    empty, full = characterise.output_sides(p, vdd)
    return empty, full


def wake_form(delay=5e-9, taus=(0.1e-9, 0.5e-9, 4e-9, 20e-9), on=(0.0, 0.0, 0.5, 0.0), off=(0.0, 0.0, 0.0, 0.0)):
    return {"delay": delay, "taus": list(taus), "on": list(on), "off": list(off)}


def test_pole_response_known_answers():
    """A slow term passes the pole nearly whole; equal time constants give s/tau e^(-s/tau); none before s = 0."""
    s = np.array([-1e-9, 0.0, 1e-9, 10e-9])
    slow = characterise.pole_response(s, 100e-12, 1e-6)
    assert slow == pytest.approx([0.0, 0.0, 0.99, 0.99], abs=0.01)
    assert characterise.pole_response(1e-9, 1e-9, 1e-9) == pytest.approx(math.exp(-1), rel=1e-9)
    near = characterise.pole_response(1e-9, 1e-9, 1.001e-9)
    assert near == pytest.approx(math.exp(-1), rel=2e-3)
    side = {"before": 1.8, "jump": -0.01, "level": 1.545, "tau": 100e-12, "conductance": 0.02}
    wave = characterise.output_wave(np.array([-1e-12, 0.0, 100e-12]), side, 5.1e-3, [], [])
    assert wave == pytest.approx([1.8, 1.79, 1.545 + 0.245 / math.e], abs=1e-9)


def synthetic_wake(form, current=255 * ILSB, vdd=VDD, t_pd=30e-9):
    p = parameters()
    empty, full = full_and_empty(p, vdd)
    t = np.arange(0, 150e-9, 5e-12)
    s = t - t_pd - form["delay"]
    vp = characterise.output_wave(s, dict(full, before=vdd, jump=0.0), current, form["taus"], [-a for a in form["on"]])
    vn = characterise.output_wave(s, dict(empty, before=vdd, jump=0.0), current, form["taus"], form["off"])
    return t, vp, vn, empty, full


def test_fit_recovers_a_known_form():
    """A wake form of known delay and terms is fitted back: delay within 10 ps, both outputs within
    0.05 LSB of the record after its spike, the spike's depth within 1 %."""
    form = wake_form(delay=6.5e-9, on=(-4.0, 0.3, 0.05, 0.02), off=(0.01, 0.0, 0.0, 0.002))
    t, vp, vn, empty, full = synthetic_wake(form)
    current = 255 * ILSB
    fitted = characterise.fit_form(t, (vp, dict(full, before=VDD, jump=0.0)), (vn, dict(empty, before=VDD, jump=0.0)),
                                   30e-9, current, (0.0, 30e-9))
    assert fitted["delay"] == pytest.approx(6.5e-9, abs=10e-12)
    s = t - 30e-9 - fitted["delay"]
    again = characterise.output_wave(s, dict(full, before=VDD, jump=0.0), current, fitted["taus"], [-a for a in fitted["on"]])
    other = characterise.output_wave(s, dict(empty, before=VDD, jump=0.0), current, fitted["taus"], fitted["off"])
    lsb = 50 * ILSB
    assert np.max(np.abs(again - vp)[t > 40e-9]) < 0.05 * lsb
    assert np.max(np.abs(other - vn)[t > 40e-9]) < 0.05 * lsb
    assert np.max(VDD - again) == pytest.approx(np.max(VDD - vp), rel=0.01)


def test_wake_fit_starts_at_the_release():
    """Both outputs hold the shared level (half the current each, vd = 0) from 8 ns after PD until
    a release at 20 ns, then settle as a known form: the fitted delay is the release within 50 ps,
    and the model's vd from it matches the record within 0.05 LSB after the release's spike."""
    form = wake_form(delay=20e-9, on=(0.0, 0.0, 0.02, 0.0), off=(0.0, 0.0, 0.0, 0.0))
    t, vp, vn, empty, full = synthetic_wake(form)
    current = 255 * ILSB
    shared = VDD - current / 2 * 50.0
    plateau = (t > 38e-9) & (t < 50e-9)
    vp, vn = np.where(plateau, shared, vp), np.where(plateau, shared, vn)
    fitted = characterise.fit_wake(t, vp, vn, 30e-9, vn[-1] - vp[-1], full, empty, current)
    assert fitted["delay"] == pytest.approx(20e-9, abs=50e-12)
    s = t - 30e-9 - fitted["delay"]
    again = characterise.output_wave(s, dict(full, before=VDD, jump=0.0), current, fitted["taus"], [-a for a in fitted["on"]])
    other = characterise.output_wave(s, dict(empty, before=VDD, jump=0.0), current, fitted["taus"], fitted["off"])
    late = t > 52e-9
    assert np.max(np.abs((other - again) - (vn - vp))[late]) < 0.05 * 50 * ILSB


def test_wake_fit_without_a_release_fails():
    form = wake_form(delay=20e-9)
    t, vp, vn, empty, full = synthetic_wake(form)
    with pytest.raises(ValueError):
        characterise.fit_wake(t, vp, vp, 30e-9, 0.255, full, empty, 255 * ILSB)


def test_fit_fails_on_a_garbled_record():
    form = wake_form()
    t, vp, vn, empty, full = synthetic_wake(form)
    vp[100] = float("nan")
    with pytest.raises(ValueError):
        characterise.fit_form(t, (vp, dict(full, before=VDD, jump=0.0)), (vn, dict(empty, before=VDD, jump=0.0)),
                              30e-9, 255 * ILSB, (0.0, 30e-9))
    with pytest.raises(ValueError):
        characterise.fit_form(t[:5], (vn[:5], dict(full, before=VDD, jump=0.0)), (vn[:5], dict(empty, before=VDD, jump=0.0)),
                              0.0, 255 * ILSB, (0.0, 30e-9))


def test_wake_figures_known_answer():
    """vd settling from 100 LSB off with tau = 10 ns from PD at 20 ns: 0.5 LSB band left after
    10 ns x ln(200); excursion past final 100 LSB, 200 mV."""
    lsb = 2e-3
    t = np.linspace(0, 200e-9, 200001)
    vd = 0.255 + 100 * lsb * np.exp(-(t - 20e-9) / 10e-9) * (t >= 20e-9) - 0.255 * (t < 20e-9)
    out = characterise.wake_figures(t, vd, 20e-9, 0.255, lsb)
    assert out["wake_t_ns"] == pytest.approx(10 * math.log(200), rel=1e-3)
    assert out["wake_excursion_mv"] == pytest.approx(200.0, rel=1e-3)


@pytest.mark.parametrize("rise_error, fall_error", [(0.3, 0.1), (0.1, 0.3)])
def test_test_figures_pick_the_worse_step(rise_error, fall_error):
    """Steps at 10 and 60 ns, each leaving an error e^(-s / 5 ns) x e0: the larger error 10 ns after
    its edge is picked in either order, and each settle time is 5 ns x ln(e0 / 0.5 LSB)."""
    lsb = 2e-3
    t = np.linspace(0, 110e-9, 110001)
    final = 0.255
    vd = np.where(t < 10e-9, -final, final)
    vd = np.where(t >= 60e-9, -final, vd)
    e_rise, e_fall = 40 * rise_error, 40 * fall_error
    vd = vd + np.where((t >= 10e-9) & (t < 60e-9), e_rise * lsb * np.exp(-(t - 10e-9) / 5e-9), 0.0)
    vd = vd - np.where(t >= 60e-9, e_fall * lsb * np.exp(-(t - 60e-9) / 5e-9), 0.0)
    out = characterise.test_figures(t, vd, (10e-9, 60e-9), (final, -final), lsb)
    assert out["test_settle_rise_ns"] == pytest.approx(5 * math.log(e_rise / 0.5), rel=1e-3)
    assert out["test_settle_fall_ns"] == pytest.approx(5 * math.log(e_fall / 0.5), rel=1e-3)
    assert out["test_error_10ns_lsb"] == pytest.approx(40 * max(rise_error, fall_error) * math.exp(-2), rel=1e-3)
    with pytest.raises(ValueError):
        characterise.test_figures(t, vd, (60e-9, 10e-9), (final, -final), lsb)


@needs_icarus
def test_model_wakes_by_its_form(tmp_path, binary):
    """The model at code 255 follows the form's delay and terms after PD falls, as output_wave has it."""
    p = parameters()
    form = wake_form(delay=5e-9, on=(0.0, 0.0, 0.5, 0.0), off=(0.0, 0.0, -0.1, 0.0))
    p["forms"] = {"wake": form}
    path = tmp_path / "model.params"
    characterise.write_parameters(path, p)
    t, vd, t_pd = simulate.wake(tmp_path, binary, path)
    empty, full = full_and_empty(p)
    # a sample shows the outputs as the model last moved them, 1 ps before it
    s = t - 1e-12 - t_pd - 5e-9
    current = 255 * ILSB
    vp = characterise.output_wave(s, dict(full, before=VDD, jump=0.0), current, form["taus"], [-a for a in form["on"]])
    vn = characterise.output_wave(s, dict(empty, before=VDD, jump=0.0), current, form["taus"], form["off"])
    assert np.max(np.abs(vd - (vn - vp))[t > 3e-9]) < 1e-6
    # vd is still 0 1 ns before the delay; 2 ns after it IOUTP misses half the current x e^(-1/2)
    # and IOUTN sources a tenth of it (b < 0), both through the 100 ps pole: vd loses 0.4 of it
    assert np.interp(t_pd + 4e-9, t, vd) == pytest.approx(0.0, abs=1e-9)
    gain = 4e-9 / (4e-9 - 100e-12) * math.exp(-0.5)
    assert np.interp(t_pd + 7e-9 + 1e-12, t, vd) == pytest.approx(0.255 * (1 - 0.4 * gain), rel=1e-3)


@needs_icarus
def test_nominal_model_wakes_at_once(tmp_path, binary):
    t, vd, t_pd = simulate.wake(tmp_path, binary, None)
    assert np.interp(t_pd + 1e-9, t, vd) == pytest.approx(0.255, abs=1e-4)


@needs_icarus
def test_short_pd_pulse_restarts_the_wake(tmp_path, binary):
    """PD falls, rises again 1 ns later and falls at 20 ns: the cells wake 5 ns after the last fall only."""
    p = parameters()
    p["forms"] = {"wake": wake_form(delay=5e-9, on=(0.0, 0.0, 0.0, 0.0))}
    path = tmp_path / "model.params"
    characterise.write_parameters(path, p)
    pins = [(0.0, 1, 0, 0), (10e-9, 0, 0, 0), (11e-9, 1, 0, 0), (20e-9, 0, 0, 0)]
    _, samples = simulate.run_model(tmp_path, binary, path, [255] * 4, "pulse", samples=True, sample_ps=10, pins=pins)
    data = simulate.read_columns(samples, 3)
    t, vd = data[:, 0] * 1e-12, data[:, 2] - data[:, 1]
    assert np.max(np.abs(vd[(t > 2e-9) & (t < 25e-9)])) < 1e-9
    assert np.interp(26e-9, t, vd) == pytest.approx(0.255, abs=1e-3)


@needs_icarus
@pytest.mark.parametrize("direction", ["test_rise", "test_fall"])
def test_test_mode_steps_follow_their_own_form(tmp_path, binary, direction):
    """All-off -> all-on at 10 ns and back at 60 ns: each step moves after its own form's delay and
    leaves a tail of its own; a swapped form shows on the other step."""
    p = parameters()
    quiet = wake_form(delay=300e-12, on=(0.0, 0.0, 0.0, 0.0))
    slow = wake_form(delay=800e-12, on=(0.0, 0.0, 0.02, 0.0))
    p["forms"] = {"test_rise": quiet, "test_fall": quiet, direction: slow}
    path = tmp_path / "model.params"
    characterise.write_parameters(path, p)
    t, vd, edges = simulate.test_steps(tmp_path, binary, path)
    empty, full = full_and_empty(p)
    final = VDD - full["level"]
    lsb = 2 * final / 255
    out = characterise.test_figures(t, vd, edges, (final, -final), lsb)
    # 2 % of the full current missing on one side, through the output's 100 ps pole, 127.5 LSB of vd
    error_at = 0.02 * 127.5 * math.exp(-(10e-9 - 0.8e-9) / 4e-9) * 4e-9 / (4e-9 - 100e-12)
    assert out["test_error_10ns_lsb"] == pytest.approx(error_at, rel=0.02)
    moved, still = (0, 1) if direction == "test_rise" else (1, 0)
    # 50 % crossing after each edge: the form's delay plus the pole's ln 2 tau
    for index, delay in ((moved, 0.8e-9), (still, 0.3e-9)):
        after = t > edges[index]
        crossing = waves.crossings(t[after], vd[after], 0.0, rising=index == 0)[0] - edges[index]
        assert crossing == pytest.approx(delay + 100e-12 * math.log(2), abs=30e-12)


FORM = "form wake 5000 100 0 0 500 0 0 4000 0.5 0 20000 0 0\n"


@needs_icarus
@pytest.mark.parametrize("line", [
    FORM.replace("wake", "sleep"),                       # unknown form
    FORM.replace(" 20000 0 0", ""),                      # a term short
    FORM.replace("5000", "-5"),                          # negative delay
    FORM.replace(" 100 0 0", " 0 0 0"),                  # zero time constant
    FORM.replace("0.5", "half"),                         # not a number
])
def test_garbled_form_fails(tmp_path, binary, line):
    p = tmp_path / "bad.params"
    p.write_text(GOOD_HEAD + GOOD_CELLS + line)
    with pytest.raises(RuntimeError):
        simulate.wake(tmp_path, binary, p)


@needs_icarus
def test_good_form_line_runs(tmp_path, binary):
    p = tmp_path / "good.params"
    p.write_text(GOOD_HEAD + GOOD_CELLS + FORM)
    t, vd, t_pd = simulate.wake(tmp_path, binary, p)
    assert np.interp(t_pd + 4.9e-9, t, vd) == pytest.approx(0.0, abs=1e-9)


@needs_icarus
@pytest.mark.parametrize("pins", [[(10e-9, 1, 0, 0), (5e-9, 0, 0, 0)], [(0.0, 2, 0, 0)], [(0.0, 0, 1, 4096)]])
def test_garbled_pins_fail(tmp_path, binary, pins):
    with pytest.raises(RuntimeError):
        simulate.run_model(tmp_path, binary, None, [0, 0], "pins", pins=pins)


def test_dynamics_deck_wakes_from_code_255_in_the_clock_low_phase():
    """Latches set to 255 for the power-down start, PD falling 2.5 ns before a rising CLK edge,
    T stepping all-off -> all-on -> all-off in test mode."""
    text = characterise.dynamics_deck("h.spice", "c.spice", 1.8)
    assert all(f".ic v(xdut.xl{b}.qi)={{vdd}} v(xdut.xl{b}.qbi)=0" in text for b in range(8))
    assert (characterise.PD_FALL - 5e-9) % 10e-9 == pytest.approx(7.5e-9)
    assert "alter @vpd[pwl] = [ 0 1.8 3.2475e-08 1.8 3.2525e-08 0 ]" in text
    assert "alter @vt[pwl] = [ 0 0 9.975e-09 0 1.0025e-08 1.8 5.9975e-08 1.8 6.0025e-08 0 ]" in text
    assert text.index("wrdata wake_final.txt") < text.index("wrdata wake.txt") < text.index("wrdata test_final.txt") < text.index("wrdata test.txt")
