"""Model glitch bench: the model's major-carry glitch against the extracted transistors'"""
import os
import sys
from pathlib import Path

import numpy as np

from measure import glitch, waves
from model import characterise, simulate

ROOT = Path(__file__).resolve().parents[1]


def glitch_deck(header, netlist):
    """benches/glitch.sp on signoff's models and cells, as the glitch bench runs it."""
    out = []
    for line in (ROOT / "benches" / "glitch.sp").read_text().splitlines():
        lower = line.lower()
        if lower.startswith(".lib"):
            continue
        if lower.startswith(".param vdd"):
            continue
        if lower.startswith(".include") and "nagsteer_core" in lower:
            out.append(characterise.circuit_text(header, netlist))
            continue
        if lower.startswith(".include") and "host.spice" in lower:
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def extracted_glitch(folder, header, netlist, vdd):
    path = Path(folder) / "glitch.sp"
    path.write_text(glitch_deck(header, netlist))
    print(f"model_glitch: running the transistor glitch deck ({path})", flush=True)
    characterise.run_ngspice(path, Path(folder) / "glitch.log")
    names = ["clk", "ioutn", "ioutp"] + [f"d{b}" for b in range(8)]
    w = waves.read_wrdata(Path(folder) / "glitch.txt", names)
    t, clk, vn, vp, *bits = waves.unique_times(w["scale"], *[w[n] for n in names])
    edges, codes = waves.codes_at_edges(t, clk, bits, vdd)
    period = float(np.median(np.diff(edges)))
    return glitch.measure(t, vn - vp, edges, codes, period)


def agreement(model, extracted):
    """|G_model - G_ext| / max(0.25 |G_ext|, 0.5 pV.s), glitches in pV.s."""
    return abs(model - extracted) / max(0.25 * abs(extracted), 0.5)


def main():
    folder = waves.run_dir()
    params = characterise.parameters_from_signoff(folder)
    binary = simulate.compile_model(folder)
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
