"""Own layout rule tests."""

import os
import random
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "own_rules"
RULES = ROOT / "layout" / "own_rules.py"
BUILDER = ROOT / "layout" / "gds_from_boxes.py"

RULE_NAMES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f",
              "M5.e", "M5.f", "TM2.bR"]

RULE_CASES = [
    ("lu_b_pass", "LU.b worst 19.90 um (max 20) pass"),
    ("lu_b_fail", "LU.b worst 20.10 um (max 20) fail"),
    ("lu_b_diagonal_fail", "LU.b worst 20.10 um (max 20) fail"),
    ("m1_e_pass", "M1.e worst 0.230 um (min 0.22) pass"),
    ("m1_e_fail", "M1.e worst 0.210 um (min 0.22) fail"),
    ("mn_e_pass", "M2.e worst 0.250 um (min 0.24) pass"),
    ("mn_e_fail", "M2.e worst 0.230 um (min 0.24) fail"),
    ("mn_e_short_run", "M3.e no space under 2.4 um (min 0.24) pass"),
    ("mn_e_two_wide_fail", "M5.e worst 0.230 um (min 0.24) fail"),
    ("mn_f_pass", "M4.f worst 0.610 um (min 0.6) pass"),
    ("mn_f_fail", "M4.f worst 0.590 um (min 0.6) fail"),
    ("tm2_br_pass", "TM2.bR worst 5.100 um (min 5) pass"),
    ("tm2_br_fail", "TM2.bR worst 4.900 um (min 5) fail"),
]


@pytest.fixture(scope="module")
def python():
    # fail rather than skip without a klayout Python
    executable = os.environ.get("PYTHON_EXE")
    if not executable:
        pytest.fail("PYTHON_EXE is not set, it must name a Python with the klayout module")
    probe = subprocess.run([executable, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"{executable} cannot import klayout.db: {probe.stderr.strip()}")
    return executable


def build(python, case, folder):
    gds = folder / f"{case}.gds"
    result = subprocess.run([python, str(BUILDER), str(CASES / f"{case}.txt"), str(gds)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return gds


def check(python, *arguments):
    result = subprocess.run([python, str(RULES), *map(str, arguments)],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def assert_failed(result, message):
    assert result.returncode == 1
    assert message in result.stdout
    assert result.stdout.splitlines()[-1] == "OWN RULES FAIL"


# Rule figures ---------------------------------------------------------------

@pytest.mark.parametrize("case, expected", RULE_CASES)
def test_rule_figure(python, tmp_path, case, expected):
    result = check(python, build(python, case, tmp_path))
    lines = result.stdout.splitlines()
    assert any(line.startswith(f"{case} {expected}") for line in lines)

    passed = expected.endswith(" pass")
    assert lines[-1] == ("OWN RULES PASS" if passed else "OWN RULES FAIL")
    assert result.returncode == (0 if passed else 1)


def test_every_rule_reported_once(python, tmp_path):
    result = check(python, build(python, "lu_b_pass", tmp_path))
    lines = result.stdout.splitlines()
    assert lines[0].startswith("own_rules: checking ")
    assert [line.split()[1] for line in lines[1:-1]] == RULE_NAMES
    assert all(line.endswith(" no wide line") for line in lines[2:-1])
    assert lines[-1] == "OWN RULES PASS"


def test_one_failing_file_fails_the_run(python, tmp_path):
    result = check(python, build(python, "m1_e_pass", tmp_path),
                   build(python, "tm2_br_fail", tmp_path))
    assert result.stdout.count("own_rules: checking ") == 2
    assert_failed(result, "tm2_br_fail TM2.bR worst 4.900 um")


# Inputs that must fail ------------------------------------------------------

def test_missing_file(python, tmp_path):
    assert_failed(check(python, tmp_path / "absent.gds"), "cannot open")


def test_random_bytes(python, tmp_path):
    gds = tmp_path / "random.gds"
    gds.write_bytes(random.Random(7).randbytes(2000))
    assert_failed(check(python, gds), "not a GDS file")


def test_garbled_after_header(python, tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(11).randbytes(2000))
    assert_failed(check(python, gds), "klayout cannot read")


def test_truncated_gds(python, tmp_path):
    gds = build(python, "m1_e_pass", tmp_path)
    gds.write_bytes(gds.read_bytes()[:300])
    assert_failed(check(python, gds), "klayout cannot read")


def test_n_plus_without_tie(python, tmp_path):
    assert_failed(check(python, build(python, "lu_b_no_tie", tmp_path)), "no substrate tie")


def test_missing_metal1(python, tmp_path):
    assert_failed(check(python, build(python, "no_metal1", tmp_path)), "no shapes on Metal1")


def test_off_angle_edge(python, tmp_path):
    assert_failed(check(python, build(python, "off_angle", tmp_path)),
                  "neither 0, 45 nor 90 degrees on Metal2")


def test_zero_area_shape(python, tmp_path):
    assert_failed(check(python, build(python, "zero_area", tmp_path)), "zero-area shape on Metal2")


def test_several_tops_need_a_choice(python, tmp_path):
    gds = build(python, "two_tops", tmp_path)
    assert_failed(check(python, gds), "2 top cells (spare, two_tops)")

    chosen = check(python, "--top", "spare", gds)
    assert chosen.returncode == 0
    assert chosen.stdout.splitlines()[-1] == "OWN RULES PASS"


def test_unknown_top(python, tmp_path):
    assert_failed(check(python, "--top", "absent", build(python, "m1_e_pass", tmp_path)),
                  "has no cell absent")
