"""Model parameters from the transistors"""
import math
import os
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure import decks, settle, skew, wakeup, waves

CELLS = 12
UNITS = skew.UNITS
BIT_OF_CELL = skew.BIT_OF_CELL
SIDES = {"p": "IOUTP", "n": "IOUTN"}
LOAD_OHM = 50.0
LOAD_FARAD = 2e-12
CODE_BEFORE, CODE_AFTER = 127, 128
OMEGA = 2 * math.pi * 19e6
WAVES = (["clk", "ioutp", "ioutn"] + [f"channel{k}" for k in range(CELLS)]
         + [f"couple_{side}{k}" for side in SIDES for k in range(CELLS)])


def logical_lines(text):
    """Netlist lines with their + continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def subcircuit_body(lines, name):
    """Index range of the body of subcircuit name in logical lines."""
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"(?i)\.subckt\s+{re.escape(name)}\s", line)), None)
    if start is None:
        raise ValueError(f"the netlist holds no subcircuit {name}")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[i])), None)
    if end is None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return start + 1, end


def switch_devices(lines):
    """Each cell's switches in the switch core's own body: {(side, k): [(line index, name, sign)]}.

    A switch is a kit nfet between IOUTP or IOUTN and the tail Ck; sign is +1 with the output at
    its drain and -1 at its source, so that sign x id is the channel current drawn from the output.
    The drawn core's extraction holds them at its top level; the schematic keeps them inside its
    cell subcircuits, which the model does not read.
    """
    first, last = subcircuit_body(lines, "nagsteer_swcore")
    found = {}
    for i in range(first, last):
        words = lines[i].split()
        if len(words) < 6 or not words[0].lower().startswith("x") or "__nfet" not in words[5].lower():
            continue
        drain, source = words[1].upper(), words[3].upper()
        for side, output in SIDES.items():
            for end, other, sign in ((drain, source, 1), (source, drain, -1)):
                tail = re.fullmatch(r"C(\d+)", other)
                if end == output and tail and int(tail.group(1)) < CELLS:
                    found.setdefault((side, int(tail.group(1))), []).append((i, words[0].lower(), sign))
    missing = [f"{SIDES[side]} of cell {k}" for k in range(CELLS) for side in SIDES if (side, k) not in found]
    if missing:
        raise ValueError("the switch core holds no switch for " + ", ".join(missing)
                         + " at its top level (the model reads the extracted core)")
    return found


def sensed_netlist(text):
    """The cells with a 0 V source in series with each switch at its output, and the switches found.

    Source Vsw{side}{k} carries the terminal current of cell k's switch on that side, channel and
    capacitances, from the output into the device.
    """
    lines = logical_lines(text)
    found = switch_devices(lines)
    added = []
    for (side, k), devices in sorted(found.items()):
        node = f"sw{side}{k}"
        for i, _, sign in devices:
            words = lines[i].split()
            words[1 if sign > 0 else 3] = node
            lines[i] = " ".join(words)
        added.append(f"Vsw{side}{k} {SIDES[side]} {node} 0")
    first, last = subcircuit_body(lines, "nagsteer_swcore")
    lines[last:last] = ["* switch current senses"] + added
    return "\n".join(lines) + "\n", found


def device_current(path, sign):
    """ngspice expression of a switch's channel current drawn from its output."""
    current = f"@m.xdut.xsw.{path}.msky130_fd_pr__nfet_01v8[id]"
    return current if sign > 0 else f"(-{current})"


