"""Model parameters from the transistors"""
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import skew, waves

ROOT = Path(__file__).resolve().parents[1]
CELLS = 12
UNITS = skew.UNITS
BIT_OF_CELL = skew.BIT_OF_CELL
SWITCH_COUNT = [1, 1, 1, 2, 4, 8, 8, 8, 8, 8, 8, 8]   # w = 2.8 devices in each cell's switch
LOAD_OHM = 50.0
LOAD_FARAD = 2e-12
CODE_BEFORE, CODE_AFTER = 127, 128
OMEGA = 2 * math.pi * 19e6
WAVES = (["clk", "ioutp", "ioutn"] + [f"channel{k}" for k in range(CELLS)]
         + [f"couple_{side}{k}" for side in "pn" for k in range(CELLS)])


def without_includes(path):
    """A netlist file's text less its .include lines: signoff gives the cells and models."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def kit_subcircuit(library, name):
    text = Path(library).read_text()
    found = re.search(rf"(?ms)^\.subckt {re.escape(name)} .*?^\.ends", text)
    if not found:
        raise ValueError(f"{library} holds no subcircuit {name}")
    return found.group(0)


def host_text():
    """benches/host.spice with the one kit cell it uses written in."""
    host = ROOT / "benches" / "host.spice"
    library = re.search(r"(?m)^\.include (\S+)", host.read_text()).group(1)
    return kit_subcircuit(library, "sky130_fd_sc_hd__buf_2") + "\n" + without_includes(host)


def circuit_text(header, netlist):
    return "\n".join([f".include {header}", f".include {netlist}",
                      without_includes(ROOT / "cells" / "nagsteer_core.spice"), host_text()])


def pwl(levels, times, vdd, edge=25e-12):
    """PWL text of a logic wave: level[0] from 0, then level[i] from times[i - 1]."""
    points = [f"0 {levels[0] * vdd:g}"]
    for level, when in zip(levels[1:], times):
        points.append(f"{when - edge:.6g} {points[-1].split()[1]}")
        points.append(f"{when + edge:.6g} {level * vdd:g}")
    return "PWL(" + " ".join(points) + ")"


def deck(header, netlist, vdd):
    """One deck for the walk (DC), Z0 (.ac at code 127) and the cell delays (127 -> 128 -> 127)."""
    lines = ["nagsteer model characterisation: weight walk, unit output impedance, cell delays",
             circuit_text(header, netlist), "",
             "* supplies",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "Vrefs vrefs 0 {vdd}", "Iiref vrefs iref 20u",
             "Vhost vhost 0 {vdd}", "Vlow host_low 0 0", "",
             "* clock high at 0 (the operating points load the latches), rising at 5.5 and 15.5 ns",
             "Vclk host_clk 0 PULSE({vdd} 0 0.5n 50p 50p 4.95n 10n)",
             "xhclk host_clk clk 0 host_clock",
             "xhpd host_low pd vhost 0 host_logic", "",
             "* walk state wk: -1 test mode off, 0 all-off, i+1 cell i alone, 13 all-on",
             "Vwk wk 0 -1",
             "Bten host_ten 0 V = v(wk) > -0.5 ? {vdd} : 0",
             "Rhten host_ten ten 1k"]
    for k in range(CELLS):
        lines.append(f"Bt{k} host_t{k} 0 V = (abs(v(wk)-{k + 1}) < 0.5 || v(wk) > 12.5) ? {{vdd}} : 0")
        lines.append(f"Rht{k} host_t{k} t{k} 1k")
    lines += ["", "* codes 127, 128 from 1.5 ns, 127 from 11.5 ns; Vclear takes one bit out for an .ac"]
    for b in range(8):
        levels = [CODE_BEFORE >> b & 1, CODE_AFTER >> b & 1, CODE_BEFORE >> b & 1]
        lines.append(f"Vd{b} host_w{b} 0 {pwl(levels, [1.5e-9, 11.5e-9], vdd)}")
        lines.append(f"Vclear{b} host_d{b} host_w{b} 0")
        lines.append(f"xhd{b} host_d{b} d{b} vhost 0 host_logic")
    lines += ["", "* macro; sense sources carry each output's current into the pins",
              "xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 pinp pinn nagsteer_core",
              "Vsensep ioutp pinp 0", "Vsensen ioutn pinn 0", "",
              "* loads: 50 ohm || 2 pF to VDD on each side; the .ac drives IOUTP through its resistor",
              "Vloadp loadp 0 {vdd} AC 1", "Rlp loadp ioutp 50", "Clp vdd ioutp 2p",
              "Rln vdd ioutn 50", "Cln vdd ioutn 2p", "",
              "* switch probes: copies of each switch whose terminals follow the real one's nets"]
    for side, out in (("p", "ioutp"), ("n", "ioutn")):
        for k in range(CELLS):
            gate = f"xdut.xsw.xc{k}_g{side}"
            lines += [f"Ep{side}{k}d p{side}{k}_d 0 {out} 0 1", f"Ep{side}{k}g p{side}{k}_g 0 {gate} 0 1",
                      f"Ep{side}{k}s p{side}{k}_s 0 xdut.c{k} 0 1",
                      f"xp{side}{k} p{side}{k}_d p{side}{k}_g p{side}{k}_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 "
                      f"ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 m={SWITCH_COUNT[k]}"]
    control = [".control",
               "* step each walk point from the one before, as the linearity deck does: a blank circuit",
               "* read after dropping signoff's hs mode clears it for the sweep",
               "set ngbehavior=a", "circbyline * continuation", "circbyline .end", "remcirc",
               "set wr_singlescale",
               "* walk; the DC speed aids of the linearity deck for it alone",
               "option gmin=1e-11 itl2=20 noopiter",
               "dc vwk 0 13 1",
               "wrdata walk.txt v(ioutn) v(ioutp)",
               "option gmin=1e-12",
               "alter vwk dc = -1",
               "* admittance into IOUTP at 10 Hz and 19 MHz: code 127, then each of bits 0..6 cleared",
               "ac lin 6 10 95meg",
               "set full = $curplot",
               "let y = i(vsensep) / v(ioutp)",
               "let g = real(y[0])", "let b = imag(y[1])",
               "echo \"ac_sense_g = $&g\"", "echo \"ac_sense_b = $&b\""]
    for b in range(7):
        control += [f"alter vclear{b} dc = {-vdd:g}", "ac lin 6 10 95meg",
                    f"let y = {{$full}}.i(vsensep) / {{$full}}.v(ioutp) - i(vsensep) / v(ioutp)",
                    "let g = real(y[0])", "let b = imag(y[1])",
                    f"echo \"ac_g{b} = $&g\"", f"echo \"ac_b{b} = $&b\"", f"alter vclear{b} dc = 0"]
    saves = ["v(clk)", "v(ioutp)", "v(ioutn)"]
    for k in range(CELLS):
        saves += [f"i(epp{k}d)", f"i(epn{k}d)", f"@m.xpp{k}.msky130_fd_pr__nfet_01v8[id]",
                  f"@m.xpn{k}.msky130_fd_pr__nfet_01v8[id]"]
    control += ["* cell delays", "save " + " ".join(saves), "tran 5p 20.2n 0 10p"]
    # channel: the cell's differential channel current; couple: what each switch's drain draws
    # from its output beyond its channel current (its capacitances)
    for k in range(CELLS):
        control += [f"let channel{k} = @m.xpp{k}.msky130_fd_pr__nfet_01v8[id] - @m.xpn{k}.msky130_fd_pr__nfet_01v8[id]",
                    f"let couple_p{k} = -i(epp{k}d) - @m.xpp{k}.msky130_fd_pr__nfet_01v8[id]",
                    f"let couple_n{k} = -i(epn{k}d) - @m.xpn{k}.msky130_fd_pr__nfet_01v8[id]"]
    control += ["wrdata tran.txt " + " ".join(f"v({name})" if name in ("clk", "ioutp", "ioutn") else name for name in WAVES),
                ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|singular matrix")


def run_ngspice(deck_path, log_path):
    """Run one deck in its folder; fail on an exit code or an error in its log."""
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent, stdout=log,
                              stderr=subprocess.STDOUT)
    text = Path(log_path).read_text()
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0) if found else f"exit code {done.returncode}"
        raise RuntimeError(f"ngspice failed on {deck_path.name}: {reason}; see {log_path}")
    return text


def echoed(text):
    """The `name = number` lines that a deck echoed."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(ac_\w+) = (\S+)\s*$", text)}


def weights(walk_vn, walk_vp):
    """Each cell's current from the walk: moving it from IOUTN to IOUTP steps vd by 2 I R_L."""
    vd = np.asarray(walk_vn, float) - np.asarray(walk_vp, float)
    if len(vd) != 14 or not np.all(np.isfinite(vd)):
        raise ValueError(f"the walk holds {len(vd)} states, expected 14 finite levels")
    current = (vd[1:13] - vd[0]) / (2 * LOAD_OHM)
    if np.any(current <= 0):
        raise ValueError(f"a cell of the walk steps the output the wrong way: {current}")
    return current


def impedances(ac):
    """Each cell's conductance and capacitance at IOUT while on, and the output's fixed capacitance.

    ac_g{b}, ac_b{b}: the admittance into IOUTP at code 127 less that with bit b cleared (10 Hz
    real part, 19 MHz imaginary part), the part of the admittance that moves with the cells of
    bit b. Bit 6 holds two cells; cells 8..11, of the same size as 5..7, take their mean. The
    fixed capacitance is the rest of IOUTP's at code 127: junctions and overlap that stay on IOUT
    in either state, and wiring.
    """
    names = ["ac_sense_g", "ac_sense_b"] + [f"ac_{p}{b}" for b in range(7) for p in "gb"]
    missing = [name for name in names if name not in ac or not math.isfinite(ac[name])]
    if missing:
        raise ValueError(f"the .ac gave no {', '.join(missing)}")
    conductance = np.zeros(CELLS)
    capacitance = np.zeros(CELLS)
    for k in range(8):
        share = 2 if BIT_OF_CELL[k] == 6 else 1
        conductance[k] = ac[f"ac_g{BIT_OF_CELL[k]}"] / share
        capacitance[k] = ac[f"ac_b{BIT_OF_CELL[k]}"] / OMEGA / share
    conductance[8:] = np.mean(conductance[5:8])
    capacitance[8:] = np.mean(capacitance[5:8])
    fixed = ac["ac_sense_b"] / OMEGA - capacitance[:8].sum()
    if np.any(conductance <= 0) or np.any(capacitance < 0) or fixed < 0:
        raise ValueError(f"an impedance out of range: g {conductance}, c {capacitance}, fixed {fixed}")
    return conductance, capacitance, fixed


def delays(t, clk, channels, vdd):
    """Each cell's centroid delay from the CLK edge, rising (to IOUTP) and falling.

    The first rising CLK edge takes 127 -> 128 (bit 7 rises, bits 0..6 fall), the second 128 -> 127.
    """
    edges = waves.crossings(t, clk, vdd / 2, rising=True)
    if len(edges) != 2:
        raise ValueError(f"expected two rising CLK edges, found {len(edges)}")
    up, down = edges
    rise, fall = np.zeros(CELLS), np.zeros(CELLS)
    for k in range(CELLS):
        rise_edge, fall_edge = (up, down) if BIT_OF_CELL[k] == 7 else (down, up)
        rise[k] = skew.cell_timing(t, channels[k], rise_edge)[0]
        fall[k] = skew.cell_timing(t, channels[k], fall_edge)[0]
    return rise, fall, (up, down)


def charge(t, current, t_edge, window=skew.WINDOW):
    """Charge (C) of a current over the window after t_edge, less its level before the edge."""
    offset = waves.mean_over(t, current, t_edge - skew.LEAD, t_edge)
    return waves.integral(t, current, t_edge, t_edge + window) - offset * window


def feedthrough(t, couple_p, couple_n, edges):
    """Charge each switch pair draws through its capacitances when its cell rises and falls.

    Returns (12, 4): drawn from IOUTP and from IOUTN as the cell rises, then as it falls.
    """
    up, down = edges
    out = np.zeros((CELLS, 4))
    for k in range(CELLS):
        rise_edge, fall_edge = (up, down) if BIT_OF_CELL[k] == 7 else (down, up)
        out[k] = [charge(t, couple_p[k], rise_edge), charge(t, couple_n[k], rise_edge),
                  charge(t, couple_p[k], fall_edge), charge(t, couple_n[k], fall_edge)]
    return out


