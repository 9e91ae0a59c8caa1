"""Production design file tests."""

import json
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import design as generator  # noqa: E402
from dulmera.trim import DESIGN_KEYS, TrimDesign, TrimError, read_readings, split, trim  # noqa: E402

COMMITTED = ROOT / "dulmera" / "design.json"
README = ROOT / "README.md"

# Linear ladders on the scale of the design, and the sweep temperatures of the trim bench.
R1 = np.linspace(96e3, 161e3, 256)
R4 = np.linspace(412e3, 503e3, 256)
TEMPS = np.concatenate([np.linspace(27, 125, 15), np.linspace(27, -40, 11)])


def bowed_die():
    """p and c of a die whose VREF at slope code 100 is 0.5 V less a bow of 2 mV, centred on the range."""
    p = 0.054 * (TEMPS + 273.15) / 300.15
    bow = 2e-3 * ((TEMPS - 42.5) / 82.5) ** 2
    return p, (0.5 - bow) / R4[128] - p / R1[100]


def test_split_recovers_p_and_c_from_both_code_pairs():
    p, c = bowed_die()
    (slope_a, value_a), (slope_b, value_b) = generator.bench.PAIR_A, generator.bench.PAIR_B
    vref_a = R4[value_a] * (p / R1[slope_a] + c)
    vref_b = R4[value_b] * (p / R1[slope_b] + c)
    p_found, c_found = split(TrimDesign(r1_ohm=R1, r4_ohm=R4), (slope_a, value_a), vref_a,
                             (slope_b, value_b), vref_b)
    assert np.allclose(p_found, p, rtol=1e-9) and np.allclose(c_found, c, rtol=1e-9, atol=1e-15)
    assert generator.p_ratio(TEMPS, p_found) == pytest.approx(398.15 / 300.15, rel=1e-9)


def sweeps(p, c):
    return {pair: R4[pair[1]] * (p / R1[pair[0]] + c) for pair in generator.SWEPT}


def test_residual_scan_aims_at_the_least_box_tc_of_a_symmetric_die():
    p, c = bowed_die()
    residual, code, tc = generator.residual_scan(TEMPS, sweeps(p, c), R1, p, c)
    print(f"least box TC {tc:.3f} ppm/degC at code {code}, residual {residual:.4e}")
    assert code == pytest.approx(100, abs=0.1)
    assert tc == pytest.approx(generator.measure.box_tc_ppm(TEMPS, p / R1[100] + c), rel=1e-6)

    # a box TC that rises alike on both sides puts the residual at the slope of its least value
    vref = p / R1[100] + c
    step = (p[14] / R1[101] + c[14]) / (p[0] / R1[101] + c[0]) - vref[14] / vref[0]
    assert residual == pytest.approx(vref[14] / vref[0] - 1, abs=0.15 * abs(step))


def test_residual_scan_rejects_a_least_box_tc_at_the_end_of_the_swept_codes():
    # a PTAT share with a constant beside it: the box TC falls with every step of R1
    p, _ = bowed_die()
    c = np.full_like(p, 3e-6)
    with pytest.raises(generator.bench.BenchError, match="end of the swept codes"):
        generator.residual_scan(TEMPS, sweeps(p, c), R1, p, c)


def test_design_data_rounds_and_passes_the_procedure_checks():
    data = generator.design_data(R1 + 0.123456, R4 + 0.987654, 1.33244444, 3.0046e-4)
    assert list(data)[0] == "generated"
    assert data["p_ratio"] == 1.332 and data["residual"] == 3.0e-4
    assert data["r1_ohm"][0] == 96000.0 and data["r4_ohm"][255] == 503000.0


def test_committed_design_file_loads_and_is_rounded():
    print(f"loading {COMMITTED}")
    text = COMMITTED.read_text()
    data = json.loads(text)
    assert list(data)[0] == "generated" and "benches/design.py" in data["generated"]
    assert set(data) == {"generated", *DESIGN_KEYS}
    for key, digits in generator.DIGITS.items():
        values = np.atleast_1d(data[key])
        assert all(value == generator.significant(value, digits) for value in values), key
    design = TrimDesign.from_json(COMMITTED)
    assert design.r1_ohm[0] < design.r1_ohm[128] < design.r1_ohm[255]
    assert text == json.dumps(data, indent=2) + "\n"


def test_from_json_ignores_the_generated_field_only(tmp_path):
    data = json.loads(COMMITTED.read_text())
    data["generated"] = "by a test"
    (tmp_path / "d.json").write_text(json.dumps(data))
    assert TrimDesign.from_json(tmp_path / "d.json").p_ratio == data["p_ratio"]
    data["generator"] = "by a test"
    (tmp_path / "d.json").write_text(json.dumps(data))
    with pytest.raises(TrimError, match="unknown keys generator"):
        TrimDesign.from_json(tmp_path / "d.json")


def readme_blocks():
    """The indented code blocks of the README's "Trimming a die" section, each a list of lines."""
    text = README.read_text()
    start = text.index("### Trimming a die\n")
    end = text.index("\n#", start + 1)
    blocks, current = [], []
    for line in text[start:end].splitlines():
        if line.startswith("    "):
            current.append(line[4:])
        elif current:
            blocks.append(current)
            current = []
    return blocks + ([current] if current else [])


def test_readme_trim_example_runs_as_written():
    blocks = readme_blocks()
    index = next(i for i, block in enumerate(blocks) if block[0].startswith("python3 -m dulmera trim"))
    assert len(blocks[index]) == 1 and index + 1 < len(blocks)
    command = shlex.split(blocks[index][0])
    print(f"running {blocks[index][0]}")

    # the CSV shown above the command is the file it reads
    readings = ROOT / command[command.index("--readings") + 1]
    assert next(block for block in blocks if block[0].startswith("temp_c,")) == \
        readings.read_text().splitlines()

    # python3 is this interpreter, which has the packages
    done = subprocess.run([sys.executable, *command[1:]], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    assert (done.returncode, done.stderr) == (0, "")
    assert done.stdout.splitlines() == blocks[index + 1]
    design = TrimDesign.from_json(ROOT / command[command.index("--design") + 1])
    result = trim(design, read_readings(readings))
    assert done.stdout.splitlines() == [f"slope_code = {result.slope_code}",
                                        f"value_code = {result.value_code}"]
