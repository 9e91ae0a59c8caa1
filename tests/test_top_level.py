"""Top level rewiring tests."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "top_level"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dulmera.top_level import TOP_LEVEL, TopLevelError, logical_lines, read_split, split_node  # noqa: E402


def lines_of(text):
    return [line for line in logical_lines(text) if line.strip()]


def test_split_rewrites_the_gain_stage_line_alone():
    text = (CASES / "top.spice").read_text()
    split = split_node(text, "gain_stage", "vg", "vgs", "top_loop")
    before = lines_of(text)[1:]
    after = lines_of(split)
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert changed == [
        (".subckt top vdd vss vref code0 code1", ".subckt top_loop vdd vss vref code0 code1 vg vgs"),
        ("xgain vdd vss va vb vg gain_stage", "xgain vdd vss va vb vgs gain_stage"),
        (".ends top", ".ends top_loop"),
    ]


def test_split_moves_an_input_pin_too():
    split = split_node((CASES / "top.spice").read_text(), "gain_stage", "vb", "vbs", "top_skew")
    assert "xgain vdd vss va vbs vg gain_stage" in split
    assert "xcore vdd vss vg va vb vref core" in split


@pytest.mark.parametrize("case, count", [("no_gain_stage.spice", 0), ("two_gain_stages.spice", 2)])
def test_split_needs_exactly_one_gain_stage(case, count):
    with pytest.raises(TopLevelError, match=f"one instance of gain_stage in top, found {count}"):
        split_node((CASES / case).read_text(), "gain_stage", "vg", "vgs", "top_loop")


@pytest.mark.parametrize("node, new_node, message", [
    ("vc", "vcs", "connects vc 0 times"),
    ("vg", "va", "va is already a node"),
    ("vg", "vref", "vref is already a node"),
])
def test_split_rejects_a_pin_that_does_not_fit(node, new_node, message):
    with pytest.raises(TopLevelError, match=message):
        split_node((CASES / "top.spice").read_text(), "gain_stage", node, new_node, "top_loop")


def test_split_rejects_a_node_that_reaches_nothing_else():
    text = (CASES / "top.spice").read_text().replace("xgain vdd vss va vb vg", "xgain vdd vss va vb vn")
    with pytest.raises(TopLevelError, match="vn reaches nothing but xgain"):
        split_node(text, "gain_stage", "vn", "vns", "top_loop")


def test_split_keeps_no_old_name():
    with pytest.raises(TopLevelError, match="must not keep the name top"):
        split_node((CASES / "top.spice").read_text(), "gain_stage", "vg", "vgs", "TOP")


@pytest.mark.parametrize("node, new_node", [("vg", "vgs"), ("vb", "vbs")])
def test_the_project_top_level_fits(node, new_node):
    split = read_split("gain_stage", node, new_node, "dulmera_split")
    gain_stage = [line for line in lines_of(split) if line.endswith(" gain_stage")]
    assert len(gain_stage) == 1 and new_node in gain_stage[0].split()
    assert len(lines_of(split)) == len(lines_of(TOP_LEVEL.read_text())) - 1