def coupled_areas(charges):
    """Area (V.s) that the feedthrough puts on vd at 127 -> 128 and 128 -> 127."""
    rise = charges[:, 0] - charges[:, 1]
    fall = charges[:, 2] - charges[:, 3]
    bit7 = np.array([b == 7 for b in BIT_OF_CELL])
    up = np.sum(np.where(bit7, rise, fall))
    down = np.sum(np.where(bit7, fall, rise))
    return LOAD_OHM * up, LOAD_OHM * down


def characterise(folder, header, netlist, vdd):
    """Simulate the transistors once and return the model's parameters and figures."""
    folder = Path(folder)
    path = folder / "characterise.sp"
    path.write_text(deck(header, netlist, vdd))
    print(f"model: characterising ({path})", flush=True)
    text = run_ngspice(path, folder / "characterise.log")
    walk = waves.read_wrdata(folder / "walk.txt", ["ioutn", "ioutp"])
    current = weights(walk["ioutn"], walk["ioutp"])
    conductance, capacitance, fixed = impedances(echoed(text))
    w = waves.read_wrdata(folder / "tran.txt", WAVES)
    cols = waves.unique_times(w["scale"], *[w[name] for name in WAVES])
    t, wv = cols[0], dict(zip(WAVES, cols[1:]))
    if not all(np.all(np.isfinite(v)) for v in cols):
        raise ValueError("tran.txt holds a value that is not a number")
    channels = [wv[f"channel{k}"] for k in range(CELLS)]
    rise, fall, edges = delays(t, wv["clk"], channels, vdd)
    charges = feedthrough(t, [wv[f"couple_p{k}"] for k in range(CELLS)],
                          [wv[f"couple_n{k}"] for k in range(CELLS)], edges)
    return {"vdd": vdd, "current": current, "rise": rise, "fall": fall, "conductance": conductance,
            "capacitance": capacitance, "c_fixed": fixed, "charge": charges}


def write_parameters(path, p):
    """The model's parameter file: keys, then one line a cell: current (A), rise and fall delay
    (ps), conductance (S) and capacitance (F) while on, and the charge (C) drawn from IOUTP and
    IOUTN as it rises, then as it falls."""
    lines = [f"vdd {p['vdd']:.9g}", f"r_load {LOAD_OHM:.9g}", f"c_load {LOAD_FARAD:.9g}",
             f"c_fixed {p['c_fixed']:.9g}"]
    for k in range(CELLS):
        lines.append(f"cell {k} {p['current'][k]:.9g} {p['rise'][k] * 1e12:.6f} {p['fall'][k] * 1e12:.6f} "
                     f"{p['conductance'][k]:.9g} {p['capacitance'][k]:.9g} "
                     + " ".join(f"{q:.9g}" for q in p["charge"][k]))
    Path(path).write_text("\n".join(lines) + "\n")


def figures(p):
    """Printed figures of the characterisation."""
    unit_lsb = p["current"].sum() / 255
    out = {}
    for k in range(CELLS):
        out[f"weight_c{k}_lsb"] = p["current"][k] / unit_lsb
        out[f"delay_rise_c{k}_ps"] = p["rise"][k] * 1e12
        out[f"delay_fall_c{k}_ps"] = p["fall"][k] * 1e12
    out["spread_rise_ps"] = float(np.ptp(p["rise"])) * 1e12
    out["spread_fall_ps"] = float(np.ptp(p["fall"])) * 1e12
    out["z0_r_mohm"] = 1 / p["conductance"][0] / 1e6
    out["z0_step_c_ff"] = p["capacitance"][0] * 1e15
    out["z0_step_19mhz_mohm"] = 1 / abs(complex(p["conductance"][0], OMEGA * p["capacitance"][0])) / 1e6
    out["c_fixed_ff"] = p["c_fixed"] * 1e15
    up, down = coupled_areas(p["charge"])
    out["coupled_up_pvs"] = up * 1e12
    out["coupled_down_pvs"] = down * 1e12
    return out


def from_signoff(folder):
    """Characterise at signoff's corner and sample, in its run folder."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    return characterise(folder, header, netlist, vdd)


def parameters_from_signoff(folder):
    """Characterise, print the figures and write the model's parameter file; return its path."""
    parameters = from_signoff(folder)
    for name, value in figures(parameters).items():
        print(f"{name} = {value:.6g}")
    path = Path(folder) / "model.params"
    write_parameters(path, parameters)
    return path
