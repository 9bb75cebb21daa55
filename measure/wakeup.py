"""Wake-up time and excursion"""
import os
import sys

import numpy as np

from measure import settle, waves


def peak(t, vd, t_from, final):
    """Largest |vd - final| from t_from to the end, the value at t_from included."""
    after = t > t_from
    error = np.abs(np.append(np.interp(t_from, t, vd), vd[after]) - final)
    return float(error.max())


def overshoot(t, vd, t_from, final):
    """Largest excursion of vd beyond final, away from its value at t_from; 0 if none."""
    start = np.interp(t_from, t, vd)
    away = np.sign(final - start) * (vd[t > t_from] - final)
    return float(max(away.max(initial=0.0), 0.0))


def measure(finals, runs, vdd):
    """finals: (vd255, vd0); runs: {name: (t, pd, vd255, vd0)}.

    Codes 255 (macro xa) and 0 (macro xb); final = each one's awake operating point (CLK held high,
    PD low), never the end of the run. LSB = (final(255) - final(0)) / 255. For each run (PD falling
    in the CLK low phase, and just after a rising edge), t_wake = last time |vd - final| > 0.5 LSB,
    from PD's 50 % fall. t_wake_ns = the largest of the four. The peak is the largest |vd - final|
    from PD's fall to the end of the run: at least |final| (vd is 0 in power-down), more where the
    tails recharge from the outputs. The overshoot is the largest excursion beyond final on the far
    side from vd at PD's fall (0 if none). wake_peak_mv and wake_overshoot_mv are the largest of four.
    """
    lsb = (finals[0] - finals[1]) / 255
    out = {}
    peaks = {}
    overshoots = {}
    for name, (t, pd, va, vb) in runs.items():
        fall = waves.crossings(t, pd, vdd / 2, rising=False)
        if len(fall) != 1:
            raise ValueError(f"run {name}: PD falls {len(fall)} times")
        for code, vd, final in (("255", va, finals[0]), ("0", vb, finals[1])):
            out[f"t_wake_{name}_{code}_ns"] = settle.settle_time(t, vd, fall[0], t[-1], final, 0.5 * abs(lsb)) * 1e9
            peaks[f"wake_peak_{name}_{code}_mv"] = peak(t, vd, fall[0], final) * 1e3
            overshoots[f"wake_overshoot_{name}_{code}_mv"] = overshoot(t, vd, fall[0], final) * 1e3
            if abs(vd[-1] - final) > 0.5 * abs(lsb):
                raise ValueError(f"run {name}, code {code}: still {abs(vd[-1] - final) / abs(lsb):.2f} LSB off at the end")
    out["t_wake_ns"] = max(out.values())
    out.update(peaks)
    out["wake_peak_mv"] = max(peaks.values())
    out.update(overshoots)
    out["wake_overshoot_mv"] = max(overshoots.values())
    out["wake_lsb_mv"] = lsb * 1e3
    return out


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    d = waves.run_dir()
    f = waves.read_wrdata(d / "wake_final.txt", ["an", "ap", "bn", "bp"])
    finals = (float(f["an"][0] - f["ap"][0]), float(f["bn"][0] - f["bp"][0]))
    runs = {}
    for name in ("low", "edge"):
        w = waves.read_wrdata(d / f"wake_{name}.txt", ["pd", "an", "ap", "bn", "bp"])
        t, pd, an, ap, bn, bp = waves.unique_times(w["scale"], w["pd"], w["an"], w["ap"], w["bn"], w["bp"])
        runs[name] = (t, pd, an - ap, bn - bp)
    for name, value in measure(finals, runs, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
