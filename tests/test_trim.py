"""Trim procedure tests on synthetic dies."""

import dataclasses
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dulmera.trim import (P_RATIO, Reading, TrimDesign, TrimError,  # noqa: E402
                          read_readings, trim)

# Binary ladders with small per-bit weight errors, so that code is not linear in ohms.
BIT_ERRORS = (0.0008, -0.0005, 0.0003, -0.0009, 0.0006, -0.0002, 0.0007, -0.0004)


def ladder(base, span):
    codes = np.arange(256)
    weights = [span / 255 * 2**b * (1 + e) for b, e in enumerate(BIT_ERRORS)]
    return base + sum(((codes >> b) & 1) * w for b, w in enumerate(weights))


R1 = ladder(99e3, 66e3)               # about 132 kOhm at code 128
R4 = ladder(0.9 * 455e3, 0.2 * 455e3)  # about 455 kOhm at code 128, +-10 %
DESIGN = TrimDesign(r1_ohm=R1, r4_ohm=R4)
PAIRS = ((64, 128), (192, 128))
P27 = 0.0538                          # dVBE of an 8:1 pair at 27 degC, V


def at(table, code):
    """Resistance at a fractional code, extrapolated by the end steps beyond the table."""
    k = min(max(math.floor(code), 0), 254)
    return float(table[k] + (code - k) * (table[k + 1] - table[k]))


def die(slope_at, value_at, design=DESIGN, ratio=P_RATIO):
    """(p27, c27, p125, c125) of a die whose continuous solution sits at these codes."""
    r1, r4 = at(design.r1_ohm, slope_at), at(design.r4_ohm, value_at)
    s = min(max(round(slope_at), 0), 255)
    c27 = design.target_v / r4 - P27 / design.r1_ohm[s]
    p125 = P27 * ratio
    dc = design.residual * (P27 / r1 + c27) - (p125 - P27) / r1
    return P27, c27, p125, c27 + dc


def vref(model, temp, s, v, design=DESIGN):
    p27, c27, p125, c125 = model
    p, c = (p27, c27) if temp == 27 else (p125, c125)
    return design.r4_ohm[v] * (p / design.r1_ohm[s] + c)


def readings(model, design=DESIGN, pairs=PAIRS):
    return [Reading(temp, s, v, vref(model, temp, s, v, design))
            for s, v in pairs for temp in (27.0, 125.0)]


def slope_at_code(model, s):
    return vref(model, 125, s, 128) / vref(model, 27, s, 128) - 1


# The continuous solution sits 0.45 or 0.55 of a step past a code, for both codes.
@pytest.mark.parametrize("slope_at, value_at", [
    (128.45, 128.55), (128.55, 128.45), (10.45, 200.55), (10.55, 200.45),
    (216.45, 3.55), (40.55, 250.45), (77.45, 77.45), (177.55, 177.55),
    (0.45, 0.45), (-0.45, -0.45), (254.55, 254.55), (255.45, 255.45),
    (128.49, 128.51), (128.51, 128.49),
])
def test_trim_recovers_codes_on_either_side_of_a_rounding_boundary(slope_at, value_at):
    model = die(slope_at, value_at)
    result = trim(DESIGN, readings(model))
    assert (result.slope_code, result.value_code) == (
        min(max(round(slope_at), 0), 255), min(max(round(value_at), 0), 255))
    assert np.allclose([result.p27, result.c27, result.p125, result.c125], model, rtol=1e-9)
    assert result.predicted_vref27 == pytest.approx(
        0.5 * R4[result.value_code] / at(R4, value_at), rel=1e-12)
    assert result.predicted_slope == pytest.approx(slope_at_code(model, result.slope_code), abs=1e-12)
    assert abs(result.predicted_slope) < 0.55 * abs(slope_at_code(model, 1) - slope_at_code(model, 0))


@pytest.mark.parametrize("slope_at, value_at", [(100.45, 60.55), (100.55, 60.45)])
@pytest.mark.parametrize("residual", [0.002, -0.0015])
def test_trim_aims_at_a_nonzero_residual_slope(residual, slope_at, value_at):
    design = dataclasses.replace(DESIGN, residual=residual)
    result = trim(design, readings(die(slope_at, value_at, design), design))
    assert (result.slope_code, result.value_code) == (round(slope_at), round(value_at))
    assert result.predicted_slope == pytest.approx(residual, abs=3e-4 * 0.55)


def test_trim_accepts_readings_in_any_order_and_the_ratio_within_tolerance():
    model = die(150.3, 90.7, ratio=P_RATIO * 1.012)
    result = trim(DESIGN, list(reversed(readings(model))))
    assert (result.slope_code, result.value_code) == (150, 91)


