"""Known-answer tests of the bias loop gain and its margins."""
import math

import numpy as np
import pytest

from measure import bias_loop

F = np.logspace(1, 10, 721)


def injections(y11, y12, y21, y22):
    """What the two injections read at a break whose two sides form the admittance matrix y.

    Returns (v_in, v_out) with a 1 V series source and (i_in, i_out) with a 1 A shunt source.
    Port a is the loop output (VBC), port b the loop input (the gate).
    """
    v_in = 1 / (1 + (y12 + y22) / (y11 + y21))
    v_out = v_in - 1
    total = y11 + y12 + y21 + y22
    return v_in, v_out, (y21 + y22) / total, (y11 + y12) / total


def test_unilateral_loop_is_its_return_ratio():
    """A transconductance of 1 mS from the gate into 10 kOhm, the gate loaded by 10 kOhm: the
    return ratio of the source is gm (R || Rb) = 5, negative feedback, at every frequency."""
    one = np.ones(5)
    t = bias_loop.loop_gain(*injections(1e-4 * one, 1e-3 * one, 0 * one, 1e-4 * one))
    assert np.allclose(t, 5.0, rtol=1e-12)


def test_bilateral_loop_matches_the_two_port():
    s = 2j * np.pi * F
    y11, y12, y21, y22 = 1e-4 + s * 1e-12, 3e-3 / (1 + s / 1e7), s * 2e-15, s * 30e-15
    expected = (y12 - y21) / (y11 + 2 * y21 + y22)
    t = bias_loop.loop_gain(*injections(y11, y12, y21, y22))
    assert np.allclose(t, expected, rtol=1e-9)
    voltage_only = -injections(y11, y12, y21, y22)[1] / injections(y11, y12, y21, y22)[0]
    assert not np.allclose(voltage_only, expected, rtol=0.01)


def test_positive_feedback_has_a_negative_return_ratio():
    one = np.ones(3)
    t = bias_loop.loop_gain(*injections(1e-4 * one, -1e-3 * one, 0 * one, 1e-4 * one))
    assert np.allclose(t, -5.0, rtol=1e-12)


def test_phase_margin_of_an_integrator_and_a_pole():
    """T = K / (s (1 + s/p)) with K = 2 wc / sqrt(3), p = sqrt(3) wc: |T(j wc)| = 1 and the
    phase margin is 90 - atan(1 / sqrt(3)) = 60 degrees, crossing at 1 MHz."""
    wc = 2 * math.pi * 1e6
    s = 2j * np.pi * F
    t = (2 * wc / math.sqrt(3)) / (s * (1 + s / (math.sqrt(3) * wc)))
    out = bias_loop.margins(F, t)
    assert out["crossings"] == 1
    assert out["pm_deg"] == pytest.approx(60.0, abs=0.2)
    assert out["t_max"] == pytest.approx(abs(t[0]), rel=1e-12)


def test_phase_margin_of_a_slower_pole():
    """The same loop with p = wc / sqrt(3): 90 - 60 = 30 degrees."""
    wc = 2 * math.pi * 1e6
    s = 2j * np.pi * F
    t = (2 * wc * wc / math.sqrt(3)) / (s * (s + wc / math.sqrt(3)))
    assert abs(t[np.argmin(abs(F - 1e6))]) == pytest.approx(1.0, rel=0.01)
    assert bias_loop.margins(F, t)["pm_deg"] == pytest.approx(30.0, abs=0.2)


def test_gain_margin_where_the_loop_never_reaches_unity():
    """T = 0.1 w0^2 / (s^2 + 2 z w0 s + w0^2), z = 0.1: no crossing, a peak of 0.1 / (2 z
    sqrt(1 - z^2)) = 0.50252 at w0 sqrt(1 - 2 z^2), far above the DC value."""
    w0, z = 2 * math.pi * 5e6, 0.1
    f = np.logspace(1, 10, 9001)
    s = 2j * np.pi * f
    t = 0.1 * w0 ** 2 / (s ** 2 + 2 * z * w0 * s + w0 ** 2)
    out = bias_loop.margins(f, t)
    assert out["crossings"] == 0
    assert "pm_deg" not in out
    assert out["t_max"] == pytest.approx(0.50252, rel=1e-3)
    assert out["gm_db"] == pytest.approx(-20 * math.log10(0.50252), abs=0.01)
    assert out["f_max"] == pytest.approx(5e6 * math.sqrt(1 - 2 * z ** 2), rel=0.01)


def write_ac(path, f, vectors):
    """A wrdata file of an .ac: frequency, then real and imaginary part of each vector."""
    columns = [f] + [part for v in vectors for part in (np.real(v), np.imag(v))]
    path.write_text("\n".join(" ".join(f"{x:.12e}" for x in row) for row in zip(*columns)) + "\n")


def write_run(folder, loops):
    """The four records of a bias_loop run, in VECTORS' order: v(loopin), v(vbc), i(vloop), i(vgate)."""
    zero = np.zeros(len(F))
    for mode, y in loops.items():
        v_in, v_out, i_in, i_out = injections(*y)
        write_ac(folder / f"{mode}_vinj.txt", F, [v_in, v_out, zero, zero])
        write_ac(folder / f"{mode}_iinj.txt", F, [zero + 1, zero + 1, i_out, i_in])


