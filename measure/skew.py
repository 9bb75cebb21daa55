"""Skew bench post: each bit's CLK -> output delay in both directions and each tail's dip.

For the edge at t_e where bit b alone changes, the step is taken from dv(t) = vd(t) - vd(t - T)
over [t_e, t_e + T]: the clock feedthrough repeats every period with the code steady, so it
cancels, and what is left is the bit's own step. Its delay is the 50 % crossing of dv's settled
value (the mean over the last 2 ns of the period), from the CLK edge. The effective skew of the
major carry is bit 7's delay against the weight-averaged delay of bits 0..6, in the opposite
direction (127 -> 128 moves bit 7 up and bits 0..6 down).
The tail dip of cell k is max(v_Ck(t - T) - v_Ck(t)) over the period after its bit's edges.
"""
import os
import sys

import numpy as np

from measure import waves

CELLS = {0: [0], 1: [1], 2: [2], 3: [3], 4: [4], 5: [5], 6: [6, 7], 7: [8, 9, 10, 11]}


def bit_delay(t, vd, t_edge, period):
    grid = np.linspace(t_edge, t_edge + period, 20001)
    dv = np.interp(grid, t, vd) - np.interp(grid - period, t, vd)
    final = dv[grid > t_edge + period - 2e-9].mean()
    cross = waves.crossings(grid, dv * np.sign(final), abs(final) / 2, rising=True)
    if len(cross) == 0:
        raise ValueError(f"no step at {t_edge:g}")
    return float(cross[0] - t_edge)


def tail_dip(t, vc, t_edge, period):
    grid = np.linspace(t_edge, t_edge + period, 20001)
    return float(np.max(np.interp(grid - period, t, vc) - np.interp(grid, t, vc)))


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    names = ["clk", "ioutn", "ioutp"] + [f"d{b}" for b in range(8)] + [f"c{k}" for k in range(12)]
    w = waves.read_wrdata(waves.run_dir() / "skew.txt", names)
    cols = waves.unique_times(w["scale"], *[w[n] for n in names])
    t, wv = cols[0], dict(zip(names, cols[1:]))
    edges, codes = waves.codes_at_edges(t, wv["clk"], [wv[f"d{b}"] for b in range(8)], vdd)
    period = float(np.median(np.diff(edges)))
    vd = wv["ioutn"] - wv["ioutp"]
    up, down, dips = {}, {}, []
    for b in range(8):
        i_up = [i for i in range(1, len(codes)) if codes[i - 1] == 0 and codes[i] == 1 << b][0]
        i_dn = [i for i in range(1, len(codes)) if codes[i - 1] == 1 << b and codes[i] == 0][0]
        up[b] = bit_delay(t, vd, edges[i_up], period)
        down[b] = bit_delay(t, vd, edges[i_dn], period)
        for k in CELLS[b]:
            dip = max(tail_dip(t, wv[f"c{k}"], edges[i], period) for i in (i_up, i_dn))
            dips.append(dip)
            print(f"dip_c{k}_mv = {dip * 1e3:.4g}")
        print(f"delay_up_b{b}_ps = {up[b] * 1e12:.5g}")
        print(f"delay_down_b{b}_ps = {down[b] * 1e12:.5g}")
    weights = np.array([2.0 ** b for b in range(7)])
    mean_up = float(np.dot(weights, [up[b] for b in range(7)]) / weights.sum())
    mean_down = float(np.dot(weights, [down[b] for b in range(7)]) / weights.sum())
    print(f"skew_carry_up_ps = {(up[7] - mean_down) * 1e12:.4g}")     # 127 -> 128
    print(f"skew_carry_down_ps = {(down[7] - mean_up) * 1e12:.4g}")   # 128 -> 127
    print(f"spread_up_ps = {(max(up.values()) - min(up.values())) * 1e12:.4g}")
    print(f"spread_down_ps = {(max(down.values()) - min(down.values())) * 1e12:.4g}")
    print(f"dip_max_mv = {max(dips) * 1e3:.4g}")


if __name__ == "__main__":
    sys.exit(main())
