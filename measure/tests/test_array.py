"""The committed array netlist is what its generator writes, and its map is a common centroid."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "cells"))

import gen_array  # noqa: E402


def test_committed_netlist_is_generated():
    out = subprocess.run([sys.executable, str(ROOT / "cells/gen_array.py")], capture_output=True, text=True, check=True).stdout
    assert out == (ROOT / "cells/nagsteer_array.spice").read_text()


def test_every_cell_centred_with_its_unit_count():
    m = gen_array.full_map()
    sites = {}
    for r in range(16):
        for c in range(16):
            sites.setdefault(m[r][c], []).append((r, c))
    assert len(sites["DUMMY"]) == 1
    for k in range(12):
        n = 2 ** k if k < 5 else 32
        assert len(sites[f"C{k}"]) == n
        if k > 0:
            assert sum(r for r, _ in sites[f"C{k}"]) / n == 7.5
            assert sum(c for _, c in sites[f"C{k}"]) / n == 7.5
