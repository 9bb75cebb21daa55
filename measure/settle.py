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


def measure(t, vd, edges, codes, period, finals, hold=3):
    """Settling figures of the 0 -> 255 -> 0 steps, each held `hold` periods.

    finals: {"up": vd at code 255, "down": vd at code 0}, from awake operating points. t_settle =
    last time |vd - final| > 0.5 LSB, from the clock edge; the larger direction. LSB = (vd(255) -
    vd(0)) / 255 from the two finals. The mean of vd over the last period of each hold is printed
    against its final, so a slow tail that a late mean would absorb shows.
    """
    ups = [i for i in range(1, len(codes)) if codes[i - 1] == 0 and codes[i] == 255]
    downs = [i for i in range(1, len(codes)) if codes[i - 1] == 255 and codes[i] == 0]
    if not (ups and downs):
        raise ValueError(f"the code sequence lacks 0->255 or 255->0: {list(codes)}")
    res = {}
    lsb = (finals["up"] - finals["down"]) / 255
    if not lsb > 0:
        raise ValueError("the final of code 255 is not above that of code 0")
    for name, i in (("up", ups[0]), ("down", downs[0])):
        t_end = edges[i] + hold * period
        res[f"hold_gap_{name}_lsb"] = (waves.mean_over(t, vd, t_end - period, t_end) - finals[name]) / lsb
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
    finals = {}
    for name, code in (("up", 255), ("down", 0)):
        dc = waves.read_wrdata(waves.run_dir() / f"settle_{code}.txt", ["ioutn", "ioutp"])
        finals[name] = float(dc["ioutn"][0] - dc["ioutp"][0])
    for name, value in measure(t, vn - vp, edges, codes, period, finals).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
