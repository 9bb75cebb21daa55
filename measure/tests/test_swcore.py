"""Switch-core netlist: compensation counts"""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def slices_per_port(text):
    """Slice inputs on each latch output: the cells' slices plus the dummies."""
    top = text[text.index(".subckt nagsteer_swcore "):]
    slices = {f"{p}{b}": 0 for b in range(8) for p in ("Q", "QB")}
    for line in top.splitlines():
        m = re.match(r"XC\d+ VDD VSS (Q\d) (QB\d) \S+ TEB TEBS WAKEB PDS \S+ IOUTP IOUTN nagsteer_swcore_cell(\d+)", line)
        if m:
            slices[m.group(1)] += int(m.group(3))
            slices[m.group(2)] += int(m.group(3))
        m = re.match(r"XD(Q\d|QB\d) VDD VSS (\S+) TEBS nagsteer_swcore_dummy n=(\d+)", line)
        if m:
            assert m.group(1) == m.group(2), line
            slices[m.group(1)] += int(m.group(3))
    return slices


def test_dcc_pads_each_latch_output():
    print("counting slice inputs on each latch output")
    slices = slices_per_port((ROOT / "cells/nagsteer_swcore.spice").read_text())
    want = {0: 8, 1: 16}
    for pin, n in slices.items():
        assert n == want.get(int(pin[-1]), 32), (pin, n)


def test_a_dummy_group_left_off_is_seen():
    text = (ROOT / "cells/nagsteer_swcore.spice").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("XDQB3 "))
    assert slices_per_port(cut)["QB3"] == 2
