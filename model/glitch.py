"""Model glitch bench: the model's major-carry glitch against the extracted transistors'"""
import os
import sys
from pathlib import Path

import numpy as np

from measure import decks, glitch, waves
from model import characterise, simulate


def extracted_glitch(folder, header, netlist, vdd):
    path = Path(folder) / "glitch.sp"
    path.write_text(decks.bench_deck("glitch.sp", header, netlist))
    print(f"model_glitch: running the transistor glitch deck ({path})", flush=True)
    decks.run_ngspice(path, Path(folder) / "glitch.log")
    names = ["clk", "ioutn", "ioutp"] + [f"d{b}" for b in range(8)]
    w = waves.read_wrdata(Path(folder) / "glitch.txt", names)
    t, clk, vn, vp, *bits = waves.unique_times(w["scale"], *[w[n] for n in names])
    edges, codes = waves.codes_at_edges(t, clk, bits, vdd)
    period = float(np.median(np.diff(edges)))
    return glitch.measure(t, vn - vp, edges, codes, period)


def agreement(model, extracted):
    """|G_model - G_ext| / max(0.25 |G_ext|, 0.5 pV.s), glitches in pV.s."""
    return abs(model - extracted) / max(0.25 * abs(extracted), 0.5)


def model_dynamics(folder, binary, params, p):
    """The model's wake-up and test-mode figures, by the measures of the transistors' records."""
    empty, full = characterise.output_sides(p, p["vdd"])
    vd_on = p["vdd"] - full["level"]
    lsb = 2 * vd_on / 255
    t, vd, t_pd = simulate.wake(folder, binary, params)
    out = characterise.wake_figures(t, vd, t_pd, vd_on, lsb)
    t, vd, edges = simulate.test_steps(folder, binary, params)
    out.update(characterise.test_figures(t, vd, edges, (vd_on, -vd_on), lsb))
    return out


def main():
    folder = waves.run_dir()
    params, p = characterise.parameters_from_signoff(folder, with_dynamics=True)
    binary = simulate.compile_model(folder)
    for name, value in model_dynamics(folder, binary, params, p).items():
        print(f"model_{name} = {value:.6g}")
    dnl, inl = simulate.static_linearity(folder, binary, params)
    print(f"model_dnl_lsb = {dnl:.6g}")
    print(f"model_inl_lsb = {inl:.6g}")
    model = simulate.model_glitch(folder, binary, params)
    for name, value in model.items():
        print(f"model_{name} = {value:.6g}")
    extracted = extracted_glitch(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                 float(os.environ["SIGNOFF_VDD"]))
    for name, value in extracted.items():
        print(f"extracted_{name} = {value:.6g}")
    print(f"glitch_agreement = {agreement(model['glitch_pvs'], extracted['glitch_pvs']):.6g}")


if __name__ == "__main__":
    sys.exit(main())
