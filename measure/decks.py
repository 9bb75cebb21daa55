"""Decks built by the command benches"""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|singular matrix")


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


def circuit_text(header, netlist, top=False):
    """Models and cells from signoff, the core's wiring (and the macro's, with top), the host drivers."""
    parts = [f".include {header}", f".include {netlist}",
             without_includes(ROOT / "cells" / "nagsteer_core.spice")]
    if top:
        parts.append(without_includes(ROOT / "cells" / "nagsteer.spice"))
    return "\n".join(parts + [host_text()])


def bench_deck(name, header, netlist, top=False):
    """A deck of benches/ on signoff's models and cells: its own models, vdd and includes dropped."""
    title, *body = (ROOT / "benches" / name).read_text().splitlines()
    kept = [line for line in body
            if not re.match(r"(?i)\.lib\b|\.include\b|\.param\s+vdd\s*=", line.strip())]
    return "\n".join([title, circuit_text(header, netlist, top), *kept]) + "\n"


def pwl(levels, times, vdd, edge=25e-12):
    """PWL text of a logic wave: level[0] from 0, then level[i] from times[i - 1]."""
    points = [f"0 {levels[0] * vdd:g}"]
    for level, when in zip(levels[1:], times):
        points.append(f"{when - edge:.6g} {points[-1].split()[1]}")
        points.append(f"{when + edge:.6g} {level * vdd:g}")
    return "PWL(" + " ".join(points) + ")"


def run_ngspice(deck_path, log_path):
    """Run one deck in its folder; fail on an exit code or an error in its log."""
    deck_path = Path(deck_path)
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent, stdout=log,
                              stderr=subprocess.STDOUT)
    text = Path(log_path).read_text()
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0) if found else f"exit code {done.returncode}"
        raise RuntimeError(f"ngspice failed on {deck_path.name}: {reason}; see {log_path}")
    return text
