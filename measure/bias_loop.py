"""Bias loop gain and its margins"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import waves
from measure.decks import circuit_text, run_ngspice

MODES = ("awake", "pd")
INJECTIONS = ("vinj", "iinj")
VECTORS = ["v(xdut.xbias.loopin)", "v(xdut.vbc)", "i(v.xdut.xbias.vloop)", "i(v.xdut.xbias.vgate)"]
CODE = 255


def probed_bias(netlist):
    """The netlist text with the bias loop broken at the master cascode's gate.

    The master cascode is the one device of nagsteer_bias with its drain on IREF and its gate on
    VBC. Its gate moves to LOOPG; Vloop (voltage injection) joins VBC to LOOPIN, Vgate meters the
    gate current, and Iloop (current injection) drives LOOPIN. Both are 0 at DC.
    """
    found = re.search(r"(?ims)^\.subckt\s+nagsteer_bias\b.*?^\.ends\b", netlist)
    if not found:
        raise ValueError("the netlist holds no subcircuit nagsteer_bias")
    lines = found.group(0).splitlines()
    masters = [i for i, line in enumerate(lines)
               if line[:1].lower() in "xm" and len(line.split()) > 4
               and [w.lower() for w in line.split()[1:3]] == ["iref", "vbc"]]
    if len(masters) != 1:
        raise ValueError(f"nagsteer_bias holds {len(masters)} devices with drain IREF and gate VBC, expected 1")
    words = lines[masters[0]].split()
    words[2] = "LOOPG"
    lines[masters[0]] = " ".join(words)
    lines[masters[0] + 1:masters[0] + 1] = ["Vloop LOOPIN VBC DC 0 AC {vinj}", "Vgate LOOPIN LOOPG 0",
                                          "Iloop 0 LOOPIN DC 0 AC {iinj}"]
    return netlist[:found.start()] + "\n".join(lines) + netlist[found.end():]


def deck(header, netlist, start, stop):
    """The loop's .ac deck: the whole core at code 255, CLK held high, PD low then high."""
    lines = ["nagsteer bias loop: T(f) at the master cascode's gate, voltage then current injection",
             circuit_text(header, netlist), "",
             ".param vinj=1 iinj=0 pdon=0", "",
             "* supplies", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vhost host 0 {vdd}", "",
             "* pins: IREF from the host mirror, CLK high, code 255, TEST_EN low, PD set by pdon",
             "xiref iref host vss host_iref",
             "xclk host clk vss host_clock",
             "Vlo lo 0 0",
             "Vpd pdh 0 {vdd*pdon}",
             "xpd pdh pd host vss host_logic",
             "xten lo ten host vss host_logic"]
    for b in range(8):
        level = "host" if CODE >> b & 1 else "lo"
        lines.append(f"xd{b} {level} d{b} host vss host_logic")
    lines += ["xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 0 0 0 0 0 0 0 0 0 0 0 0 ioutp ioutn nagsteer_core",
              "", "* loads", "Rlp vdd ioutp 50", "Clp vdd ioutp 2p", "Rln vdd ioutn 50", "Cln vdd ioutn 2p", "",
              ".control", "set wr_singlescale", "save " + " ".join(VECTORS)]
    for mode in MODES:
        for injection in INJECTIONS:
            lines += [f"* {mode}, {'voltage' if injection == 'vinj' else 'current'} injection",
                      f"alterparam pdon = {1 if mode == 'pd' else 0}",
                      f"alterparam vinj = {1 if injection == 'vinj' else 0}",
                      f"alterparam iinj = {1 if injection == 'iinj' else 0}",
                      "reset", f"ac dec 20 {start:g} {stop:g}",
                      f"wrdata {mode}_{injection}.txt " + " ".join(VECTORS)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_ac(path, count):
    """Frequency and `count` complex vectors of a wrdata file of an .ac (real, imaginary pairs)."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: the bench wrote no data")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 1 + 2 * count:
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {1 + 2 * count}")
        rows.append([float(w) for w in words])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two frequencies")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value that is not a number")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def loop_gain(v_in, v_out, i_in, i_out):
    """Return ratio T of a loop broken at one wire, from a voltage and a current injection.

    v_in, v_out: with the series source, the voltages on the loop-input side (the gate) and on
    the loop-output side (the node that drives it). i_in, i_out: with the shunt current, the
    currents from the break into each side. T is positive where the feedback is negative:
    T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v_out / v_in and Ti = i_out / i_in.
    """
    v_in, v_out, i_in, i_out = (np.asarray(x, complex) for x in (v_in, v_out, i_in, i_out))
    if not (len(v_in) == len(v_out) == len(i_in) == len(i_out)) or len(v_in) == 0:
        raise ValueError("the injections hold vectors of unequal or no length")
    if np.any(v_in == 0) or np.any(i_in == 0):
        raise ValueError("an injection drove no signal into the loop input")
    tv = -v_out / v_in
    ti = i_out / i_in
    return (tv * ti - 1) / (tv + ti + 2)


def margins(f, t):
    """Figures of T(f): its largest magnitude, and the phase margin at each unity crossing.

    Returns t_max, f_max (Hz), gm_db = -20 log10(t_max), crossings (count) and, only where |T|
    crosses 1, pm_deg: the smallest angle between T and -1 over the crossings (degrees). A T
    that is not finite, or a sweep that ends above unity, fails: the margin can't be judged.
    """
    f, t = np.asarray(f, float), np.asarray(t, complex)
    if len(f) != len(t) or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("the frequencies are not a rising sweep of the length of T")
    if not np.all(np.isfinite(t)):
        raise ValueError("T holds a value that is not a number")
    magnitude = np.abs(t)
    if magnitude[-1] >= 1:
        raise ValueError(f"|T| is {magnitude[-1]:.3g} at {f[-1]:.3g} Hz, the end of the sweep")
    peak = int(np.argmax(magnitude))
    out = {"t_max": float(magnitude[peak]), "f_max": float(f[peak]),
           "gm_db": float(-20 * math.log10(magnitude[peak])) if magnitude[peak] > 0 else math.inf}
    above = magnitude >= 1
    edges = np.nonzero(above[:-1] != above[1:])[0]
    out["crossings"] = len(edges)
    if len(edges):
        angles = []
        for i in edges:
            # interpolate log |T| and the phase against log f at the crossing
            share = -math.log(magnitude[i]) / (math.log(magnitude[i + 1]) - math.log(magnitude[i]))
            step = np.angle(t[i + 1] / t[i])
            phase = np.angle(t[i]) + share * step
            angles.append(180 - abs(math.degrees(math.remainder(phase, 2 * math.pi))))
        out["pm_deg"] = float(min(angles))
    return out


def read_loops(folder):
    """Frequencies and T of each mode from the four .ac records of a run folder."""
    f, loops = None, {}
    for mode in MODES:
        vectors = {}
        for injection in INJECTIONS:
            f_run, vectors[injection] = read_ac(Path(folder) / f"{mode}_{injection}.txt", len(VECTORS))
            if f is not None and not np.array_equal(f, f_run):
                raise ValueError(f"{mode}_{injection}.txt: another frequency sweep")
            f = f_run
        loop_in, loop_out = vectors["vinj"][0], vectors["vinj"][1]
        into_out, into_in = vectors["iinj"][2], vectors["iinj"][3]
        loops[mode] = loop_gain(loop_in, loop_out, into_in, into_out)
    return f, loops


def figures(f, loops):
    """Printed figures of each mode's T(f)."""
    out = {}
    for mode, t in loops.items():
        found = margins(f, t)
        out[f"{mode}_t_max"] = found["t_max"]
        out[f"{mode}_gm_db"] = found["gm_db"]
        out[f"{mode}_f_max_hz"] = found["f_max"]
        out[f"{mode}_t_dc"] = float(abs(t[0]))
        out[f"{mode}_t_dc_phase_deg"] = float(np.degrees(np.angle(t[0])))
        out[f"{mode}_crossings"] = found["crossings"]
        if "pm_deg" in found:
            out[f"{mode}_pm_deg"] = found["pm_deg"]
    return out


def main():
    folder = waves.run_dir()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    probed = folder / "probed.spice"
    probed.write_text(probed_bias(netlist))
    path = folder / "bias_loop.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], probed.resolve(), 10, 10e9))
    print(f"bias_loop: running {path.name}", flush=True)
    run_ngspice(path, folder / "bias_loop.log")
    for name, value in figures(*read_loops(folder)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