@pytest.mark.parametrize("slope_at, value_at, what", [
    (-0.55, 128.0, "slope trim out of range"), (255.55, 128.0, "slope trim out of range"),
    (-40.0, 128.0, "slope trim out of range"), (128.0, -0.55, "value trim out of range"),
    (128.0, 255.55, "value trim out of range"), (128.0, 300.0, "value trim out of range"),
])
def test_trim_rejects_a_die_out_of_trim_range(slope_at, value_at, what):
    with pytest.raises(TrimError, match=what):
        trim(DESIGN, readings(die(slope_at, value_at)))


# Dies whose VREF rises with temperature at mid code, and falls.
RISING = die(216.3, 128.0)
FALLING = die(40.7, 128.0)


def test_the_rising_and_falling_dies_have_slopes_of_both_signs():
    for s in (64, 128, 192):
        assert slope_at_code(RISING, s) > 1e-3
    for s in (64, 128, 192):
        assert slope_at_code(FALLING, s) < -1e-3
    assert trim(DESIGN, readings(RISING)).slope_code == 216
    assert trim(DESIGN, readings(FALLING)).slope_code == 41


def swap(rows, pair_indexes):
    """Swap the 27 and 125 degC values of the given code pairs (0 = A, 1 = B)."""
    rows = list(rows)
    for k in pair_indexes:
        a, b = rows[2 * k], rows[2 * k + 1]
        rows[2 * k], rows[2 * k + 1] = a._replace(vref_v=b.vref_v), b._replace(vref_v=a.vref_v)
    return rows


@pytest.mark.parametrize("model", [RISING, FALLING], ids=["rising", "falling"])
@pytest.mark.parametrize("pairs", [(0, 1), (0,), (1,)], ids=["full_swap", "pair_a", "pair_b"])
def test_trim_rejects_a_temperature_swap(model, pairs):
    with pytest.raises(TrimError, match=r"p\(125\)/p\(27\) = .* swapped"):
        trim(DESIGN, swap(readings(model), pairs))


def test_trim_rejects_a_ratio_just_beyond_tolerance():
    with pytest.raises(TrimError, match="swapped"):
        trim(DESIGN, readings(die(128.0, 128.0, ratio=P_RATIO * 1.016)))
    with pytest.raises(TrimError, match="swapped"):
        trim(DESIGN, readings(die(128.0, 128.0, ratio=P_RATIO * 0.984)))


def test_trim_rejects_a_negative_ptat_share():
    rows = readings((-P27, 1.5e-6, -P27 * P_RATIO, 1.6e-6))
    with pytest.raises(TrimError, match=r"p\(27\) = .* must be positive"):
        trim(DESIGN, rows)


GOOD = readings(die(128.3, 128.3))


@pytest.mark.parametrize("rows, message", [
    (GOOD[:3], r"missing reading: codes \(s=192, v=128\) at 125 degC"),
    (GOOD[1:], r"missing reading: codes \(s=64, v=128\) at 27 degC"),
    ([GOOD[0]._replace(vref_v=None)] + GOOD[1:], "missing reading: .* has no value"),
    (GOOD[:2] + [GOOD[2]._replace(vref_v=math.nan)] + GOOD[3:], "missing reading: .* has no value"),
    (GOOD + [GOOD[1]], "duplicate reading"),
    (GOOD[:3] + [GOOD[2]], "duplicate reading"),
    (GOOD[:3] + [GOOD[3]._replace(vref_v=0.66)], r"implausible reading: .* 0\.66 V"),
    ([GOOD[0]._replace(vref_v=0.3)] + GOOD[1:], r"implausible reading: .* 0\.3 V"),
    (GOOD[:3] + [GOOD[3]._replace(temp_c=85.0)], "temperature must be 27 or 125"),
    (GOOD[:3] + [GOOD[3]._replace(value_code=256)], "value code must be an integer"),
    (GOOD[:3] + [GOOD[3]._replace(slope_code=-1)], "slope code must be an integer"),
    (GOOD + [Reading(27.0, 100, 100, 0.5)], "exactly two code pairs, got 3"),
    ([], "exactly two code pairs, got 0"),
])
def test_trim_rejects_bad_readings(rows, message):
    with pytest.raises(TrimError, match=message):
        trim(DESIGN, rows)


def test_trim_rejects_two_pairs_with_the_same_r1():
    rows = readings(die(128.3, 128.3), pairs=((64, 100), (64, 150)))
    with pytest.raises(TrimError, match="different R1"):
        trim(DESIGN, rows)


