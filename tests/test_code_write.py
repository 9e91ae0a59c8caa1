"""Code write bench tests on records with known answers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "code_write"
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import code_write  # noqa: E402
import ngrun  # noqa: E402
from code_write import (BenchError, check_nets, evaluate, extracted_cells, glitch,  # noqa: E402
                        latch_faults, node, read_record, settled_value, worst, write_settle)
from dulmera.measure import MeasureError  # noqa: E402

US = 1e-6
ALIVE = (0.4, 0.6)


def step(old, new, edge, tau, stop=100 * US, points=20001):
    time = np.linspace(0, stop, points)
    signal = np.where(time < edge, old, new + (old - new) * np.exp(-(time - edge) / tau))
    return time, signal


# Settling after a write ---------------------------------------------------------

@pytest.mark.parametrize("old, new", [(0.50, 0.49), (0.49, 0.50)])
def test_settle_of_an_exponential_step(old, new):
    time, signal = step(old, new, 10 * US, 3 * US)
    expected = 3 * US * math.log(abs(old - new) / (0.0008 * new))
    assert write_settle(time, signal, 10 * US, 100 * US, new, 0.0008) == pytest.approx(expected, rel=1e-3)


def test_settle_counts_from_its_edge():
    early = write_settle(*step(0.50, 0.49, 10 * US, 3 * US), 10 * US, 100 * US, 0.49, 0.0008)
    late = write_settle(*step(0.50, 0.49, 30 * US, 3 * US), 30 * US, 100 * US, 0.49, 0.0008)
    assert late == pytest.approx(early, rel=1e-3)


def test_settle_fails_on_a_step_still_moving_at_its_end():
    time, signal = step(0.50, 0.49, 10 * US, 30 * US)
    with pytest.raises(MeasureError):
        write_settle(time, signal, 10 * US, 100 * US, 0.49, 0.0008)


def test_settle_needs_a_point_before_its_edge():
    time, signal = step(0.50, 0.49, 10 * US, 3 * US)
    with pytest.raises(MeasureError):
        write_settle(time[time > 20 * US], signal[time > 20 * US], 10 * US, 100 * US, 0.49, 0.0008)


# Glitch -------------------------------------------------------------------------

def test_glitch_below_a_falling_step():
    time = np.array([0, 1, 2, 12, 20]) * US
    signal = np.array([0.50, 0.50, 0.48, 0.49, 0.49])
    assert glitch(time, signal, 1 * US, 20 * US, 0.50, 0.49) == pytest.approx(0.010, abs=1e-12)


def test_glitch_above_a_rising_step_in_either_order_of_old_and_new():
    time = np.array([0, 1, 2, 12, 20]) * US
    signal = np.array([0.49, 0.49, 0.53, 0.50, 0.50])
    assert glitch(time, signal, 1 * US, 20 * US, 0.49, 0.50) == pytest.approx(0.030, abs=1e-12)
    assert glitch(time, signal, 1 * US, 20 * US, 0.50, 0.49) == pytest.approx(0.030, abs=1e-12)


def test_glitch_of_a_step_inside_its_span_is_zero():
    time, signal = step(0.50, 0.49, 10 * US, 3 * US)
    assert glitch(time, signal, 10 * US, 100 * US, 0.50, 0.49) == 0.0


def test_glitch_reads_only_its_own_write():
    time = np.array([0, 1, 2, 12, 20]) * US
    signal = np.array([0.40, 0.50, 0.50, 0.49, 0.49])
    assert glitch(time, signal, 1 * US, 20 * US, 0.50, 0.49) == 0.0


# Settled value ------------------------------------------------------------------

def test_settled_value_is_the_mean_of_a_flat_part():
    time = np.linspace(0, 10 * US, 11)
    signal = 0.5 + 20e-6 * (time / (10 * US))
    assert settled_value(time, signal, 0, 10 * US, 100e-6) == pytest.approx(0.50001, abs=1e-12)


def test_settled_value_fails_on_a_drift():
    time = np.linspace(0, 10 * US, 11)
    with pytest.raises(MeasureError, match="not settled"):
        settled_value(time, 0.5 + 200e-6 * time / (10 * US), 0, 10 * US, 100e-6)


def test_settled_value_needs_two_points():
    with pytest.raises(MeasureError):
        settled_value(np.array([0.0, 10 * US]), np.array([0.5, 0.5]), 2 * US, 8 * US, 1e-4)


# Latch states -------------------------------------------------------------------

def gates_for(code, vsw=2.0, points=3):
    return {f"{pin}{bit}": np.full(points, 0.0 if (code[index] >> bit) & 1 else vsw)
            for index, pin in enumerate(("slope", "value")) for bit in range(8)}


def test_latches_at_their_rails_pass():
    assert latch_faults(gates_for((128, 1)), np.full(3, 2.0), (128, 1), 0.1) == []


def test_a_latch_on_the_wrong_rail_is_named():
    gates = gates_for((128, 1))
    gates["slope7"], gates["value0"] = np.full(3, 2.0), np.full(3, 2.0)
    faults = latch_faults(gates, np.full(3, 2.0), (128, 1), 0.1)
    assert [fault.split(":")[0] for fault in faults] == ["slope7", "value0"]


def test_a_latch_read_against_swapped_codes_fails():
    faults = latch_faults(gates_for((128, 1)), np.full(3, 2.0), (1, 128), 0.1)
    assert sorted(fault.split(":")[0] for fault in faults) == ["slope0", "slope7", "value0", "value7"]


@pytest.mark.parametrize("level", [0.3, 1.7])
def test_a_gate_between_its_rails_fails_either_way(level):
    gates = gates_for((0, 0))
    gates["value3"] = np.array([2.0, level, 2.0])
    assert len(latch_faults(gates, np.full(3, 2.0), (0, 0), 0.1)) == 1
    gates = gates_for((0, 8))
    gates["value3"] = np.array([0.0, level, 0.0])
    assert len(latch_faults(gates, np.full(3, 2.0), (0, 8), 0.1)) == (1 if level > 0.2 else 0)


def test_latches_need_every_gate_and_a_rail():
    gates = gates_for((0, 0))
    del gates["value5"]
    with pytest.raises(MeasureError, match="value5"):
        latch_faults(gates, np.full(3, 2.0), (0, 0), 0.1)
    with pytest.raises(MeasureError):
        latch_faults(gates_for((0, 0)), np.full(3, np.nan), (0, 0), 0.1)
    broken = gates_for((0, 0))
    broken["slope2"] = np.array([2.0, np.nan, 2.0])
    with pytest.raises(MeasureError, match="slope2"):
        latch_faults(broken, np.full(3, 2.0), (0, 0), 0.1)


# Worst of the cases -------------------------------------------------------------

def test_worst_picks_each_figure_in_either_order():
    first = {"settle": 30 * US, "glitch": 0.010, "latches": 1}
    second = {"settle": 20 * US, "glitch": 0.040, "latches": 0}
    assert worst([first, second]) == (30 * US, 0.040, 0)
    assert worst([second, first]) == (30 * US, 0.040, 0)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])


# Node names in extracted cells --------------------------------------------------

def test_node_joins_levels_inside_an_extracted_block():
    assert node("xdut.xcore.x1.n", {"ptat_core"}) == "xdut.xcore.x1_n"
    assert node("xdut.xcore.x1.x2.n", {"ptat_core"}) == "xdut.xcore.x1_x2_n"


def test_node_leaves_schematic_blocks_and_block_nets_alone():
    assert node("xdut.xcore.x1.n", {"slope_ladder"}) == "xdut.xcore.x1.n"
    assert node("xdut.xslope.gate3", {"slope_ladder"}) == "xdut.xslope.gate3"
    assert node("xdut.vsw", {"ptat_core"}) == "xdut.vsw"


@pytest.fixture
def case_schematics(monkeypatch):
    monkeypatch.setattr(ngrun, "schematic", lambda cell: CASES / "schematics.spice")


def test_extracted_cells_are_those_unlike_their_schematics(case_schematics):
    assert extracted_cells(CASES / "cells.spice") == {"ptat_core", "value_ladder"}


def test_a_probe_of_an_unlabelled_net_fails_before_any_run(case_schematics):
    check_nets(CASES / "cells.spice", ["xdut.xslope.gate0", "xdut.vsw", "xdut.xcore.e2"])
    with pytest.raises(BenchError, match="value_ladder as simulated has no net gate0"):
        check_nets(CASES / "cells.spice", ["xdut.xvalue.gate0"])


# Stimulus -----------------------------------------------------------------------

def test_a_code_pin_steps_at_its_writes_with_1_ns_edges():
    wave = code_write.bit_wave([0, 1, 1, 0, 1], 2.3)
    values = [float(word.rstrip("u")) for word in wave[4:-1].split()]
    times, volts = values[0::2], values[1::2]
    edges = [code_write.write_time(index) * 1e6 for index in (0, 2, 3)]
    assert times == pytest.approx([0, edges[0], edges[0] + 1e-3, edges[1], edges[1] + 1e-3,
                                   edges[2], edges[2] + 1e-3], abs=1e-9)
    assert volts == [0, 0, 2.3, 2.3, 0, 0, 2.3]


# Whole records ------------------------------------------------------------------
# The records follow the bench's timeline with codes (0, 0), (128, 128), (0, 0),
# (255, 255), (0, 0) and settled VREF 0.500, 0.490, 0.500, 0.505, 0.500 V. Each write
# starts 0.5 us after its edge and runs in straight lines: write 1 dips to 0.480 V
# 1 us later and is back 10 us after that, write 2 peaks at 0.530 V after 2 us and is
# back 30 us later, write 3 rises to 0.505 V in 5 us, write 4 dips to 0.460 V after
# 1 us and is back 10 us later.

def test_a_good_record_gives_its_known_figures(capsys):
    figures = evaluate(read_record(CASES / "record_good.txt", ALIVE), "good", set())
    assert figures["settle"] == pytest.approx((0.5 + 2 + (30 - 0.4)) * US, abs=1e-12)
    assert figures["glitch"] == pytest.approx(0.040, abs=1e-9)
    assert figures["latches"] == 1
    lines = capsys.readouterr().out.splitlines()
    assert "within one LSB after 11.108 us, glitch 10.000 mV" in lines[1]
    assert "within one LSB after 5.096 us, glitch 0.000 mV" in lines[3]
    assert "within one LSB after 11.400 us, glitch 40.000 mV, vsw down to 1.5000 V" in lines[4]


def test_a_stuck_latch_is_named(capsys):
    figures = evaluate(read_record(CASES / "record_stuck.txt", ALIVE), "stuck", set())
    assert figures["latches"] == 0
    faults = [line for line in capsys.readouterr().out.splitlines() if "latch" in line]
    assert len(faults) == 1 and "latch slope7:" in faults[0] and "at codes (128, 128)" in faults[0]


def test_a_record_still_moving_at_the_end_of_a_hold_fails():
    with pytest.raises(BenchError, match="hold 4 .*not settled"):
        evaluate(read_record(CASES / "record_unsettled.txt", ALIVE), "unsettled", set())


def test_a_record_that_stops_early_fails():
    with pytest.raises(BenchError, match="stopped early"):
        read_record(CASES / "record_short.txt", ALIVE)


def test_a_garbled_record_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_record(CASES / "record_garbled.txt", ALIVE)


def test_a_record_without_a_gate_fails():
    data = read_record(CASES / "record_missing_gate.txt", ALIVE)
    with pytest.raises(BenchError, match=r"v\(xdut.xvalue.gate3\)"):
        evaluate(data, "missing", set())


def test_a_dead_core_fails():
    with pytest.raises(MeasureError, match="not alive"):
        read_record(CASES / "record_good.txt", (0.3, 0.45))


def test_the_bench_fails_outside_signoff():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "code_write.py")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr
