"""Datasheet table tests."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "datasheet_tables.py"
CASES = ROOT / "tests" / "cases" / "datasheet"
RUN = "make check on commit 1234abc"

spec = importlib.util.spec_from_file_location("datasheet_tables", SCRIPT)
tables = importlib.util.module_from_spec(spec)
sys.modules["datasheet_tables"] = tables
spec.loader.exec_module(tables)


def row(name="row", low=None, high=None, stretch=False):
    return tables.Row(name=name, figure="bench.figure", unit="V", low=low, high=high,
                      stretch=stretch, corners=("tt",), temps=(), supplies=(), samples=0, about="")


def generate(tmp_path, report="report.json", datasheet="datasheet.md"):
    """Run the script on the case into a copy of its datasheet; (exit code, datasheet text)."""
    target = tmp_path / "datasheet.md"
    shutil.copy(CASES / datasheet, target)
    code = tables.main(["--run", RUN, "--report", str(CASES / report),
                        "--config", str(CASES / "config.toml"), "--pending", str(CASES / "pending"),
                        "--datasheet", str(target)])
    return code, target.read_text()


def table_rows(text):
    """Cells of each table row by the row name in its parameter cell."""
    found = {}
    for line in text.splitlines():
        if line.startswith("| ") and "(`" in line:
            cells = [cell.strip() for cell in line.strip("|").split(" | ")]
            name = cells[0].split("(`")[1].split("`")[0]
            found[name] = cells
    return found


# item text

@pytest.mark.parametrize("text, value, unit, low, high, where, count", [
    ("8.2975 ppm/degC (at most 25) at slow_cold; 3 values from 7.5607 to 8.2975",
     8.2975, "ppm/degC", None, 25.0, "slow_cold", 3),
    ("0.0452 % (at least -0.3, at most 0.3) at slow_cold; 3 values from 0.0292 to 0.0452",
     0.0452, "%", -0.3, 0.3, "slow_cold", 3),
    ("-0.0157 % (at least -0.3, at most 0.3) at tt sample 2; 20 values from -0.0157 to 0.066",
     -0.0157, "%", -0.3, 0.3, "tt sample 2", 20),
    ("4.9899 uA (at most 10) at tt", 4.9899, "uA", None, 10.0, "tt", None),
    ("51.8546 dB (at least 40) at slow_cold temp=125 vdd=2.3; 18 values from 51.855 to 58.875",
     51.8546, "dB", 40.0, None, "slow_cold temp=125 vdd=2.3", 18),
    ("0.001577 nA (at most 1) at fast_hot temp=125 vdd=3.6; 12 values from 0.0001973 to 0.001577",
     0.001577, "nA", None, 1.0, "fast_hot temp=125 vdd=3.6", 12),
    ("50.1036 uVrms (at most 15) at fast_hot; 3 values from 43.93 to 50.104, 3 outside",
     50.1036, "uVrms", None, 15.0, "fast_hot", 3),
    ("1.2e-05 V (no limit) at tt, sigma of 20 samples", 1.2e-05, "V", None, None,
     "tt, sigma of 20 samples", None),
])
def test_item_text_is_parsed(text, value, unit, low, high, where, count):
    parsed = tables.parse_item_text(text)
    print(f"{text!r} -> {parsed}")
    assert parsed.value == value and parsed.unit == unit
    assert (parsed.low, parsed.high) == (low, high)
    assert parsed.where == where and parsed.count == count


@pytest.mark.parametrize("text", [
    "",
    "there is no [[bench]] named model yet",
    "8.2975 ppm/degC at slow_cold",
    "ppm/degC (at most 25) at slow_cold",
    "8.2975 ppm/degC (at most twenty) at slow_cold",
    "8.2975 ppm/degC (below 25) at slow_cold",
    "8.2975 ppm/degC (at most 25) at slow_cold; values from 7.5 to 8.3",
    "8.29x5 ppm/degC (at most 25) at slow_cold",
])
def test_garbled_item_text_fails(text):
    print(f"garbled: {text!r}")
    with pytest.raises(tables.DatasheetError):
        tables.parse_item_text(text)


@pytest.mark.parametrize("where, text", [
    ("slow_cold temp=125 vdd=3.6", "slow_cold, 125 degC, 3.6 V"),
    ("tt sample 11", "tt, sample 11"),
    ("tt, sigma of 20 samples", "tt, sigma of 20 samples"),
    ("fast_hot", "fast_hot"),
    ("fast_hot ramp=0.01 temp=-40 vdd=2.3", "fast_hot, -40 degC, 2.3 V"),
    ("slow_cold off=0.0002 temp=-40 vdd=2.3", "slow_cold, 200 us at 0 V, -40 degC, 2.3 V"),
])
def test_place_is_described(where, text):
    assert tables.describe_where(where) == text


@pytest.mark.parametrize("where", ["", "slow_cold hot", "tt sample two", "tt temp=hot",
                                   "tt speed=3", "tt ramp=slow", "tt off=long"])
def test_garbled_place_fails(where):
    with pytest.raises(tables.DatasheetError):
        tables.describe_where(where)


# worst figure

@pytest.mark.parametrize("limits, values, worst", [
    ({"high": 25}, (7.5, 8.3), 8.3),
    ({"low": 40}, (51.9, 58.9), 51.9),
    ({"low": -0.3, "high": 0.3}, (-0.125, 0.0625), -0.125),
    ({"low": -0.3, "high": 0.3}, (0.125, -0.0625), 0.125),
    ({"high": 15}, (43.9, 50.1), 50.1),
    ({}, (0.011, 0.012), 0.012),
])
def test_worst_takes_the_least_margin_in_either_order(limits, values, worst):
    figures = [tables.Figure(value, f"place {index}") for index, value in enumerate(values)]
    for order in (figures, figures[::-1]):
        found = tables.worst_of(row(**limits), order)
        print(f"{limits}, {[figure.value for figure in order]} -> {found.value}")
        assert found.value == worst


def test_table_gives_typical_and_worst_of_every_row(tmp_path, capsys):
    code, text = generate(tmp_path)
    print(capsys.readouterr().out)
    assert code == 0
    rows = table_rows(text)
    assert len(rows) == 10

    # worst from the item text, typical from values.csv at tt
    assert rows["tc_trimmed_3v3"][3:6] == ["7.25", "9.5 at fast_hot", "ppm/degC"]
    assert rows["vref_trimmed_3v3"][2:5] == ["-0.3 to 0.3", "0.03125", "-0.125 at slow_cold"]
    assert rows["supply_current"][3:5] == ["4.875", "4.875 at tt"]

    # typical at the tt points nearest to 3.3 V and 27 degC, or from the bench's tt run
    assert rows["psrr_100hz"][3] == "55.5 to 55.75 (27 degC, 2.3 and 3.6 V)"
    assert rows["psrr_100hz"][4] == "45.5 at slow_cold, 125 degC, 2.3 V"
    assert rows["startup_settle"][3:5] == ["24.75", "31.5 at tt, 125 degC"]

    # stretch rows, whose figures only values.csv holds
    assert rows["noise_stretch"][0].endswith("(`noise_stretch`, stretch)")
    assert rows["noise_stretch"][4] == "50.5 at fast_hot (missed)"
    assert rows["vref_untrimmed_sigma"][2:5] == ["none, reported", "0.0115",
                                                 "0.0115 at tt, sigma of 20 samples"]

    # sources
    assert rows["tc_trimmed_3v3"][6] == "extracted core blocks, other cells schematic"
    assert rows["model_agreement"][6].startswith("Verilog-A model against transistors")


def test_missing_figure_is_printed_with_its_reason(tmp_path, capsys):
    code, text = generate(tmp_path)
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    rows = table_rows(text)
    assert rows["model_agreement"][3:5] == ["not measured",
                                            "not measured: the Verilog-A model is not built yet"]
    assert rows["startup_kick"][4] == "not measured: the kick bench is not run yet"
    assert rows["psrr_code_pairs"][4] == "not measured: no figure in this report"
    assert "3 not measured: model_agreement, startup_kick, psrr_code_pairs" in output


def test_table_names_the_run_and_keeps_the_rest(tmp_path):
    code, text = generate(tmp_path)
    assert code == 0
    assert f"Every figure in this table comes from {RUN} (sign-off verdict OPEN)." in text
    assert "an old table" not in text
    assert text.startswith("# Case datasheet\n\nText above the table.\n\n" + tables.BEGIN + "\n")
    assert text.endswith(tables.END + "\n\nText below the table.\n")

    # a second run replaces the first table
    target = tmp_path / "datasheet.md"
    assert tables.main(["--run", RUN, "--report", str(CASES / "report.json"),
                        "--config", str(CASES / "config.toml"), "--pending", str(CASES / "pending"),
                        "--datasheet", str(target)]) == 0
    assert target.read_text() == text


# unreadable inputs

@pytest.mark.parametrize("report, datasheet, message", [
    ("no_such_report.json", "datasheet.md", "cannot read report"),
    ("report_garbled.json", "datasheet.md", "row tc_trimmed_3v3 passed, but its text cannot be read"),
    ("report_limit_changed.json", "datasheet.md", "against at most 20, the limits say at most 25"),
    ("report_stale_values.json", "datasheet.md", "differs from the worst of values.csv"),
    ("report_unknown_row.json", "datasheet.md", "rows that the configuration lacks: vref_extra"),
    ("report.json", "datasheet_no_end.md", "must hold the line"),
    ("config.toml", "datasheet.md", "is not JSON"),
])
def test_unreadable_input_fails(tmp_path, capsys, report, datasheet, message):
    code, text = generate(tmp_path, report, datasheet)
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert message in error
    assert text == (CASES / datasheet).read_text()


def test_command_line_fails_without_a_run_label(tmp_path):
    target = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", target)
    result = subprocess.run([sys.executable, str(SCRIPT), "--report", str(CASES / "report.json"),
                             "--datasheet", str(target)], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 2 and "--run" in result.stderr
    assert target.read_text() == (CASES / "datasheet.md").read_text()


def test_command_line_reports_an_error_and_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", RUN,
                             "--report", str(tmp_path / "missing.json"),
                             "--config", str(CASES / "config.toml"),
                             "--pending", str(CASES / "pending"),
                             "--datasheet", str(tmp_path / "datasheet.md")],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert result.stderr.startswith("error: cannot read report")
