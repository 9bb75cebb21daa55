"""Read what the benches write with ngspice's wrdata, and find clock edges and codes in it."""
import os
from pathlib import Path

import numpy as np


def run_dir():
    """The bench's run folder: $SIGNOFF_DIR under signoff, else the working folder."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def read_wrdata(path, names):
    """Columns of a wrdata file written with `set wr_singlescale`: the scale, then one column per vector.

    names: the vectors in the order they were written. Returns {'scale': ..., name: ...}.
    Fails on a missing file, a ragged line or a non-number: a check that can't read its data fails.
    """
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: the bench wrote no data")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names) + 1:
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {len(names) + 1}")
        rows.append([float(w) for w in words])
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    out = {"scale": data[:, 0]}
    out.update({name: data[:, i + 1] for i, name in enumerate(names)})
    return out


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def value_at(t, v, when):
    return np.interp(when, t, v)


def unique_times(t, *vs):
    """ngspice may write a time point twice at a breakpoint; keep the last of each."""
    t = np.asarray(t, float)
    keep = np.append(np.diff(t) > 0, True)
    return (t[keep], *[np.asarray(v, float)[keep] for v in vs])


def mean_over(t, v, t0, t1):
    """Exact time-mean of the piecewise-linear waveform over [t0, t1]."""
    return integral(t, v, t0, t1) / (t1 - t0)


def integral(t, v, t0, t1):
    """Exact integral of the piecewise-linear waveform over [t0, t1]."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise ValueError(f"window [{t0:g}, {t1:g}] outside the record [{t[0]:g}, {t[-1]:g}]")
    inner = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inner], [t1]])
    vv = np.concatenate([[np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]])
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2)


def codes_at_edges(t, clk, bits, vdd):
    """Rising CLK edges (50 %) and the code on D[7:0] at each edge, read from the saved waves."""
    edges = crossings(t, clk, vdd / 2, rising=True)
    codes = np.zeros(len(edges), int)
    for b, d in enumerate(bits):
        codes += (np.interp(edges, t, d) > vdd / 2).astype(int) << b
    return edges, codes
