"""Datasheet plots from a sign-off run"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import bias_loop, glitch, iref_step, linearity, settle, sfdr, waves  # noqa: E402
from model import simulate  # noqa: E402

USAGE = "usage: python3 doc/plots.py RUN_FOLDER CORNER OUT_FOLDER"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
NAMES = ["clk", "ioutn", "ioutp"] + [f"d{b}" for b in range(8)]
VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98}


def save(fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print(f"plots: wrote {out}")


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
    save(fig, out)


def plot_settle(path, vdd, out, label):
    t, vd, edges, codes, period = load(path, vdd)
    finals = {}
    for name, code in (("up", 255), ("down", 0)):
        dc = waves.read_wrdata(Path(path).parent / f"settle_{code}.txt", ["ioutn", "ioutp"])
        finals[name] = float(dc["ioutn"][0] - dc["ioutp"][0])
    figures = settle.measure(t, vd, edges, codes, period, finals)
    lsb = figures["lsb_mv"] * 1e-3
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))

    # Draw each full-scale step against its final band
    for ax, (first, second, key, final) in zip(axes, ((0, 255, "t_settle_up_ns", finals["up"]),
                                                       (255, 0, "t_settle_down_ns", finals["down"]))):
        i = next(k for k in range(1, len(codes)) if codes[k - 1] == first and codes[k] == second)
        t_e = edges[i]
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
    save(fig, out)


def plot_linearity(spec, out):
    """DNL and INL of every mismatch sample at every corner."""
    fig, axes = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    worst = {"dnl": 0.0, "inl": 0.0}
    count = 0
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:orange", "tab:red", "tab:green")):
        folders = sorted((spec / "linearity").glob(f"{corner}_sample_*"))
        for n, folder in enumerate(folders):
            w = waves.read_wrdata(folder / "linearity.txt", ["ioutn", "ioutp"])
            vd = linearity.gray_to_code_order((w["ioutn"] - w["ioutp"])[:256])
            dnl, inl, _ = linearity.dnl_inl(vd)
            worst["dnl"] = max(worst["dnl"], float(np.max(np.abs(dnl))))
            worst["inl"] = max(worst["inl"], float(np.max(np.abs(inl))))
            label = f"{corner} ({len(folders)} samples)" if n == 0 else None
            axes[0].plot(np.arange(1, 256), dnl, color=colour, lw=0.4, alpha=0.5, label=label)
            axes[1].plot(np.arange(256), inl, color=colour, lw=0.4, alpha=0.5)
            count += 1
    if count == 0:
        raise FileNotFoundError(f"{spec / 'linearity'}: no sample folders")
    for ax, key in zip(axes, ("dnl", "inl")):
        ax.axhline(0.5, color="k", lw=0.8, ls="--")
        ax.axhline(-0.5, color="k", lw=0.8, ls="--")
        ax.set_ylabel(f"{key.upper()} (LSB)")
        ax.set_title(f"{key.upper()}, worst {worst[key]:.3f} LSB; limit 0.5", fontsize=10)
        ax.grid(alpha=0.3)
    axes[0].legend(loc="upper right", fontsize=7, ncol=4)
    axes[1].set_xlabel("code")
    fig.suptitle(f"DC linearity, differential, {count} runs, extracted switch core", fontsize=10)
    save(fig, out)


def plot_wakeup(folder, vdd, out, label):
    """Both codes after PD falls at the start of the CLK low phase, latches holding the opposite
    code: vd against the band between 0 and the awake level, and the wake pulse."""
    f = waves.read_wrdata(folder / "wake_final.txt", ["an", "ap", "bn", "bp"])
    finals = (float(f["an"][0] - f["ap"][0]), float(f["bn"][0] - f["bp"][0]))
    lsb = (finals[0] - finals[1]) / 255
    names = ["pd", "an", "ap", "bn", "bp", "wa", "wb"] + [f"q{m}{b}" for m in "ab" for b in range(8)]
    w = waves.read_wrdata(folder / "wake_start.txt", names)
    t, pd, an, ap, bn, bp, wa, wb = waves.unique_times(w["scale"], *[w[n] for n in names[:7]])
    fall = waves.crossings(t, pd, vdd / 2, rising=False)[0]
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for ax, (code, vd, final, wake) in zip(axes, (("255", an - ap, finals[0], wa), ("0", bn - bp, finals[1], wb))):
        x = (t - fall) * 1e9
        ax.axhspan(min(0, final) * 1e3, max(0, final) * 1e3, color="tab:green", alpha=0.12, label="band 0 to final")
        ax.plot(x, vd * 1e3, label="vd")
        ax.plot(x, wake / vdd * abs(final) * 1e3 * 0.5, color="tab:gray", lw=0.8, label="WAKEB (scaled)")
        ax.set_xlim(-10, x[-1])
        ax.set_title(f"code {code}", fontsize=10)
        ax.set_xlabel("time from PD falling (ns)")
        ax.grid(alpha=0.3)
        inset = ax.inset_axes([0.45, 0.35 if code == "255" else 0.55, 0.5, 0.35])
        inset.plot(x, (vd - final) / abs(lsb))
        inset.axhspan(-0.5, 0.5, color="tab:green", alpha=0.2)
        inset.set_ylim(-3, 3)
        inset.set_xlim(0, x[-1])
        inset.tick_params(labelsize=6)
        inset.set_title("error (LSB)", fontsize=7)
    axes[0].set_ylabel("differential output (mV)")
    axes[0].legend(loc="lower right", fontsize=6)
    fig.suptitle(f"Wake-up from the opposite code, PD falling at the start of the CLK low phase, {label}", fontsize=9)
    save(fig, out)


def plot_bias(loop_folder, step_folder, out, label):
    """The bias loop's gain awake and in power-down, and the array current after the IREF steps."""
    f, loops = bias_loop.read_loops(loop_folder)
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    for mode, name in (("awake", "awake"), ("pd", "power-down")):
        axes[0].loglog(f, np.abs(loops[mode]), label=name)
        axes[1].semilogx(f, np.degrees(np.unwrap(np.angle(loops[mode]))), label=name)
    axes[0].set_ylim(1e-6, 1)
    axes[0].set_ylabel("|T|")
    axes[1].set_ylabel("phase of T (degrees)")
    for ax in axes[:2]:
        ax.set_xlabel("frequency (Hz)")
        ax.grid(alpha=0.3, which="both")
    axes[0].legend(fontsize=8)
    axes[0].set_title("loop gain at the master cascode's gate", fontsize=9)

    # Draw each step as a share of its own move, from the level before it
    for name in ("up", "down"):
        final = waves.read_wrdata(step_folder / f"step_final_{name}.txt", iref_step.NAMES)["iout"][0]
        w = waves.read_wrdata(step_folder / f"step_{name}.txt", iref_step.NAMES)
        t, iout = waves.unique_times(w["scale"], w["iout"])
        start = waves.mean_over(t, iout, iref_step.T_STEP - 10e-9, iref_step.T_STEP)
        sign = "+" if name == "up" else "-"
        axes[2].plot((t - iref_step.T_STEP) * 1e9, (iout - start) / (final - start), label=f"IREF {sign}10 %")
    axes[2].set_xlim(-20, 200)
    axes[2].set_xlabel("time from the IREF step (ns)")
    axes[2].set_ylabel("array current, share of its step")
    axes[2].grid(alpha=0.3)
    axes[2].legend(fontsize=8)
    axes[2].set_title("code 255, awake", fontsize=9)
    fig.suptitle(f"Bias loop and reference steps, {label}", fontsize=10)
    save(fig, out)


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
    save(fig, out)


def main(folder, corner, out):
    spec = Path(folder) / "spec"
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    label = f"{corner}, extracted switch core"
    plot_glitch(spec / "glitch" / corner / "glitch.txt", VDD[corner], out / "glitch.png", label)
    plot_settle(spec / "settle" / corner / "settle.txt", VDD[corner], out / "settle.png", label)
    plot_wakeup(spec / "wakeup" / corner, VDD[corner], out / "wakeup.png", label)
    plot_linearity(spec, out / "linearity.png")
    plot_bias(spec / "bias_loop" / corner, spec / "iref_step" / corner, out / "bias.png", label)
    events = spec / "model" / f"{corner}_sample_1" / "tone.events"
    plot_spectrum(events, out / "model_spectrum.png", f"{corner}, sample 1")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(USAGE)
    main(*sys.argv[1:])
