"""The committed switch-core netlist is what its generator writes, and its DCC counts pad each latch
output to 1/4, 1/2 or the full load of latch 7 (32 slices)."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def test_committed_netlist_is_generated(tmp_path):
    out = tmp_path / "swcore.spice"
    subprocess.run([sys.executable, str(ROOT / "cells/gen_swcore.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "cells/nagsteer_swcore.spice").read_text()


def test_dcc_pads_each_latch_output():
    text = (ROOT / "cells/nagsteer_swcore.spice").read_text()
    top = text[text.index(".subckt nagsteer_swcore "):]
    slices = {f"{p}{b}": 0 for b in range(8) for p in ("Q", "QB")}
    for line in top.splitlines():
        m = re.match(r"XC\d+ VDD VSS (Q\d) (QB\d) \S+ TEB PDS \S+ IOUTP IOUTN nagsteer_swcore_cell(\d+)", line)
        if m:
            slices[m.group(1)] += int(m.group(3))
            slices[m.group(2)] += int(m.group(3))
        m = re.match(r"XD(Q\d|QB\d) VDD VSS \S+ TEB PDS nagsteer_swcore_dcc n=(\d+)", line)
        if m:
            slices[m.group(1)] += int(m.group(2))
    want = {0: 8, 1: 16}
    for pin, n in slices.items():
        assert n == want.get(int(pin[-1]), 32), (pin, n)
