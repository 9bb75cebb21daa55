"""Full-scale settling"""
import os
import sys

import numpy as np

from measure import waves


def settle_time(t, vd, t_edge, t_end, final, band):
    """Last time in [t_edge, t_end] that |vd - final| exceeds band, from t_edge (0 if never)."""
    span = (t >= t_edge) & (t <= t_end)
    tt, err = t[span], np.abs(vd[span] - final)
    out = np.nonzero(err > band)[0]
    if len(out) == 0:
        return 0.0
    i = out[-1]
    if i + 1 < len(tt):  # interpolate the exit from the band
        e0, e1 = err[i], err[i + 1]
        return float(tt[i] + (e0 - band) / (e0 - e1) * (tt[i + 1] - tt[i]) - t_edge)
    return float(tt[i] - t_edge)


def measure(t, vd, edges, codes, period, hold=3):
    """Settling figures of the 0 -> 255 -> 0 steps, each held `hold` periods.

    final = mean of vd over the last period of the hold; t_settle = last time |vd - final| >
    0.5 LSB, from the clock edge; the larger direction. LSB = (vd(255) - vd(0)) / 255 from the
    two finals of the same run.
    """
    ups = [i for i in range(1, len(codes)) if codes[i - 1] == 0 and codes[i] == 255]
    downs = [i for i in range(1, len(codes)) if codes[i - 1] == 255 and codes[i] == 0]
    if not (ups and downs):
        raise ValueError(f"the code sequence lacks 0->255 or 255->0: {list(codes)}")
    res = {}
    finals = {}
    for name, i in (("up", ups[0]), ("down", downs[0])):
        t_end = edges[i] + hold * period
        finals[name] = waves.mean_over(t, vd, t_end - period, t_end)
    lsb = (finals["up"] - finals["down"]) / 255
    for name, i in (("up", ups[0]), ("down", downs[0])):
        t_end = edges[i] + hold * period
        res[f"t_settle_{name}_ns"] = settle_time(t, vd, edges[i], t_end, finals[name], 0.5 * abs(lsb)) * 1e9
    res["t_settle_ns"] = max(res["t_settle_up_ns"], res["t_settle_down_ns"])
    res["lsb_mv"] = lsb * 1e3
    return res


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    w = waves.read_wrdata(waves.run_dir() / "settle.txt", ["clk", "ioutn", "ioutp"] + [f"d{b}" for b in range(8)])
    t, clk, vn, vp, *bits = waves.unique_times(w["scale"], w["clk"], w["ioutn"], w["ioutp"], *[w[f"d{b}"] for b in range(8)])
    edges, codes = waves.codes_at_edges(t, clk, bits, vdd)
    period = float(np.median(np.diff(edges)))
    for name, value in measure(t, vn - vp, edges, codes, period).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
