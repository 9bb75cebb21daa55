"""The startup bench against a bias with and without its start-up device.

Each case copies the tree the bench needs to a temporary folder and runs
`signoff sim ... startup --corner tt` there (one run, bias and unit array, a few seconds).
The planted case applies planted/no_startup.patch (a deliberate test bug) to the copy only.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
PATCH = Path(__file__).resolve().parent / "planted" / "no_startup.patch"


def _copy_tree(dst):
    for name in ("cells", "benches", "signoff", "measure"):
        shutil.copytree(ROOT / name, dst / name)


def _run_startup(tree):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH: the startup bench cannot run")
    out = subprocess.run(
        ["signoff", "sim", "signoff/nagsteer.toml", "startup", "--corner", "tt", "-j", "1",
         "--out", str(tree / "build" / "startup")],
        cwd=tree, capture_output=True, text=True, timeout=600)
    return out.stdout + out.stderr


def test_startup_bench_measures_the_product(tmp_path):
    _copy_tree(tmp_path)
    text = _run_startup(tmp_path)
    m = re.search(r"t_up_ns=([-0-9.e+]+)", text)
    assert m, text
    assert 0 < float(m.group(1)) < 1000


def test_startup_bench_catches_a_bias_without_start_up(tmp_path):
    _copy_tree(tmp_path)
    subprocess.run(["git", "apply", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    lines = (tmp_path / "cells" / "nagsteer_bias.spice").read_text().splitlines()
    assert not any(line.startswith("XMSU ") for line in lines)
    text = _run_startup(tmp_path)
    assert "t_up_ns=" not in text, text
    assert "gave no value" in text, text
