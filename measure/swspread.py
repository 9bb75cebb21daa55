"""Switching times of the switch core's cells at the major carry"""
import sys

import numpy as np

from measure import waves

BIT = [0, 1, 2, 3, 4, 5, 6, 6, 7, 7, 7, 7]
EDGES = (3e-9, 13e-9)
WINDOW = 5e-9


def switch_time(t, i_p, i_n, edge):
    """50 % point of the cell current's share on IOUTP."""
    total = i_p + i_n
    if np.any(np.abs(total) < 1e-12):
        raise ValueError("a cell carries no current")
    share = i_p / total
    span = (t >= edge) & (t <= edge + WINDOW)
    cross = np.concatenate([waves.crossings(t[span], share[span], 0.5, rising=r) for r in (True, False)])
    if len(cross) == 0:
        raise ValueError(f"a cell does not switch after {edge:g}")
    return float(cross.min())


def spread(t, currents):
    """Each cell's delay from the drivers' common edge, per carry direction, and the spread of the
    cells whose ports carry the full load (bits 2..7; bits 0 and 1 carry 1/4 and 1/2 by design)."""
    delays = {}
    for direction, edge in zip(("up", "down"), EDGES):
        delays[direction] = [switch_time(t, *currents[k], edge) - edge for k in range(12)]
    spreads = {d: max(v[2:]) - min(v[2:]) for d, v in delays.items()}
    return delays, spreads


def main():
    names = [f"i{s}{k}" for k in range(12) for s in "pn"]
    w = waves.read_wrdata(waves.run_dir() / "swspread.txt", names)
    t, *cols = waves.unique_times(w["scale"], *[w[n] for n in names])
    w = dict(zip(names, cols))
    currents = [(w[f"ip{k}"], w[f"in{k}"]) for k in range(12)]
    delays, spreads = spread(t, currents)
    for direction, values in delays.items():
        for k, d in enumerate(values):
            print(f"delay_{direction}_c{k}_ps = {d * 1e12:.4g}")
        print(f"spread_{direction}_ps = {spreads[direction] * 1e12:.4g}")
    print(f"cell_spread_ps = {max(spreads.values()) * 1e12:.4g}")


if __name__ == "__main__":
    sys.exit(main())
