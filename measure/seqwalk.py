"""Weight walk made by the sequencer at transistor level"""
import os
import sys

import numpy as np

from measure import decks, waves

T_NAMES = [f"t{i}" for i in range(12)]
NAMES = ["clk", "ten", "pd", "ioutn", "ioutp"] + T_NAMES
ALL_ON = 13
UNKNOWN = -2
ILLEGAL = -1


def state_of(bits):
    """Walk state of T[11:0]: 0 all-off, i + 1 cell i alone, 13 all-on, -1 any other."""
    bits = [int(b) for b in bits]
    if not any(bits):
        return 0
    if all(bits):
        return ALL_ON
    if sum(bits) == 1:
        return bits.index(1) + 1
    return ILLEGAL


def states_at(t, t_bits, when, vdd):
    """State at each time; -2 where a bit is not within 10 % of a rail."""
    out = []
    for moment in when:
        levels = [np.interp(moment, t, v) / vdd for v in t_bits]
        if any(0.1 < x < 0.9 for x in levels):
            out.append(UNKNOWN)
        else:
            out.append(state_of([x > 0.5 for x in levels]))
    return out


def walk_misses(states):
    """States of a walk once started: leading all-off states, then 1, 2, ... 13, 0, 1, ... in turn.

    Returns the number of states out of turn, and the index of the first cell-0 state (None if the
    walk never starts, which counts as a miss).
    """
    start = next((i for i, s in enumerate(states) if s != 0), None)
    if start is None or states[start] != 1:
        return 1 + sum(1 for s in states if s not in (0, 1)), None
    misses = sum(1 for j, s in enumerate(states[start:]) if s != (j + 1) % (ALL_ON + 1))
    return misses, start


def measure(t, w, reference, vdd):
    """Figures of the walk record against the bench-driven walk levels.

    reference: 14 DC levels of vd, all-off, cells 0..11 alone, all-on. The record has TEST_EN
    rising once, a PD pulse, then a TEST_EN low pulse. Each state is read halfway to the next CLK
    edge; its level is the mean of vd over the last quarter before the next edge.
    """
    reference = np.asarray(reference, float)
    if len(reference) != ALL_ON + 1:
        raise ValueError(f"the reference walk holds {len(reference)} levels, expected 14")
    lsb = (reference[ALL_ON] - reference[0]) / 255
    if not lsb > 0:
        raise ValueError("the reference walk's all-on level is not above its all-off level")
    vd = w["ioutn"] - w["ioutp"]
    edges = waves.crossings(t, w["clk"], vdd / 2, rising=True)
    if len(edges) < 3:
        raise ValueError("the record holds fewer than three CLK edges")
    periods = np.append(np.diff(edges), edges[-1] - edges[-2])
    keep = edges + periods <= t[-1]
    edges, periods = edges[keep], periods[keep]
    ten_up = waves.crossings(t, w["ten"], vdd / 2, rising=True)
    ten_down = waves.crossings(t, w["ten"], vdd / 2, rising=False)
    pd_up = waves.crossings(t, w["pd"], vdd / 2, rising=True)
    pd_down = waves.crossings(t, w["pd"], vdd / 2, rising=False)
    if len(ten_up) != 2 or len(ten_down) != 1 or len(pd_up) != 1 or len(pd_down) != 1:
        raise ValueError("the record does not hold one TEST_EN rise, a PD pulse and a TEST_EN pulse")
    states = states_at(t, [w[n] for n in T_NAMES], edges + 0.5 * periods, vdd)
    misses = sum(1 for s in states if s in (UNKNOWN, ILLEGAL))

    # First walk: every state in turn, levels against the reference
    first = [i for i, e in enumerate(edges) if ten_up[0] < e < pd_up[0]]
    miss, start = walk_misses([states[i] for i in first])
    misses += miss
    errors = []
    if start is None or len(first) < start + ALL_ON + 1:
        misses += 1
    else:
        for j in range(ALL_ON + 1):
            i = first[start + j]
            level = waves.mean_over(t, vd, edges[i] + 0.75 * periods[i], edges[i] + periods[i])
            errors.append(abs(level - reference[(j + 1) % (ALL_ON + 1)]) / lsb)

    # PD mid-walk: all-off from the third edge of PD on, a new walk after it
    held = [s for e, p, s in zip(edges, periods, states) if pd_up[0] + 2 * p < e < pd_down[0]]
    misses += sum(1 for s in held if s != 0) + (0 if held else 1)
    after_pd = [s for e, s in zip(edges, states) if pd_down[0] < e < ten_down[0]]
    misses += walk_misses(after_pd)[0]

    # TEST_EN pulse mid-walk: back to all-off, then a new walk
    after_pulse = [s for e, s in zip(edges, states) if ten_down[0] < e]
    cleared = next((i for i, s in enumerate(after_pulse[:4]) if s == 0), None)
    if cleared is None:
        misses += 1
    else:
        misses += walk_misses(after_pulse[cleared:])[0]

    return {"seqwalk_error_lsb": float(max(errors)) if errors else float("nan"),
            "seqwalk_misses": misses, "seqwalk_states": len(errors), "seqwalk_lsb_mv": lsb * 1e3}


def simulate(name, folder):
    """Run one deck in the run folder; a failed simulation stops the bench."""
    path = folder / name
    path.write_text(decks.bench_deck(name, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], top=True))
    print(f"seqwalk: running {name}", flush=True)
    decks.run_ngspice(path, folder / (name + ".log"))


def main():
    folder = waves.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    simulate("seqwalk_ref.sp", folder)
    ref = waves.read_wrdata(folder / "seqwalk_ref.txt", ["ioutn", "ioutp"])
    reference = ref["ioutn"] - ref["ioutp"]
    simulate("seqwalk.sp", folder)
    w = waves.read_wrdata(folder / "seqwalk.txt", NAMES)
    t, *columns = waves.unique_times(w["scale"], *[w[n] for n in NAMES])
    figures = measure(t, dict(zip(NAMES, columns)), reference, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
