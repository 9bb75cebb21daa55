"""Wake-up time, excursion and release order"""
import os
import sys

import numpy as np

from measure import settle, waves

RUNS = ("start", "end", "edge")
CODES = ("255", "0")


def excursion(t, vd, t_from, final):
    """Largest distance of vd outside the band between 0 and final, from t_from on; 0 if none.

    In power-down vd = 0, so a wake-up that moves straight to its code stays inside the band.
    """
    after = t >= t_from
    low, high = min(0.0, final), max(0.0, final)
    v = vd[after]
    return float(max((v - high).max(initial=0.0), (low - v).max(initial=0.0), 0.0))


def dip(t, v, t_from, floor):
    """Largest drop of one output below floor, its full-scale level, from t_from on; 0 if none."""
    return float(max((floor - v[t >= t_from]).max(initial=0.0), 0.0))


def release_margin(t, wakeb, latches, t_from, vdd):
    """Time from the last latch output reaching its new level to WAKEB rising, both after t_from.

    Positive when the switches leave power-down only once the latches hold the code taken after
    PD fell. None when WAKEB never rises after PD falls (no wake pulse), so that no margin is
    printed and its row fails; fails if a latch output never moves.
    """
    rise = [x for x in waves.crossings(t, wakeb, vdd / 2, rising=True) if x > t_from]
    if not rise:
        return None
    moved = []
    for q in latches:
        edges = [x for x in np.concatenate([waves.crossings(t, q, vdd / 2, rising=True),
                                            waves.crossings(t, q, vdd / 2, rising=False)]) if x > t_from]
        if not edges:
            raise ValueError("a latch output never takes the new code after PD falls")
        moved.append(max(edges))
    return float(rise[0] - max(moved))


def measure(finals, runs, vdd):
    """Figures of the wake-up runs.

    finals: {code: (vp, vn)}, each output's level at the awake operating point of that code.
    runs: {name: (t, pd, {code: (vp, vn, wakeb, latches)})}, PD falling once in each run.
    Per run and code: t_wake (last time |vd - final| > 0.5 LSB, from PD's 50 % fall), the
    excursion of vd outside the band between 0 and final, each output's dip below its full-scale
    level (its lower awake level of the two codes), and the release margin. The summary figures are the worst over every run and code.
    """
    vd_final = {code: vn - vp for code, (vp, vn) in finals.items()}
    lsb = (vd_final["255"] - vd_final["0"]) / 255
    if not lsb > 0:
        raise ValueError("the awake level of code 255 is not above that of code 0")
    floor_p = min(vp for vp, vn in finals.values())
    floor_n = min(vn for vp, vn in finals.values())
    out = {}
    for name, (t, pd, macros) in runs.items():
        fall = waves.crossings(t, pd, vdd / 2, rising=False)
        if len(fall) != 1:
            raise ValueError(f"run {name}: PD falls {len(fall)} times")
        for code in CODES:
            vp, vn, wakeb, latches = macros[code]
            vd = vn - vp
            final = vd_final[code]
            if abs(vd[-1] - final) > 0.5 * lsb:
                raise ValueError(f"run {name}, code {code}: still {abs(vd[-1] - final) / lsb:.2f} LSB off at the end")
            key = f"{name}_{code}"
            out[f"t_wake_{key}_ns"] = settle.settle_time(t, vd, fall[0], t[-1], final, 0.5 * lsb) * 1e9
            out[f"excursion_{key}_mv"] = excursion(t, vd, fall[0], final) * 1e3
            out[f"dip_ioutp_{key}_mv"] = dip(t, vp, fall[0], floor_p) * 1e3
            out[f"dip_ioutn_{key}_mv"] = dip(t, vn, fall[0], floor_n) * 1e3
            margin = release_margin(t, wakeb, latches, fall[0], vdd)
            if margin is not None:
                out[f"release_{key}_ns"] = margin * 1e9
    keys = [f"{name}_{code}" for name in runs for code in CODES]
    out["t_wake_ns"] = max(out[f"t_wake_{k}_ns"] for k in keys)
    out["wake_excursion_mv"] = max(out[f"excursion_{k}_mv"] for k in keys)
    out["wake_dip_ioutp_mv"] = max(out[f"dip_ioutp_{k}_mv"] for k in keys)
    out["wake_dip_ioutn_mv"] = max(out[f"dip_ioutn_{k}_mv"] for k in keys)
    if all(f"release_{k}_ns" in out for k in keys):
        out["wake_release_ns"] = min(out[f"release_{k}_ns"] for k in keys)
    out["wake_lsb_mv"] = lsb * 1e3
    return out


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    d = waves.run_dir()
    f = waves.read_wrdata(d / "wake_final.txt", ["an", "ap", "bn", "bp"])
    finals = {"255": (float(f["ap"][0]), float(f["an"][0])), "0": (float(f["bp"][0]), float(f["bn"][0]))}
    names = (["pd", "an", "ap", "bn", "bp", "wa", "wb"] + [f"qa{b}" for b in range(8)]
             + [f"qb{b}" for b in range(8)])
    runs = {}
    for name in RUNS:
        w = waves.read_wrdata(d / f"wake_{name}.txt", names)
        t, *cols = waves.unique_times(w["scale"], *[w[n] for n in names])
        v = dict(zip(names, cols))
        macros = {"255": (v["ap"], v["an"], v["wa"], [v[f"qa{b}"] for b in range(8)]),
                  "0": (v["bp"], v["bn"], v["wb"], [v[f"qb{b}"] for b in range(8)])}
        runs[name] = (t, v["pd"], macros)
    for name, value in measure(finals, runs, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
