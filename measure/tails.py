"""Tail dips at the major carry and at test-mode steps, and test-mode settling"""
import os
import sys

import numpy as np

from measure import skew, waves

SETTLE = 9.7e-9
MERGE = 0.5e-9
BEFORE = 1e-9
STATES = ("off", "on", "c6", "c7", "service")


def events(t, ten, bits, vdd):
    """Times where TEST_EN or a T pin crosses half VDD, those within MERGE of an earlier one merged."""
    times = []
    for wave in [ten, *bits]:
        for rising in (True, False):
            times.extend(waves.crossings(t, wave, vdd / 2, rising=rising))
    out = []
    for x in sorted(times):
        if not out or x - out[-1] > MERGE:
            out.append(float(x))
    return out


def state_after(t, ten, t0, t6, t7, when, vdd):
    """Name of the state the pins hold at `when`: service, all-off, all-on, cell 6 or cell 7 alone."""
    level = {name: np.interp(when, t, wave) > vdd / 2 for name, wave in
             (("ten", ten), ("t0", t0), ("t6", t6), ("t7", t7))}
    if not level["ten"]:
        return "service"
    pattern = (level["t0"], level["t6"], level["t7"])
    names = {(False, False, False): "off", (True, True, True): "on", (False, True, False): "c6",
             (False, False, True): "c7"}
    if pattern not in names:
        raise ValueError(f"T pins at {when:g} s hold no state of the bench: t0, t6, t7 = {pattern}")
    return names[pattern]


def step_dip(t, tail, t_step, span):
    """Largest drop of a tail below its mean over BEFORE ahead of a step, over span after it.

    Test-mode steps follow each other within a period, so the level one period earlier may
    itself be a transient: the reference is the level just before the step.
    """
    level = waves.mean_over(t, tail, t_step - BEFORE, t_step)
    grid = np.linspace(t_step, t_step + span, 20001)
    return float(max(np.max(level - np.interp(grid, t, tail)), 0.0))


def measure(t, vd, tails, codes_edges, ten, t0, t6, t7, levels, vdd, period):
    """Figures of the tails bench.

    tails: the twelve tail voltages; codes_edges: (edges, codes) of the service part; levels: the
    DC level of vd in each state (off, on, c6, c7, service). Dips are each tail's drop below its
    own level one period earlier at the carry (skew.tail_dip), and below its level just before a
    test-mode step over the period after it (step_dip); a test-mode state is read SETTLE after its step,
    10 ns after the CLK edge that launched it.
    """
    if len(tails) != 12:
        raise ValueError(f"expected 12 tails, got {len(tails)}")
    missing = [name for name in STATES if name not in levels]
    if missing:
        raise ValueError(f"no DC level for {', '.join(missing)}")
    lsb = (levels["on"] - levels["off"]) / 255
    if not lsb > 0:
        raise ValueError("the all-on level is not above the all-off level")
    edges, codes = codes_edges
    carry = [edges[i] for i in range(1, len(codes)) if {codes[i - 1], codes[i]} == {127, 128}]
    if len(carry) < 2:
        raise ValueError(f"the service part lacks 127 -> 128 and back: codes {list(codes)}")
    steps = events(t, ten, [t0, t6, t7], vdd)
    if len(steps) < 2:
        raise ValueError("the record holds fewer than two test-mode steps")
    out = {}
    for j, t_edge in enumerate(carry[:2]):
        out[f"dip_carry{j}_mv"] = max(skew.tail_dip(t, tail, t_edge, period) for tail in tails) * 1e3
    errors, dips = [], []
    for j, t_step in enumerate(steps):
        name = f"{j}_{state_after(t, ten, t0, t6, t7, t_step + 1e-9, vdd)}"
        dip = max(step_dip(t, tail, t_step, period) for tail in tails)
        read = t_step + SETTLE
        if read > t[-1]:
            raise ValueError(f"step {name} ends after the record")
        error = abs(np.interp(read, t, vd) - levels[name.split("_", 1)[1]]) / lsb
        out[f"dip_step{name}_mv"] = dip * 1e3
        out[f"error_step{name}_lsb"] = error
        dips.append(dip)
        errors.append(error)
    out["dip_carry_mv"] = max(out["dip_carry0_mv"], out["dip_carry1_mv"])
    out["dip_test_mv"] = max(dips) * 1e3
    out["dip_max_mv"] = max(out["dip_carry_mv"], out["dip_test_mv"])
    out["test_settle_lsb"] = max(errors)
    out["test_lsb_mv"] = lsb * 1e3
    return out


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    d = waves.run_dir()
    names = ["clk", "ten", "ioutn", "ioutp", "t0", "t6", "t7", "d0", "d7"] + [f"c{k}" for k in range(12)]
    print("tails: reading tails.txt")
    w = waves.read_wrdata(d / "tails.txt", names)
    cols = waves.unique_times(w["scale"], *[w[n] for n in names])
    t, v = cols[0], dict(zip(names, cols[1:]))
    if not all(np.all(np.isfinite(c)) for c in cols):
        raise ValueError("tails.txt holds a value that is not a number")
    levels = {}
    for state in STATES:
        name = "127" if state == "service" else state
        dc = waves.read_wrdata(d / f"tails_{name}.txt", ["ioutn", "ioutp"])
        levels[state] = float(dc["ioutn"][0] - dc["ioutp"][0])
    bits = [v["d0"]] * 7 + [v["d7"]]
    codes_edges = waves.codes_at_edges(t, v["clk"], bits, vdd)
    period = float(np.median(np.diff(codes_edges[0])))
    figures = measure(t, v["ioutn"] - v["ioutp"], [v[f"c{k}"] for k in range(12)], codes_edges,
                      v["ten"], v["t0"], v["t6"], v["t7"], levels, vdd, period)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