def write_design(path, **changes):
    data = {"target_v": 0.5, "p_ratio": P_RATIO, "ratio_tolerance": 0.015, "residual": 0.0,
            "r1_ohm": list(R1), "r4_ohm": list(R4), "vref_min_v": 0.35, "vref_max_v": 0.65}
    data.update(changes)
    data = {k: v for k, v in data.items() if v is not None}
    path.write_text(json.dumps(data))
    return path


def test_design_loads_from_json(tmp_path):
    design = TrimDesign.from_json(write_design(tmp_path / "d.json", residual=0.001))
    assert design.residual == 0.001 and design.p_ratio == pytest.approx(1.3460, abs=1e-4)
    assert np.array_equal(design.r1_ohm, R1) and np.array_equal(design.r4_ohm, R4)


@pytest.mark.parametrize("changes, message", [
    ({"residual": None}, "lacks residual"),
    ({"r4_ohm": None}, "lacks r4_ohm"),
    ({"r1_ohm": list(R1[:255])}, "r1_ohm must hold 256 values"),
    ({"r4_ohm": list(R4) + [1e6]}, "r4_ohm must hold 256 values"),
    ({"r1_ohm": list(R1[::-1])}, "r1_ohm must increase"),
    ({"target_v": "0.5"}, "target_v must be a finite number"),
    ({"vref_min_v": 0.6}, "vref_min_v < target_v"),
    ({"slope": 1}, "unknown keys slope"),
])
def test_design_json_rejects_missing_keys_and_bad_tables(tmp_path, changes, message):
    with pytest.raises(TrimError, match=message):
        TrimDesign.from_json(write_design(tmp_path / "d.json", **changes))


def test_design_json_rejects_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(TrimError, match="cannot read design file"):
        TrimDesign.from_json(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"target_v\": 0.5,")
    with pytest.raises(TrimError, match="not JSON"):
        TrimDesign.from_json(tmp_path / "bad.json")


def test_readings_csv_reads_a_good_file():
    rows = read_readings(CASES / "readings_good.csv")
    assert [(r.temp_c, r.slope_code, r.value_code) for r in rows] == [
        (27.0, 64, 128), (125.0, 64, 128), (27.0, 192, 128), (125.0, 192, 128)]
    assert rows[0].vref_v == 0.526596 and rows[3].vref_v == 0.4722841
    assert trim(DESIGN, rows).slope_code == 128


@pytest.mark.parametrize("name, message", [
    ("readings_garbled_columns.csv", r":3: garbled row, expected 4 columns, got 3"),
    ("readings_garbled_number.csv", r":4: garbled row, not a number"),
    ("readings_bad_header.csv", "first line must be temp_c,slope_code,value_code,vref_v"),
])
def test_readings_csv_rejects_a_garbled_file(name, message):
    with pytest.raises(TrimError, match=message):
        read_readings(CASES / name)


def test_readings_csv_keeps_an_empty_value_as_missing(tmp_path):
    text = (CASES / "readings_good.csv").read_text().replace("0.4722841", "")
    (tmp_path / "r.csv").write_text(text)
    rows = read_readings(tmp_path / "r.csv")
    assert rows[3].vref_v is None
    with pytest.raises(TrimError, match="missing reading"):
        trim(DESIGN, rows)
    with pytest.raises(TrimError, match="cannot read readings file"):
        read_readings(tmp_path / "none.csv")


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "dulmera", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_cli_trim_prints_both_codes(tmp_path):
    model = die(77.55, 180.45)
    lines = ["temp_c,slope_code,value_code,vref_v"]
    lines += [f"{r.temp_c:g},{r.slope_code},{r.value_code},{r.vref_v:.9f}" for r in readings(model)]
    (tmp_path / "r.csv").write_text("\n".join(lines) + "\n")
    done = run_cli("trim", "--design", write_design(tmp_path / "d.json"),
                   "--readings", tmp_path / "r.csv")
    assert (done.returncode, done.stdout, done.stderr) == (0, "slope_code = 78\nvalue_code = 180\n", "")


def test_cli_trim_reports_an_error_with_exit_code_2(tmp_path):
    rows = swap(readings(RISING), (0, 1))
    lines = ["temp_c,slope_code,value_code,vref_v"]
    lines += [f"{r.temp_c:g},{r.slope_code},{r.value_code},{r.vref_v:.9f}" for r in rows]
    (tmp_path / "r.csv").write_text("\n".join(lines) + "\n")
    done = run_cli("trim", "--design", write_design(tmp_path / "d.json"),
                   "--readings", tmp_path / "r.csv")
    assert done.returncode == 2 and done.stdout == ""
    assert done.stderr.startswith("error: p(125)/p(27) = 0.74")
    done = run_cli("trim", "--design", tmp_path / "d.json", "--readings", CASES / "readings_garbled_number.csv")
    assert done.returncode == 2 and "error:" in done.stderr and "garbled row" in done.stderr