def deck(header, netlist, vdd, switches):
    """One deck for the walk (DC), Z0 (.ac at codes 127 and 128) and the cell delays (127 -> 128 -> 127)."""
    lines = ["nagsteer model characterisation: weight walk, unit output impedance, cell delays",
             decks.circuit_text(header, netlist), "",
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
    lines += ["", "* codes 127, 128 from 1.5 ns, 127 from 11.5 ns; Vclear adds to a bit for the .ac at 128"]
    for b in range(8):
        levels = [CODE_BEFORE >> b & 1, CODE_AFTER >> b & 1, CODE_BEFORE >> b & 1]
        lines.append(f"Vd{b} host_w{b} 0 {decks.pwl(levels, [1.5e-9, 11.5e-9], vdd)}")
        lines.append(f"Vclear{b} host_d{b} host_w{b} 0")
        lines.append(f"xhd{b} host_d{b} d{b} vhost 0 host_logic")
    lines += ["", "* macro; sense sources carry each output's current into the pins",
              "xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 pinp pinn nagsteer_core",
              "Vsensep ioutp pinp 0", "Vsensen ioutn pinn 0", "",
              "* loads: 50 ohm || 2 pF to VDD on each side; the .ac drives IOUTP through its resistor",
              "Vloadp loadp 0 {vdd} AC 1", "Rlp loadp ioutp 50", "Clp vdd ioutp 2p",
              "Rln vdd ioutn 50", "Cln vdd ioutn 2p"]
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
               "* admittance into IOUTP at 10 Hz and 19 MHz, the whole output's and each switch's own",
               "* at code 127 (cells 0..7 on at IOUTP) and at code 128 (cells 8..11 on)"]
    for code in (CODE_BEFORE, CODE_AFTER):
        if code == CODE_AFTER:
            control += [f"alter vclear{b} dc = {((code >> b & 1) - (CODE_BEFORE >> b & 1)) * vdd:g}" for b in range(8)]
        control += ["ac lin 6 10 95meg"]
        if code == CODE_BEFORE:
            control += ["let y = i(vsensep) / v(ioutp)", "let g = real(y[0])", "let b = imag(y[1])",
                        "echo \"ac_sense_g = $&g\"", "echo \"ac_sense_b = $&b\""]
        for k in range(CELLS):
            state = "on" if code >> BIT_OF_CELL[k] & 1 else "off"
            control += [f"let y = i(v.xdut.xsw.vswp{k}) / v(ioutp)", "let g = real(y[0])", "let b = imag(y[1])",
                        f"echo \"ac_{state}_g{k} = $&g\"", f"echo \"ac_{state}_b{k} = $&b\""]
    control += [f"alter vclear{b} dc = 0" for b in range(8)]
    saves = ["v(clk)", "v(ioutp)", "v(ioutn)"]
    for (side, k), devices in sorted(switches.items()):
        saves.append(f"i(v.xdut.xsw.vsw{side}{k})")
        saves += [f"@m.xdut.xsw.{name}.msky130_fd_pr__nfet_01v8[id]" for _, name, _ in devices]
    control += ["* cell delays", "save " + " ".join(saves), "tran 5p 20.2n 0 10p"]
    # channel: the cell's differential channel current; couple: what each switch draws from its
    # output beyond its channel current (its capacitances)
    for k in range(CELLS):
        drawn = {side: " + ".join(device_current(name, sign) for _, name, sign in switches[(side, k)])
                 for side in SIDES}
        control += [f"let channel{k} = {drawn['p']} - ({drawn['n']})",
                    f"let couple_p{k} = i(v.xdut.xsw.vswp{k}) - ({drawn['p']})",
                    f"let couple_n{k} = i(v.xdut.xsw.vswn{k}) - ({drawn['n']})"]
    control += ["wrdata tran.txt " + " ".join(f"v({name})" if name in ("clk", "ioutp", "ioutn") else name for name in WAVES),
                ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


PD_FALL = 32.5e-9
TEST_STEPS = (10e-9, 60e-9)
WAKE_STOP, TEST_STOP = 140e-9, 110e-9


def dynamics_deck(header, netlist, vdd):
    """Wake-up and test-mode steps at code 255: the awake levels, PD falling from the power-down
    state, then test mode from all-off to all-on and back."""
    lines = ["nagsteer model characterisation: wake-up and test-mode steps",
             decks.circuit_text(header, netlist), "",
             "* supplies",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "Vrefs vrefs 0 {vdd}", "Iiref vrefs iref 20u",
             "Vhost vhost 0 {vdd}", "",
             "* clock rising at 5 ns + 10 ns j; PD falls in the CLK low phase",
             f"Vclk host_clk 0 PULSE(0 {vdd:g} 5n 50p 50p 4.95n 10n)",
             "xhclk host_clk clk 0 host_clock",
             f"Vpd host_pd 0 {decks.pwl([1, 0], [PD_FALL], vdd)}",
             "xhpd host_pd pd vhost 0 host_logic", "",
             "* test mode and its walk pins, all from one level",
             "Vten host_ten 0 0", "xhten host_ten ten vhost 0 host_logic",
             "Vt host_t 0 0"]
    lines += [f"xht{k} host_t t{k} vhost 0 host_logic" for k in range(CELLS)]
    lines += ["", "* code 255"]
    lines += [f"xhd{b} vhost d{b} vhost 0 host_logic" for b in range(8)]
    lines += ["", "* macro and its loads: 50 ohm || 2 pF to VDD on each side",
              "xdut vdd vss iref clk pd ten d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 ioutp ioutn nagsteer_core",
              "Rlp vdd ioutp 50", "Clp vdd ioutp 2p", "Rln vdd ioutn 50", "Cln vdd ioutn 2p", "",
              "* latch states of code 255, which power-down holds"]
    lines += [f".ic v(xdut.xl{b}.qi)={{vdd}} v(xdut.xl{b}.qbi)=0" for b in range(8)]
    held = f"[ {vdd:g} {vdd:g} 0 50p 50p 4.95n 10n ]"
    running = f"[ 0 {vdd:g} 5n 50p 50p 4.95n 10n ]"
    awake = "[ 0 0 1 0 ]"
    falling = "[ " + decks.pwl([1, 0], [PD_FALL], vdd)[4:-1] + " ]"
    steps = "[ " + decks.pwl([0, 1, 0], list(TEST_STEPS), vdd)[4:-1] + " ]"
    control = [".control", "set wr_singlescale", "save v(pd) v(t0) v(ioutp) v(ioutn)",
               "* awake levels: CLK high, PD low",
               f"alter @vclk[pulse] = {held}", f"alter @vpd[pwl] = {awake}",
               "op", "wrdata wake_final.txt v(ioutp) v(ioutn)",
               "* PD falls from the power-down state",
               f"alter @vclk[pulse] = {running}", f"alter @vpd[pwl] = {falling}",
               f"tran 20p {WAKE_STOP:g} 0 200p", "wrdata wake.txt v(pd) v(ioutp) v(ioutn)",
               "* test mode, CLK held high: all-off, all-on, all-off",
               f"alter @vclk[pulse] = {held}", f"alter @vpd[pwl] = {awake}",
               f"alter vten dc = {vdd:g}", f"alter @vt[pwl] = {steps}",
               "op", "wrdata test_final.txt v(ioutp) v(ioutn)",
               f"tran 20p {TEST_STOP:g} 0 200p", "wrdata test.txt v(t0) v(ioutp) v(ioutn)",
               ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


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

    ac_on_g{k}, ac_on_b{k}: the admittance into cell k's IOUTP switch with the cell steered there
    (10 Hz real part, 19 MHz imaginary part); ac_off_*: the same with the cell steered to IOUTN.
    Their difference is the part of the output's admittance that moves with the cell. The fixed
    capacitance is the rest of IOUTP's at code 127 (ac_sense_*): junctions and overlap that stay
    on IOUT in either state, and wiring.
    """
    names = ["ac_sense_g", "ac_sense_b"] + [f"ac_{state}_{part}{k}" for k in range(CELLS)
                                            for state in ("on", "off") for part in "gb"]
    missing = [name for name in names if name not in ac or not math.isfinite(ac[name])]
    if missing:
        raise ValueError(f"the .ac gave no {', '.join(missing)}")
    conductance = np.array([ac[f"ac_on_g{k}"] - ac[f"ac_off_g{k}"] for k in range(CELLS)])
    capacitance = np.array([ac[f"ac_on_b{k}"] - ac[f"ac_off_b{k}"] for k in range(CELLS)]) / OMEGA
    on_at_127 = [k for k in range(CELLS) if CODE_BEFORE >> BIT_OF_CELL[k] & 1]
    fixed = ac["ac_sense_b"] / OMEGA - capacitance[on_at_127].sum()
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


TERMS = 4
FIT_STEP = 10e-12
COARSE_STEP = 100e-12
FINE_SPAN = 5e-9
TAU_RATIO = 3.0
SHARE = 0.05
PEAK_WEIGHT = 10.0
START_TAUS = ((0.06e-9, 0.2e-9, 3e-9, 12e-9), (0.1e-9, 0.5e-9, 2e-9, 10e-9), (0.05e-9, 0.5e-9, 5e-9, 40e-9))


def pole_response(s, tau_out, tau):
    """An output's pole driven by a current term e^(-s / tau) from s = 0, per volt of its settled drop."""
    s = np.asarray(s, float)
    after = np.maximum(s, 0.0)
    if abs(tau - tau_out) < 1e-6 * tau_out:
        shape = after / tau_out * np.exp(-after / tau_out)
    else:
        shape = tau / (tau - tau_out) * (np.exp(-after / tau) - np.exp(-after / tau_out))
    return np.where(s < 0, 0.0, shape)


def output_wave(s, side, current, taus, amplitudes):
    """One output around an event at s = 0, as the model moves it.

    side: before, jump and level (V), tau (its pole after the event, s) and conductance (S). The
    output steps by the jump, settles on level with its pole, and each current term
    amplitude x current x e^(-s / tau_j) that it sinks pulls it down through the same pole.
    """
    s = np.asarray(s, float)
    start = side["before"] + side["jump"]
    settling = side["level"] + (start - side["level"]) * np.exp(-np.maximum(s, 0.0) / side["tau"])
    v = np.where(s < 0, side["before"], settling)
    for amplitude, tau in zip(amplitudes, taus):
        v = v - amplitude * current / side["conductance"] * pole_response(s, side["tau"], tau)
    return v


def spaced_taus(x):
    """Time constants (s) from fit variables: the first in ns by its log, each next at least
    TAU_RATIO times the one before, so that no two terms cancel."""
    taus = [np.exp(x[0]) * 1e-9]
    for step in x[1:]:
        taus.append(taus[-1] * (TAU_RATIO + np.exp(step)))
    return np.array(taus)


def spacing(taus):
    """Fit variables of time constants that spaced_taus turns back into them."""
    ratios = np.array(taus[1:]) / np.array(taus[:-1])
    return np.concatenate([[np.log(taus[0] * 1e9)], np.clip(np.log(np.maximum(ratios - TAU_RATIO, 1e-3)), -5.0, 5.0)])


def fit_form(t, joined, left, t_event, current, delay_span):
    """Delay and settling terms of one form, fitted to a transistor record of both outputs.

    joined, left: (wave, side) of the output that the cells join and of the one they leave, side
    as output_wave takes it. The cells' current on the joined output is current x (1 - sum a_j
    e^(-s / tau_j)) and on the left one current x sum b_j e^(-s / tau_j), from s = 0 at t_event +
    delay. Each point is weighed by 1 / (5 % of the wave's distance from its level + a quarter of
    an LSB), so that the fit holds the spike in proportion and the tail in LSB, and the joined
    output's peak ten times more, as the wake-up excursion is a figure of its own. The record is
    read every 10 ps for 5 ns after the event and every 100 ps after that, weighed by its spacing.
    Returns delay, taus, on (a_j), off (b_j), and the weighted rms residual (in LSB in the tail).
    """
    t = np.asarray(t, float)
    if len(t) < 10 or not all(np.all(np.isfinite(v)) for v in (t, joined[0], left[0])):
        raise ValueError("the record to fit holds too few points or a value that is not a number")
    fine = np.arange(t_event, min(t_event + FINE_SPAN, t[-1]), FIT_STEP)
    coarse = np.arange(fine[-1] + FIT_STEP, t[-1], COARSE_STEP)
    grid = np.concatenate([fine, coarse])
    spread = np.sqrt(np.concatenate([np.full(len(fine), 1.0), np.full(len(coarse), COARSE_STEP / FIT_STEP)]))
    lsb = LOAD_OHM * current / 255
    data = [np.interp(grid, t, wave) for wave, _ in (joined, left)]
    sides = [joined[1], left[1]]
    weights = [spread / (SHARE * np.abs(d - side["level"]) + 0.25 * lsb) for d, side in zip(data, sides)]
    peak = np.argmax(np.abs(data[0] - sides[0]["level"]))
    weights[0][peak] *= PEAK_WEIGHT

    def solve(x):
        delay, taus = x[0] * 1e-9, spaced_taus(x[1:])
        s = grid - t_event - delay
        residual, amplitudes = [], []
        for d, side, weight in zip(data, sides, weights):
            base = output_wave(s, side, current, [], [])
            columns = np.stack([-current / side["conductance"] * pole_response(s, side["tau"], tau)
                                for tau in taus], axis=1)
            amplitude = np.linalg.lstsq(columns * weight[:, None], (d - base) * weight, rcond=None)[0]
            residual.append((d - base - columns @ amplitude) * weight)
            amplitudes.append(amplitude)
        return np.concatenate(residual), delay, taus, amplitudes

    deviation = np.abs(data[0] - sides[0]["before"]) > 0.02 * abs(sides[0]["level"] - sides[0]["before"])
    first = grid[np.argmax(deviation)] - t_event if deviation.any() else 0.0
    low, high = delay_span
    best = None
    for taus in START_TAUS:
        x0 = np.concatenate([[np.clip(first, low, high) * 1e9], spacing(taus)])
        found = least_squares(lambda x: solve(x)[0], x0, bounds=([low * 1e9] + [np.log(0.01)] + [-5.0] * (TERMS - 1),
                                                                 [high * 1e9] + [np.log(30.0)] + [5.0] * (TERMS - 1)))
        if best is None or found.cost < best.cost:
            best = found
    residual, delay, taus, (on_terms, off_terms) = solve(best.x)
    rms = float(np.sqrt(np.mean((residual / np.concatenate([spread, spread])) ** 2)) * 0.25)
    return {"delay": float(delay), "taus": [float(x) for x in taus], "on": [float(-a) for a in on_terms],
            "off": [float(b) for b in off_terms], "rms": rms}


def fit_wake(t, vp, vn, t_pd, final, full, empty, current):
    """The wake form, fitted from the release: the moment vd leaves 0 for its code.

    While the wake pulse holds both switches of every pair on, the outputs share the cells'
    current and vd stays 0; the model holds its power-down state until the form's delay instead,
    which gives the same vd. So the form is fitted from 0.5 ns before the release, each output
    starting from its level there, with the delay free from 0.5 ns before the release to 1 ns after.
    """
    vd = vn - vp
    after = (t > t_pd) & (np.abs(vd) > 0.02 * abs(final))
    if not after.any():
        raise ValueError("vd never leaves 0 for its code in the wake-up record")
    release = t[np.argmax(after)]
    window = t >= release - 0.5e-9
    start = np.argmax(window)
    joined = dict(full, before=float(vp[start]), jump=0.0)
    left = dict(empty, before=float(vn[start]), jump=0.0)
    begin = release - 0.5e-9
    form = fit_form(t[window], (vp[window], joined), (vn[window], left), begin, current, (0.0, 1.5e-9))
    form["delay"] += begin - t_pd
    return form


def output_sides(p, vdd):
    """The model's two output states at code 255 and all-off: nothing on it (empty), every cell (full)."""
    g_load, c_load = 1 / LOAD_OHM, LOAD_FARAD + p["c_fixed"]
    g_full, c_full = g_load + p["conductance"].sum(), c_load + p["capacitance"].sum()
    empty = {"level": vdd, "tau": c_load / g_load, "conductance": g_load, "capacitance": c_load}
    full = {"level": vdd - p["current"].sum() / g_full, "tau": c_full / g_full, "conductance": g_full,
            "capacitance": c_full}
    return empty, full


def wake_figures(t, vd, t_pd, final, lsb):
    """Wake-up time (last time |vd - final| > 0.5 LSB, from PD falling) and the excursion of vd
    outside the band between 0 and final."""
    return {"wake_t_ns": settle.settle_time(t, vd, t_pd, t[-1], final, 0.5 * abs(lsb)) * 1e9,
            "wake_excursion_mv": wakeup.excursion(t, vd, t_pd, final) * 1e3}


def test_figures(t, vd, edges, finals, lsb):
    """Settling of the test-mode steps all-off -> all-on (rise) and back (fall), from each T edge:
    time to within 0.5 LSB, and the larger error 10 ns after an edge, in LSB."""
    if len(edges) != 2 or not edges[0] < edges[1] <= t[-1] - 10e-9:
        raise ValueError(f"expected a rising and a later falling T edge, got {list(edges)}")
    ends = (edges[1] - 1e-12, t[-1])
    out, errors = {}, []
    for name, edge, end, final in zip(("rise", "fall"), edges, ends, finals):
        out[f"test_settle_{name}_ns"] = settle.settle_time(t, vd, edge, end, final, 0.5 * abs(lsb)) * 1e9
        errors.append(abs(np.interp(edge + 10e-9, t, vd) - final) / abs(lsb))
    out["test_error_10ns_lsb"] = max(errors)
    return out


def dynamics(folder, header, netlist, vdd, p):
    """Wake-up and test-mode forms fitted to the transistors' steps, and the transistors' figures."""
    folder = Path(folder)
    path = folder / "dynamics.sp"
    path.write_text(dynamics_deck(header, netlist, vdd))
    print(f"model: wake-up and test-mode steps ({path})", flush=True)
    decks.run_ngspice(path, folder / "dynamics.log")
    awake = waves.read_wrdata(folder / "wake_final.txt", ["ioutp", "ioutn"])
    all_off = waves.read_wrdata(folder / "test_final.txt", ["ioutp", "ioutn"])
    vd_on = float(awake["ioutn"][0] - awake["ioutp"][0])
    vd_off = float(all_off["ioutn"][0] - all_off["ioutp"][0])
    lsb = (vd_on - vd_off) / 255
    w = waves.read_wrdata(folder / "wake.txt", ["pd", "ioutp", "ioutn"])
    t, pd, vp, vn = waves.unique_times(w["scale"], w["pd"], w["ioutp"], w["ioutn"])
    t_pd = waves.crossings(t, pd, vdd / 2, rising=False)
    if len(t_pd) != 1:
        raise ValueError(f"PD falls {len(t_pd)} times in the wake-up record")
    x = waves.read_wrdata(folder / "test.txt", ["t0", "ioutp", "ioutn"])
    tt, t0, xp, xn = waves.unique_times(x["scale"], x["t0"], x["ioutp"], x["ioutn"])
    edges = np.concatenate([waves.crossings(tt, t0, vdd / 2, rising=True),
                            waves.crossings(tt, t0, vdd / 2, rising=False)])
    figures = wake_figures(t, vn - vp, t_pd[0], vd_on, lsb)
    figures.update(test_figures(tt, xn - xp, edges, (vd_on, vd_off), lsb))

    current = p["current"].sum()
    q = p["charge"].sum(axis=0)
    empty, full = output_sides(p, vdd)
    forms = {"wake": fit_wake(t, vp, vn, t_pd[0], vd_on, full, empty, current)}
    for name, edge, cells_to, cells_from in (("test_rise", edges[0], (xp, q[0]), (xn, q[1])),
                                             ("test_fall", edges[1], (xn, q[3]), (xp, q[2]))):
        joined = dict(full, before=vdd, jump=-cells_to[1] / empty["capacitance"])
        left = dict(empty, before=full["level"], jump=-cells_from[1] / full["capacitance"])
        window = (tt >= edge - 1e-9) & (tt <= (edges[1] if name == "test_rise" else tt[-1]))
        forms[name] = fit_form(tt[window], (cells_to[0][window], joined), (cells_from[0][window], left),
                               edge, current, (0.0, 5e-9))
    return forms, figures


def characterise(folder, header, netlist, vdd):
    """Simulate the transistors once and return the model's parameters and figures."""
    folder = Path(folder)
    cells, switches = sensed_netlist(Path(netlist).read_text())
    sensed = folder / "cells_sensed.spice"
    sensed.write_text(cells)
    path = folder / "characterise.sp"
    path.write_text(deck(header, sensed, vdd, switches))
    print(f"model: characterising ({path})", flush=True)
    text = decks.run_ngspice(path, folder / "characterise.log")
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
    IOUTN as it rises, then as it falls; then one line a form: its name, delay (ps) and each
    term's tau (ps), a and b."""
    lines = [f"vdd {p['vdd']:.9g}", f"r_load {LOAD_OHM:.9g}", f"c_load {LOAD_FARAD:.9g}",
             f"c_fixed {p['c_fixed']:.9g}"]
    for k in range(CELLS):
        lines.append(f"cell {k} {p['current'][k]:.9g} {p['rise'][k] * 1e12:.6f} {p['fall'][k] * 1e12:.6f} "
                     f"{p['conductance'][k]:.9g} {p['capacitance'][k]:.9g} "
                     + " ".join(f"{q:.9g}" for q in p["charge"][k]))
    for name, form in p.get("forms", {}).items():
        terms = zip(form["taus"], form["on"], form["off"])
        lines.append(f"form {name} {form['delay'] * 1e12:.6f} "
                     + " ".join(f"{tau * 1e12:.6f} {a:.9g} {b:.9g}" for tau, a, b in terms))
    Path(path).write_text("\n".join(lines) + "\n")


def rise_fall_worst(rise, fall):
    """The rise/fall difference (fall - rise) of largest magnitude among the cells given, signed."""
    return float(max(np.asarray(fall, float) - np.asarray(rise, float), key=abs))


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
    out["rise_fall_32_ps"] = rise_fall_worst(p["rise"][5:], p["fall"][5:]) * 1e12
    out["z0_r_mohm"] = 1 / p["conductance"][0] / 1e6
    out["z0_step_c_ff"] = p["capacitance"][0] * 1e15
    out["z0_step_19mhz_mohm"] = 1 / abs(complex(p["conductance"][0], OMEGA * p["capacitance"][0])) / 1e6
    for k in range(CELLS):
        unit = complex(p["conductance"][k], OMEGA * p["capacitance"][k]) / UNITS[k]
        out[f"z0_unit_19mhz_c{k}_mohm"] = 1 / abs(unit) / 1e6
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


def parameters_from_signoff(folder, with_dynamics=False):
    """Characterise, with the wake-up and test-mode forms if asked, print the figures and write the
    model's parameter file; return its path and the parameters."""
    parameters = from_signoff(folder)
    shown = figures(parameters)
    if with_dynamics:
        forms, measured = dynamics(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                   parameters["vdd"], parameters)
        parameters["forms"] = forms
        shown.update({f"extracted_{name}": value for name, value in measured.items()})
        for name, form in forms.items():
            shown[f"{name}_delay_ns"] = form["delay"] * 1e9
            shown[f"{name}_fit_residual"] = form["rms"]
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")
    path = Path(folder) / "model.params"
    write_parameters(path, parameters)
    return path, parameters
