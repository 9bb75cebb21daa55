"""Datasheet plots from a sign-off run"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import glitch, settle, sfdr, waves  # noqa: E402
from model import simulate  # noqa: E402

USAGE = "usage: python3 doc/plots.py RUN_FOLDER CORNER OUT_FOLDER"
NAMES = ["clk", "ioutn", "ioutp"] + [f"d{b}" for b in range(8)]
VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98}


def load(path, vdd):
    """Differential output, clock edges, codes and period of a bench's waves."""
    w = waves.read_wrdata(path, NAMES)
    t, clk, vn, vp, *bits = waves.unique_times(w["scale"], *[w[n] for n in NAMES])
    edges, codes = waves.codes_at_edges(t, clk, bits, vdd)
    return t, vn - vp, edges, codes, float(np.median(np.diff(edges)))


def plot_glitch(path, vdd, out, label):
    t, vd, edges, codes, period = load(path, vdd)
    figures = glitch.measure(t, vd, edges, codes, period)
    t_lat = figures["t_lat_ns"] * 1e-9
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)

    # Draw each carry edge with its settled step
    for ax, (first, second, key) in zip(axes, ((127, 128, "glitch_up_pvs"), (128, 127, "glitch_down_pvs"))):
        i = next(k for k in range(1, len(codes)) if codes[k - 1] == first and codes[k] == second)
        t_c = edges[i]
        before = waves.mean_over(t, vd, t_c - period, t_c)
        after = waves.mean_over(t, vd, t_c + period, t_c + 2 * period)
        span = (t >= t_c - 0.5e-9) & (t <= t_c + 3e-9)
        x = (t[span] - t_c) * 1e9
        step = np.where(t[span] < t_c + t_lat, before, after)
        ax.plot(x, vd[span] * 1e3, label="vd")
        ax.plot(x, step * 1e3, "--", label="settled step")
        ax.set_title(f"{first} to {second}: {figures[key]:+.3f} pV.s over 10 ns", fontsize=10)
        ax.set_xlabel("time from CLK edge (ns)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("differential output (mV)")
    axes[0].legend(loc="best", fontsize=8)
    fig.suptitle(f"Major-carry glitch, {label}", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print(f"plots: wrote {out}")


def plot_settle(path, vdd, out, label):
    t, vd, edges, codes, period = load(path, vdd)
    figures = settle.measure(t, vd, edges, codes, period)
    lsb = figures["lsb_mv"] * 1e-3
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))

    # Draw each full-scale step against its final band
    for ax, (first, second, key) in zip(axes, ((0, 255, "t_settle_up_ns"), (255, 0, "t_settle_down_ns"))):
        i = next(k for k in range(1, len(codes)) if codes[k - 1] == first and codes[k] == second)
        t_e = edges[i]
        t_end = t_e + 3 * period
        final = waves.mean_over(t, vd, t_end - period, t_end)
        span = (t >= t_e - 0.5e-9) & (t <= t_e + 6e-9)
        x = (t[span] - t_e) * 1e9
        ax.plot(x, (vd[span] - final) / abs(lsb), label="vd - final")
        ax.axhspan(-0.5, 0.5, color="tab:green", alpha=0.2, label="0.5 LSB")
        ax.axvline(figures[key], color="tab:red", lw=0.8, label=f"{figures[key]:.2f} ns")
        ax.set_ylim(-4, 4)
        ax.set_title(f"{first} to {second}")
        ax.set_xlabel("time from CLK edge (ns)")
        ax.grid(alpha=0.3)
        ax.legend(loc="lower right", fontsize=8)
    axes[0].set_ylabel("error (LSB)")
    fig.suptitle(f"Full-scale settling, {label}", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print(f"plots: wrote {out}")


def plot_spectrum(events_path, out, label):
    """The model's tone spectrum, in dB against the fundamental, from its exact event times."""
    events = simulate.read_columns(events_path, 7)
    record = simulate.RECORD_CLOCKS * simulate.PERIOD
    times, steps, jumps, taus = simulate.event_steps(events, simulate.LEAD_CLOCKS * simulate.PERIOD, record)
    half = simulate.RECORD_CLOCKS // 2
    x = np.abs(sfdr.step_coefficients(times, steps, record, half, taus)
               + sfdr.step_coefficients(times, jumps, record, half, taus, pulse=True))
    level = 20 * np.log10(np.maximum(x[1:], 1e-30) / x[simulate.TONE_BIN])
    value, spur = sfdr.sfdr_db(x, simulate.TONE_BIN)
    fig, ax = plt.subplots(figsize=(8, 3.2))
    ax.plot(np.arange(1, half + 1) / record / 1e6, level, lw=0.6)
    ax.axhline(-value, color="C3", lw=0.8, ls="--", label=f"SFDR {value:.1f} dBc (bin {spur})")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dB against the tone")
    ax.set_ylim(-120, 5)
    ax.set_title(f"model spectrum, bin 389 of 2048 at 100 MS/s ({label})", fontsize=9)
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print(f"plots: wrote {out}")


def main(folder, corner, out):
    spec = Path(folder) / "spec"
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    label = f"{corner}, extracted switch core"
    plot_glitch(spec / "glitch" / corner / "glitch.txt", VDD[corner], out / "glitch.png", label)
    plot_settle(spec / "settle" / corner / "settle.txt", VDD[corner], out / "settle.png", label)
    events = spec / "model" / f"{corner}_sample_1" / "tone.events"
    if events.exists():
        plot_spectrum(events, out / "model_spectrum.png", f"{corner}, sample 1")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(USAGE)
    main(*sys.argv[1:])