def test_run_folder_gives_each_mode_and_a_phase_margin_only_where_it_crosses(tmp_path):
    """Awake: 0.04 at DC, no crossing. Power-down: 100 / ((1 + s/1e5)(1 + s/1e9)(1 + s 1e-10)),
    crossing near 1e7 rad/s with a phase margin just under 90 degrees."""
    one = np.ones(len(F))
    s = 2j * np.pi * F
    write_run(tmp_path, {"awake": (1e-4 * one, 4e-6 / (1 + s / 1e7), 0 * one, s * 1e-14),
                         "pd": (1e-4 * one, 1e-2 / (1 + s / 1e5) / (1 + s / 1e9), 0 * one, s * 1e-14)})
    f, loops = bias_loop.read_loops(tmp_path)
    out = bias_loop.figures(f, loops)
    assert out["awake_t_max"] == pytest.approx(0.04, rel=1e-3)
    assert out["awake_t_dc_phase_deg"] == pytest.approx(0, abs=1e-3)
    assert out["awake_crossings"] == 0 and "awake_pm_deg" not in out
    assert out["pd_t_max"] == pytest.approx(100, rel=1e-3)
    assert out["pd_crossings"] == 1
    w = np.logspace(6, 8, 200001)
    t = 100 / ((1 + 1j * w / 1e5) * (1 + 1j * w / 1e9) * (1 + 1j * w * 1e-10))
    at = np.argmin(abs(abs(t) - 1))
    assert out["pd_pm_deg"] == pytest.approx(180 + math.degrees(np.angle(t[at])), abs=0.05)
    assert 89 < out["pd_pm_deg"] < 90


def test_run_folder_with_a_missing_record_fails(tmp_path):
    one = np.ones(len(F))
    write_run(tmp_path, {"awake": (one, one, 0 * one, one), "pd": (one, one, 0 * one, one)})
    (tmp_path / "pd_iinj.txt").unlink()
    with pytest.raises(FileNotFoundError):
        bias_loop.read_loops(tmp_path)


def test_sweep_ending_above_unity_fails():
    s = 2j * np.pi * F
    with pytest.raises(ValueError, match="end of the sweep"):
        bias_loop.margins(F, 10 / (1 + s / 1e20))


def test_garbled_loop_gain_fails():
    with pytest.raises(ValueError, match="not a number"):
        bias_loop.margins(F[:3], np.array([0.1, np.nan, 0.01]))
    with pytest.raises(ValueError, match="rising sweep"):
        bias_loop.margins(F[:3][::-1], np.array([0.1, 0.1, 0.01]))
    with pytest.raises(ValueError, match="no signal"):
        bias_loop.loop_gain([0, 1], [1, 1], [1, 1], [1, 1])
    with pytest.raises(ValueError, match="unequal"):
        bias_loop.loop_gain([1, 1], [1], [1, 1], [1, 1])


def test_missing_or_ragged_ac_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bias_loop.read_ac(tmp_path / "awake_vinj.txt", 4)
    path = tmp_path / "ragged.txt"
    path.write_text("10 1 0 2 0\n20 1 0\n")
    with pytest.raises(ValueError, match="columns"):
        bias_loop.read_ac(path, 2)
    path.write_text("10 1 0 2 0\n20 nan 0 2 0\n")
    with pytest.raises(ValueError, match="not a number"):
        bias_loop.read_ac(path, 2)


def test_ac_file_reads_as_complex(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 1.0e+01 5.0e-01 -1.0e-01 2.0e+00 0.0e+00\n 1.0e+02 4.0e-01 -2.0e-01 2.0e+00 1.0e+00\n")
    f, (a, b) = bias_loop.read_ac(path, 2)
    assert list(f) == [10, 100]
    assert a[1] == pytest.approx(0.4 - 0.2j) and b[1] == pytest.approx(2 + 1j)


BIAS = """* before
.subckt nagsteer_bias VDD VSS IREF PD VBN VBC PDS
XMMC IREF VBC XM VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.3
XMM XM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=3
XMKRC PG VBC XKR VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.3
.ends nagsteer_bias
.subckt other IREF VBC
XMX IREF VBC 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""


def test_probe_goes_on_the_master_cascode_gate_only():
    text = bias_loop.probed_bias(BIAS)
    lines = text.splitlines()
    assert "XMMC IREF LOOPG XM VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.3" in lines
    assert "XMKRC PG VBC XKR VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.3" in lines
    assert "XMX IREF VBC 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1" in lines
    body = lines[lines.index(".subckt nagsteer_bias VDD VSS IREF PD VBN VBC PDS"):lines.index(".ends nagsteer_bias")]
    assert "Vloop LOOPIN VBC DC 0 AC {vinj}" in body
    assert "Vgate LOOPIN LOOPG 0" in body
    assert "Iloop 0 LOOPIN DC 0 AC {iinj}" in body


def test_bias_without_one_master_cascode_fails():
    with pytest.raises(ValueError, match="expected 1"):
        bias_loop.probed_bias(BIAS.replace("XMMC IREF VBC", "XMMC IREF PC"))
    with pytest.raises(ValueError, match="expected 1"):
        bias_loop.probed_bias(BIAS.replace("XMM XM IREF", "XMM IREF VBC"))
    with pytest.raises(ValueError, match="no subcircuit"):
        bias_loop.probed_bias(BIAS.replace("nagsteer_bias", "bias"))
