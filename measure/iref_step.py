"""Step response of the bias to IREF"""
import sys

import numpy as np

from measure import settle, waves

NAMES = ["iout", "iref", "vbn", "vbc"]
T_STEP = 100e-9
RING_SHARE = 0.01


def response(t, y, t_step, final, band):
    """Overshoot, settling and ringing of y after a step at t_step, towards final.

    The level before the step is y's mean over the 10 ns before t_step. overshoot_pct: the
    largest excursion beyond final, away from that level, in % of the step (0 if none). settle:
    last time |y - final| > band, from t_step (s). ringing: returns across final after the first
    crossing, each counted once y has gone beyond RING_SHARE of the step on the other side.
    """
    t, y = np.asarray(t, float), np.asarray(y, float)
    if len(t) != len(y) or len(t) < 2 or not np.all(np.isfinite(y)):
        raise ValueError("the record is empty, ragged or holds a value that is not a number")
    if not t[0] <= t_step - 10e-9 < t_step < t[-1]:
        raise ValueError(f"the record [{t[0]:g}, {t[-1]:g}] does not hold the step at {t_step:g} and 10 ns before it")
    start = waves.mean_over(t, y, t_step - 10e-9, t_step)
    step = final - start
    if abs(step) <= 1e-6 * max(abs(start), abs(final)):
        raise ValueError("the step moved nothing: the level before it equals final")
    if abs(y[-1] - final) > band:
        raise ValueError(f"the record ends {abs(y[-1] - final):.3g} from final, outside the band {band:.3g}")
    after = t > t_step
    beyond = (y[after] - final) / step
    overshoot = max(float(beyond.max()), 0.0) * 100
    side, ringing, crossed = -1, 0, False
    for x in beyond:
        if side < 0 and x > RING_SHARE:
            side, ringing, crossed = 1, ringing + crossed, True
        elif side > 0 and x < -RING_SHARE:
            side, ringing = -1, ringing + 1
    return {"overshoot_pct": overshoot, "settle": settle.settle_time(t, y, t_step, t[-1], final, band),
            "ringing": ringing, "step": step}


def measure(finals, runs):
    """finals: {name: (iout, vbn, vbc)} at the stepped IREF, from operating points; runs: {name:
    (t, iout, vbn, vbc)} with IREF stepped at T_STEP. The array current is judged: it settles to
    within 0.5 LSB of its final full scale (final / 255 / 2). VBN and VBC give their overshoots
    only. Figures of each run, then the larger of the two."""
    if not runs:
        raise ValueError("no step run")
    out = {}
    for name, (t, iout, vbn, vbc) in runs.items():
        if name not in finals:
            raise ValueError(f"run {name} has no final operating point")
        final_iout, final_vbn, final_vbc = finals[name]
        found = response(t, iout, T_STEP, final_iout, abs(final_iout) / 255 / 2)
        out[f"step_{name}_overshoot_pct"] = found["overshoot_pct"]
        out[f"step_{name}_settle_ns"] = found["settle"] * 1e9
        out[f"step_{name}_ringing"] = found["ringing"]
        out[f"step_{name}_ma"] = found["step"] * 1e3
        out[f"step_{name}_vbn_overshoot_pct"] = response(t, vbn, T_STEP, final_vbn, np.inf)["overshoot_pct"]
        out[f"step_{name}_vbc_overshoot_pct"] = response(t, vbc, T_STEP, final_vbc, np.inf)["overshoot_pct"]
    for figure in ("overshoot_pct", "settle_ns", "ringing", "vbn_overshoot_pct", "vbc_overshoot_pct"):
        out[f"step_{figure}"] = max(out[f"step_{name}_{figure}"] for name in runs)
    return out


def main():
    folder = waves.run_dir()
    finals, runs = {}, {}
    for name in ("up", "down"):
        f = waves.read_wrdata(folder / f"step_final_{name}.txt", NAMES)
        finals[name] = (float(f["iout"][0]), float(f["vbn"][0]), float(f["vbc"][0]))
        w = waves.read_wrdata(folder / f"step_{name}.txt", NAMES)
        runs[name] = waves.unique_times(w["scale"], w["iout"], w["vbn"], w["vbc"])
    for name, value in measure(finals, runs).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
