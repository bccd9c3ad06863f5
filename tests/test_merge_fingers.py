"""Tests of the finger merge of extracted netlists"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "scripts/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* pair
.subckt pair a b g s vss
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.5
C0 a vss 1e-15
X1 s g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=2 l=0.5
X2 a g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.5
X3 b g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X4 a g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
X5 a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends pair
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_merge_with_their_junctions():
    text, fingers, count = merge_fingers.merge(NETLIST)
    found = devices(text)
    assert fingers == 5 and count == 3
    # X0, X1 (drawn the other way round) and X2 in parallel: drain a, source s
    assert found["X0"].split()[1:5] == ["a", "g", "s", "vss"]
    assert "mult=3 m=3" in found["X0"]
    # X1's source junction (as=1) sits on net a, the group's drain, and its drain junction (3) on s
    assert "ad=1 " in found["X0"] and "as=2.33333" in found["X0"]
    assert "pd=4 " in found["X0"] and "ps=6.66667" in found["X0"]
    assert "X1" not in found and "X2" not in found


def test_other_nets_or_lengths_stay_apart():
    found = devices(merge_fingers.merge(NETLIST)[0])
    assert "mult=1 m=1" in found["X3"] and "mult=1 m=1" in found["X4"]
    assert found["X5"] == "X5 a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10"
    assert "C0 a vss 1e-15" in merge_fingers.merge(NETLIST)[0]


def test_order_of_first_fingers_is_kept():
    text = merge_fingers.merge(NETLIST)[0]
    names = [line.split()[0] for line in text.splitlines() if line[:1] in "XC"]
    assert names == ["X0", "C0", "X3", "X4", "X5"]


def test_garbled_or_multiplied_devices_fail():
    with pytest.raises(ValueError):
        merge_fingers.merge("X0 a g s b sky130_fd_pr__nfet_01v8 w=2 l=x ad=1 as=1 pd=1 ps=1\n")
    with pytest.raises(ValueError):
        merge_fingers.merge("X0 a g s b sky130_fd_pr__nfet_01v8 w=2 l=1 ad=1 as=1 pd=1 ps=1 m=2\n")
    with pytest.raises(ValueError):
        merge_fingers.merge("X0 a g s b sky130_fd_pr__nfet_01v8 w=2 l=1\n")
