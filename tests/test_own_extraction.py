"""Own extraction: selft=0 on every npn13G2, shorted dummies dropped."""
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DRAWN = ["ptat_core", "curvature", "gain_stage", "startup"]
NPN = re.compile(r"^x\S*\s.*\bnpn13g2\b", re.IGNORECASE)


def run_selft(source, target):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "own_extraction.py"), str(source), str(target)],
                          capture_output=True, text=True)


def npn_lines(path):
    return [line for line in path.read_text().splitlines() if NPN.match(line)]


def test_every_npn_gets_selft(tmp_path):
    target = tmp_path / "core.spice"
    result = run_selft(CASES / "extracted_npn.spice", target)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    lines = npn_lines(target)
    assert len(lines) == 2
    assert all(line.endswith(" selft=0") for line in lines)
    text = target.read_text()
    assert "C0 va vss 1.5f" in text
    assert "X5 vdd vdd vss rppd" in text
    for dummy in ("X3 ", "X4 ", "X6 "):
        assert f"\n{dummy}" not in text


@pytest.mark.parametrize("case", ["extracted_npn_selft.spice", "extracted_no_subckt.spice"])
def test_refused_netlists(tmp_path, case):
    result = run_selft(CASES / case, tmp_path / "out.spice")
    print(result.stderr)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("cell", DRAWN)
def test_built_extraction_has_selft(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.own.spice"
    assert path.is_file(), f"{path} missing, run make extracted"
    lines = npn_lines(path)
    print(f"{cell}: {len(lines)} npn13G2 lines")
    assert all(re.search(r"\bselft=0\b", line) for line in lines)
    assert ".subckt" in path.read_text().lower()
