"""Runs of the real-number model on Icarus"""
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import glitch, sfdr

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "nagsteer_model.sv", ROOT / "model" / "nagsteer_model_tb.sv"]
PERIOD = 10e-9
RECORD_CLOCKS = 2048
TONE_BIN = 389
LEAD_CLOCKS = 4
GLITCH_CODES = [0, 0, 255, 255, 127, 127, 128, 128, 127, 127]
PD_FALL = 37.5e-9
WAKE_CLOCKS = 16
TEST_STEPS = (10e-9, 60e-9)
TEST_CLOCKS = 12


def compile_model(folder):
    folder = Path(folder)
    binary = folder / "nagsteer_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()}")
    return binary


def run_model(folder, binary, params, codes, name, samples=False, sample_ps=1, pins=None):
    """Run the bench on a code list, and pin changes (time in s, PD, TEST_EN, T) if given; return
    the events file and, if asked, the samples file (the outputs every sample_ps, the model's own step)."""
    folder = Path(folder)
    codes_path = folder / f"{name}.codes"
    codes_path.write_text("\n".join(str(int(c)) for c in codes) + "\n")
    events = folder / f"{name}.events"
    args = ["vvp", "-n", str(binary), f"+codes={codes_path}", f"+events={events}"]
    if pins is not None:
        pins_path = folder / f"{name}.pins"
        pins_path.write_text("".join(f"{when * 1e12:.3f} {pd:d} {test:d} {t:d}\n" for when, pd, test, t in pins))
        args.append(f"+pins={pins_path}")
    if not samples:
        # the events carry the waveform exactly; the outputs' own step only sets the ports' refresh
        args.append("+step_ps=1000")
    if params is not None:
        args.append(f"+params={params}")
    if samples:
        args += [f"+samples={folder / (name + '.samples')}", f"+sample_ps={sample_ps:g}", f"+step_ps={sample_ps:g}"]
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(args, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    if done.returncode != 0 or re.search(r"(?i)fatal|error", text) or "$finish called" not in text:
        raise RuntimeError(f"the model run {name} failed (exit code {done.returncode}); see {folder / (name + '.log')}")
    return events, folder / f"{name}.samples"


def read_columns(path, count):
    """Whitespace columns of numbers; a ragged or non-number line fails."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: the model wrote nothing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != count:
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {count}")
        rows.append([float(w) for w in words])
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value that is not a number")
    return data


def tone_codes(clocks=RECORD_CLOCKS, bin_=TONE_BIN):
    """Full-scale coherent sine, one code a clock."""
    n = np.arange(clocks)
    return np.clip(np.round(127.5 + 127.5 * np.sin(2 * np.pi * bin_ * n / clocks)), 0, 255).astype(int)


def event_steps(events, start, record):
    """Steps and jumps of vd = v(IOUTN) - v(IOUTP) in [start, start + record) from the model's events.

    Each event gives both outputs' settled levels and time constants after it, and the jump that
    the switches' charge gave each output; a step or jump on one output settles with that
    output's time constant from then on. Returns times, step amplitudes, jump heights, taus.
    """
    data = np.asarray(events, float)
    if data.ndim != 2 or data.shape[1] != 7:
        raise ValueError("model events need 7 columns: time, levels, time constants and jumps of both outputs")
    t = data[1:, 0] * 1e-12
    steps_p, steps_n = np.diff(data[:, 1]), np.diff(data[:, 2])
    tau_p, tau_n = data[1:, 3], data[1:, 4]
    jump_p, jump_n = data[1:, 5], data[1:, 6]
    inside = (t >= start) & (t < start + record)
    times = np.concatenate([t[inside], t[inside]]) - start
    steps = np.concatenate([steps_n[inside], -steps_p[inside]])
    jumps = np.concatenate([jump_n[inside], -jump_p[inside]])
    taus = np.concatenate([tau_n[inside], tau_p[inside]])
    keep = (steps != 0) | (jumps != 0)
    return times[keep], steps[keep], jumps[keep], taus[keep]


def tone_sfdr(events, clocks=RECORD_CLOCKS, bin_=TONE_BIN, lead=LEAD_CLOCKS, period=PERIOD):
    """SFDR (dBc) of vd over one coherent record that starts at clock edge `lead`, DC excluded, to fs/2."""
    record = clocks * period
    times, steps, jumps, taus = event_steps(events, lead * period, record)
    if len(times) == 0:
        raise ValueError("the model's output never moved")
    x = (sfdr.step_coefficients(times, steps, record, clocks // 2, taus)
         + sfdr.step_coefficients(times, jumps, record, clocks // 2, taus, pulse=True))
    value, spur = sfdr.sfdr_db(np.abs(x), bin_)
    return value, spur


def tone(folder, binary, params):
    """Run the model on the tone: the record's codes follow `lead` clocks of its own tail."""
    codes = tone_codes()
    sequence = np.concatenate([codes[-LEAD_CLOCKS:], codes, codes[:2]])
    events, _ = run_model(folder, binary, params, sequence, "tone")
    return tone_sfdr(read_columns(events, 7))


def model_glitch(folder, binary, params):
    """The model's major-carry glitch by the glitch bench's own measure."""
    _, samples = run_model(folder, binary, params, GLITCH_CODES, "glitch", samples=True)
    data = read_columns(samples, 3)
    t, vp, vn = data[:, 0] * 1e-12, data[:, 1], data[:, 2]
    edges = np.arange(len(GLITCH_CODES)) * PERIOD
    return glitch.measure(t, vn - vp, edges, GLITCH_CODES, PERIOD)


def static_linearity(folder, binary, params):
    """DNL and INL (LSB, endpoint line) of the model's settled vd over the 256 codes."""
    codes = [0] + list(range(256))
    _, samples = run_model(folder, binary, params, codes, "ramp", samples=True, sample_ps=50)
    data = read_columns(samples, 3)
    t = data[:, 0] * 1e-12
    ends = (np.arange(1, len(codes)) + 1) * PERIOD - 100e-12
    vd = np.interp(ends, t, data[:, 2]) - np.interp(ends, t, data[:, 1])
    lsb = (vd[-1] - vd[0]) / 255
    if not lsb > 0:
        raise ValueError(f"the model's vd does not rise with code: {vd[0]:g} V at 0, {vd[-1]:g} V at 255")
    inl = (vd - vd[0]) / lsb - np.arange(256)
    dnl = np.diff(vd) / lsb - 1
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def wake(folder, binary, params):
    """The model waking at code 255: PD high from the start, falling in the CLK low phase.
    Returns time, vd and PD's fall."""
    pins = [(0.0, 1, 0, 0), (PD_FALL, 0, 0, 0)]
    _, samples = run_model(folder, binary, params, [255] * WAKE_CLOCKS, "wake", samples=True, sample_ps=10,
                           pins=pins)
    data = read_columns(samples, 3)
    return data[:, 0] * 1e-12, data[:, 2] - data[:, 1], PD_FALL


def test_steps(folder, binary, params):
    """The model in test mode from all-off to all-on and back. Returns time, vd and the two T edges."""
    pins = [(0.0, 0, 1, 0), (TEST_STEPS[0], 0, 1, 4095), (TEST_STEPS[1], 0, 1, 0)]
    _, samples = run_model(folder, binary, params, [0] * TEST_CLOCKS, "test", samples=True, sample_ps=10,
                           pins=pins)
    data = read_columns(samples, 3)
    return data[:, 0] * 1e-12, data[:, 2] - data[:, 1], np.array(TEST_STEPS)
