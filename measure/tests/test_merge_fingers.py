"""Merging parallel fingers of an extraction"""
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).resolve().parents[2] / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NET = [
    "* cell, extracted by Magic",
    ".subckt cell A Y VDD VSS",
    "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1 as=0.2 pd=1 ps=2",
    "X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.5 as=0.4 pd=5 ps=4",
    "X2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1 as=0.2 pd=1 ps=2",
    "X3 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1 as=0.2 pd=1 ps=2",
    "Cw0 Y VSS 1.5e-15",
    ".ends cell",
]


def test_swapped_fingers_merge_and_keep_their_junctions():
    print("two fingers of one device, drain and source swapped")
    out, count = merge_fingers.merge(NET)
    devices = [line for line in out if line.startswith("X")]
    assert count == 3 and len(devices) == 3
    first = devices[0].split()
    assert first[1:5] == ["Y", "A", "VSS", "VSS"] and "m=2" in first
    # two fingers average two mismatch draws
    assert "mult=2" in first
    values = dict(word.split("=") for word in first[6:])
    # on VSS: 0.2 (X0's source) and 0.5 (X1's drain); on Y: 0.1 and 0.4
    assert float(values["as"]) == pytest.approx(0.35) and float(values["ad"]) == pytest.approx(0.25)
    assert float(values["ps"]) == pytest.approx(3.5) and float(values["pd"]) == pytest.approx(2.5)
    assert "Cw0 Y VSS 1.5e-15" in out


def test_another_gate_or_width_stays_apart():
    out, _ = merge_fingers.merge(NET)
    assert any(" B " in line and "m=1" in line and "mult=1" in line for line in out)
    assert any("w=0.84" in line for line in out)


def test_sources_face_their_rails():
    print("a stack, a pfet and a switch, each written drain-first the wrong way round")
    net = [
        "X0 VSS B n1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1 as=0.2 pd=1 ps=2",
        "X1 n1 A Y VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1 as=0.2 pd=1 ps=2",
        "X2 VDD A Y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1 as=0.2 pd=1 ps=2",
        "X3 C7 G IOUTP VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.1 as=0.2 pd=1 ps=2",
    ]
    out, _ = merge_fingers.merge(net)
    ends = {line.split()[0]: line.split()[1:4:2] for line in out}
    assert ends == {"X0": ["n1", "VSS"], "X1": ["Y", "n1"], "X2": ["Y", "VDD"], "X3": ["IOUTP", "C7"]}
    assert "ad=0.2" in out[0] and "as=0.1" in out[0]


def test_a_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad"])
