"""Merging of parallel extracted fingers"""

import importlib.util
import pathlib

import pytest

SPEC = importlib.util.spec_from_file_location(
    "merge_parallel", pathlib.Path(__file__).resolve().parents[1] / "layout" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_parallel)

NETLIST = """* cell, extracted
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=4 ps=10 w=1 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=5 pd=12 as=6 ps=14 w=1 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X4 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 a b 1e-15
.ends cell
"""


def merged(text):
    lines, before, after = merge_parallel.merge(text.splitlines(keepends=True))
    return [line.split() for line in lines], before, after


def parameters(tokens):
    return dict(token.split("=") for token in tokens if "=" in token)


def test_fingers_in_both_orders_become_one_instance():
    lines, before, after = merged(NETLIST)
    assert (before, after) == (4, 2)
    fets = [tokens for tokens in lines if tokens and tokens[0].startswith("Xm")]
    assert len(fets) == 2
    three = parameters(fets[0])
    assert fets[0][1:5] == ["a", "g", "b", "vss"]
    assert three["m"] == "3" and three["mult"] == "3"
    # node a: ad 1 and 5 as drain, as 4 as source of the swapped finger
    assert float(three["ad"]) == pytest.approx((1 + 4 + 5) / 3, rel=1e-5)
    assert float(three["pd"]) == pytest.approx((4 + 10 + 12) / 3, rel=1e-5)
    assert float(three["as"]) == pytest.approx((2 + 3 + 6) / 3, rel=1e-5)
    assert float(three["ps"]) == pytest.approx((6 + 8 + 14) / 3, rel=1e-5)


def test_other_width_and_other_elements_stay():
    lines, _, _ = merged(NETLIST)
    single = parameters([tokens for tokens in lines if tokens and tokens[0] == "Xm1"][0])
    assert single["w"] == "2" and "m" not in single
    assert ["X4", "a", "b", "sky130_fd_pr__cap_mim_m3_1", "l=10", "w=10"] in lines
    assert ["Cw0", "a", "b", "1e-15"] in lines
    assert lines[-1] == [".ends", "cell"]


def test_garbled_instance_fails():
    with pytest.raises(ValueError):
        merged("X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l\n")
    with pytest.raises(ValueError):
        merged("X0 a g b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(ValueError):
        merged("X0 a g b vss nfet w=1 l=0.15\n")


def test_multiplied_input_fails():
    with pytest.raises(ValueError):
        merged("X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n")
