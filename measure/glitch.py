"""Major-carry glitch energy"""
import sys

import numpy as np

from measure import waves

WINDOW = 10e-9


def latency(t, vd, t_edge, period):
    """50 % crossing of a full-scale step after its clock edge t_edge, measured from t_edge."""
    before = waves.mean_over(t, vd, t_edge - period, t_edge)
    after = waves.mean_over(t, vd, t_edge + period, t_edge + 2 * period)
    mid = (before + after) / 2
    span = (t >= t_edge) & (t <= t_edge + period)
    cross = waves.crossings(t[span], vd[span], mid, rising=after > before)
    if len(cross) == 0:
        raise ValueError("the full-scale step never crosses its 50 % level")
    return float(cross[0] - t_edge)


def glitch_area(t, vd, t_c, t_lat, period, window=WINDOW):
    """Net area (V.s) of vd's deviation from its settled step at the clock edge t_c."""
    before = waves.mean_over(t, vd, t_c - period, t_c)
    after = waves.mean_over(t, vd, t_c + period, t_c + 2 * period)
    t_step = t_c + t_lat
    total = waves.integral(t, vd, t_c, t_c + window)
    settled = before * (t_step - t_c) + after * (t_c + window - t_step)
    return total - settled


def worst(areas):
    """The larger magnitude, in either order of the arguments."""
    return max(abs(a) for a in areas)


def measure(t, vd, edges, codes, period):
    """glitch figures from the waves, edges and codes of the glitch bench.

    Codes 0 -> 255 -> 127 -> 128 -> 127, each held two clock periods. t_lat is the 50 % crossing
    of the 0 -> 255 step after its clock edge. For each 127/128 edge at t_c the settled step is
        s(t) = mean of vd over the period before t_c,                       t <  t_c + t_lat
        s(t) = mean of vd over the second period after t_c, [t_c+T, t_c+2T], t >= t_c + t_lat
    and A = integral of (vd - s) over [t_c, t_c + 10 ns]. glitch_pvs = max(|A_up|, |A_down|).
    """
    k255 = [i for i in range(1, len(codes)) if codes[i - 1] == 0 and codes[i] == 255]
    ups = [i for i in range(1, len(codes)) if codes[i - 1] == 127 and codes[i] == 128]
    downs = [i for i in range(1, len(codes)) if codes[i - 1] == 128 and codes[i] == 127]
    if not (k255 and ups and downs):
        raise ValueError(f"the code sequence lacks 0->255, 127->128 or 128->127: {list(codes)}")
    t_lat = latency(t, vd, edges[k255[0]], period)
    a_up = glitch_area(t, vd, edges[ups[0]], t_lat, period)
    a_down = glitch_area(t, vd, edges[downs[0]], t_lat, period)
    return {"glitch_pvs": worst([a_up, a_down]) * 1e12, "glitch_up_pvs": a_up * 1e12,
            "glitch_down_pvs": a_down * 1e12, "t_lat_ns": t_lat * 1e9}


def main():
    import os
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    w = waves.read_wrdata(waves.run_dir() / "glitch.txt", ["clk", "ioutn", "ioutp"] + [f"d{b}" for b in range(8)])
    t, clk, vn, vp, *bits = waves.unique_times(w["scale"], w["clk"], w["ioutn"], w["ioutp"], *[w[f"d{b}"] for b in range(8)])
    edges, codes = waves.codes_at_edges(t, clk, bits, vdd)
    period = float(np.median(np.diff(edges)))
    for name, value in measure(t, vn - vp, edges, codes, period).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
