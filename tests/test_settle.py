"""Settling-transient checks of the DC points, without ngspice."""
import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "settle"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ngrun  # noqa: E402
import settle  # noqa: E402
import trim as bench  # noqa: E402

DECKS = ("benches/psrr.sp", "benches/noise.sp")


def fake_transient(finals):
    """A stand-in for settle.transient that returns the final VREF of each point by file name."""
    def transient(folder, name, header, netlist, circuit, temp=None, probes=("v(vref)",)):
        final = finals[name]
        if isinstance(final, Exception):
            raise final
        return {probe: final for probe in probes}
    return transient


@pytest.fixture
def checks(tmp_path):
    return settle.Checks(tmp_path, "header.spice", "cells.spice")


# Ramped sources -----------------------------------------------------------------

def test_a_plain_source_ramps_from_zero():
    assert settle.ramped("Vsup vsup 0 3.3") == "Vsup vsup 0 dc 3.3 pwl(0 0 10u 3.3)"


def test_a_parameter_keeps_its_ac_value_and_ramps():
    line = settle.ramped("Vsup vsup 0 dc {vdd} ac 1", ramp="20u")
    assert line == "Vsup vsup 0 dc {vdd} ac 1 pwl(0 0 20u {vdd})"


def test_a_current_source_with_a_unit_ramps():
    assert settle.ramped("Itest 0 top 0.41u") == "Itest 0 top dc 0.41u pwl(0 0 10u 0.41u)"


def test_zero_sources_and_other_lines_stay():
    circuit = "\n".join(["Vlo lo 0 0", "Vinj vg vgs dc 0 ac 1", "Iinj 0 vg dc 0 ac 0", "Vs ds0 0 0.0",
                         "Rs0 lo slope0 1k", "* code pins", "Xdut vdd 0 vref dulmera", "Cwire vref 0 2p"])
    assert settle.ramped(circuit) == circuit


def test_a_source_with_its_own_waveform_fails():
    with pytest.raises(settle.SettleError, match="waveform"):
        settle.ramped("Vsup vsup 0 dc 3.3 pwl(0 0 1m 3.3)")


def test_every_nonzero_source_of_a_fixture_ramps():
    ramped = settle.ramped(bench.fixture(2.3, 1, 128)).splitlines()
    sources = [line for line in ramped if line.startswith(("V", "I"))]
    print(f"{len(sources)} sources in the fixture")
    for line in sources:
        value = line.split()[3]
        assert ("pwl(0 0 10u" in line) == (value != "0"), line
    assert sum("pwl" in line for line in sources) == 4


# Circuit part of a deck ---------------------------------------------------------

def test_circuit_drops_control_nodesets_initial_conditions_and_temperature():
    circuit = settle.circuit_of((CASES / "seeded_deck.sp").read_text())
    lines = circuit.splitlines()
    assert "Vsup vsup 0 dc {vdd} ac 1" in lines
    assert ".subckt pair a b" in lines and ".ends" in lines
    assert "Cload bias 0 2p" in lines
    for dropped in (".control", ".nodeset", "+ v(", ".ic", ".temp", "print", ".end"):
        assert not any(line.startswith(dropped) and line != ".ends" for line in lines), dropped


def test_circuit_of_a_bench_deck_ramps_its_supply_and_code_sources():
    for deck in DECKS:
        print(f"circuit of {deck}")
        circuit = settle.ramped(settle.circuit_of(ngrun.strip_title((ROOT / deck).read_text())))
        assert "Vsup vsup 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})" in circuit
        assert "Vlo lo 0 0" in circuit.splitlines()
        assert ".control" not in circuit
        assert "dulmera.spice" not in circuit


# Points and figures -------------------------------------------------------------

def test_a_point_within_the_limit_holds(checks, monkeypatch, capsys):
    monkeypatch.setattr(settle, "transient", fake_transient({"settle_codes_0_255": 0.50005}))
    assert checks.point("codes (0, 255)", "", 0.50000)
    assert checks.held(["codes (0, 255)"])
    assert checks.figure("psrr_0_255_db", 52.1234, ["codes (0, 255)"])
    assert "psrr_0_255_db = 52.1234" in capsys.readouterr().out


def test_a_point_beyond_the_limit_voids_its_figures(checks, monkeypatch, capsys):
    monkeypatch.setattr(settle, "transient", fake_transient({"settle_codes_0_0": 0.5, "settle_codes_255_255": 0.5002}))
    assert checks.point("codes (0, 0)", "", 0.5)
    assert not checks.point("codes (255, 255)", "", 0.5)
    assert not checks.figure("pm_deg", 60.0, ["codes (0, 0)", "codes (255, 255)"], "{:.4g}")
    assert checks.figure("pm_0_0_deg", 61.0, ["codes (0, 0)"], "{:.4g}")
    out = capsys.readouterr().out
    assert "pm_deg =" not in out
    assert "void pm_deg: its points codes (255, 255) do not hold" in out
    assert "pm_0_0_deg = 61" in out


def test_an_undecided_point_voids_its_figures_and_the_worst(checks, monkeypatch, capsys):
    failure = settle.SettleError("settle_m40_degc: the settling transient failed at every step and ramp")
    monkeypatch.setattr(settle, "transient", fake_transient({"settle_m40_degc": failure, "settle_27_degc": 0.5}))
    assert not checks.point("-40 degC", "", 0.5)
    assert checks.point("27 degC", "", 0.5)
    assert checks.results["-40 degC"] is None
    assert not checks.held(["-40 degC"])
    assert not checks.figure("tc_ppm", 8.0, ["27 degC", "-40 degC"])
    assert checks.worst_mv() is None
    checks.summary()
    out = capsys.readouterr().out
    assert "transient check -40 degC: not decided" in out
    assert "transient_worst_mv" not in out


def test_a_label_never_checked_does_not_hold(checks):
    checks.results["codes (0, 0)"] = 0.0
    assert not checks.held(["codes (0, 0)", "codes (255, 0)"])


def test_the_worst_difference_is_by_magnitude(checks, capsys):
    checks.results.update({"a": 2e-5, "b": -7e-5, "c": 0.0})
    assert checks.worst_mv() == pytest.approx(0.07)
    checks.summary()
    assert "transient_worst_mv = 0.0700" in capsys.readouterr().out


def test_no_point_checked_has_no_worst(checks):
    assert checks.worst_mv() is None


# ngrun's --settle option --------------------------------------------------------

def test_settle_is_off_by_default():
    args = ngrun.arguments(["benches/psrr.sp"])
    assert not args.settle and args.post is None


def test_settle_goes_with_post_processing():
    args = ngrun.arguments(["benches/noise.sp", "--post", "noise", "--settle"])
    assert args.settle and args.post == "noise" and args.deck == "benches/noise.sp"


def test_an_unknown_option_fails():
    with pytest.raises(SystemExit):
        ngrun.arguments(["benches/psrr.sp", "--settled"])


def test_every_run_of_the_decks_checks_its_point():
    runs = 0
    for config in sorted((ROOT / "signoff").glob("*.toml")) + [ROOT / "benches" / "records.toml"]:
        for entry in tomllib.loads(config.read_text()).get("bench", []):
            words = entry.get("command", "").split()
            if any(deck in words for deck in DECKS):
                print(f"{config.name}: {entry['command']}")
                assert words[:2] == ["python3", "benches/ngrun.py"], entry["command"]
                assert ngrun.arguments(words[2:]).settle, f"{config.name} {entry['name']}"
                runs += 1
    assert runs == 3


def test_the_decks_print_their_operating_point():
    for deck in DECKS:
        assert f'echo "{ngrun.SETTLED} = $&{ngrun.SETTLED}"' in (ROOT / deck).read_text(), deck


def test_a_deck_without_its_operating_point_fails():
    with pytest.raises(ngrun.RunError, match="printed no vref_v"):
        ngrun.operating_point("psrr_100hz_db = 55.5\n")


DECK_OUTPUT = "\n".join(["Circuit: * Dulmera bench", "vref_v = 5.000120e-01", "gain100             =  -5.555600e+01",
                         "psrr_100hz_db = 55.556", "v(vref) = 5.000120e-01", "Total analysis time = 0.1"])
POST_OUTPUT = "output noise 45.39 uVrms, 0.1 to 10 Hz; share of its power:\n  block ptat_core 58.71 %\n" \
              "noise_gain_stage_pct = 41.22\n"


def test_figures_pass_through_without_settle(capsys):
    ngrun.report(DECK_OUTPUT, POST_OUTPUT)
    out = capsys.readouterr().out.splitlines()
    assert out == ["vref_v = 5.000120e-01", "gain100             =  -5.555600e+01", "psrr_100hz_db = 55.556",
                   "output noise 45.39 uVrms, 0.1 to 10 Hz; share of its power:", "  block ptat_core 58.71 %",
                   "noise_gain_stage_pct = 41.22"]


def test_a_held_point_passes_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(settle, "transient", fake_transient({"settle_noise_operating_point": 0.50003}))
    checks, label, circuit = ngrun.settle_checks(tmp_path, "header.spice", "cells.spice", "noise", "")
    checks.point(label, circuit, ngrun.operating_point(DECK_OUTPUT))
    ngrun.report(DECK_OUTPUT, POST_OUTPUT, checks, (label,))
    out = capsys.readouterr().out
    for figure in ("vref_v = 5.000120e-01", "gain100 = -5.555600e+01", "psrr_100hz_db = 55.556",
                   "noise_gain_stage_pct = 41.22", "  block ptat_core 58.71 %"):
        assert figure in out.splitlines(), figure
    assert "void" not in out


def test_a_failed_point_voids_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(settle, "transient", fake_transient({"settle_psrr_operating_point": 0.4995}))
    checks, label, circuit = ngrun.settle_checks(tmp_path, "header.spice", "cells.spice", "psrr", "")
    checks.point(label, circuit, ngrun.operating_point(DECK_OUTPUT))
    ngrun.report(DECK_OUTPUT, POST_OUTPUT, checks, (label,))
    lines = capsys.readouterr().out.splitlines()
    assert not [line for line in lines if ngrun.FIGURE.match(line)]
    for name in ("vref_v", "gain100", "psrr_100hz_db", "noise_gain_stage_pct"):
        assert f"void {name}: its points psrr operating point do not hold in a transient" in lines


def test_a_retry_test_refuses_a_point_off_its_transient(checks, monkeypatch):
    calls = []
    monkeypatch.setattr(settle, "transient", fake_transient({"settle_codes_128_128": 0.50181}))
    test = checks.holding("codes (128, 128)", "R1 a 0 1", lambda output: float(output), calls.append)
    with pytest.raises(ngrun.RunError, match="not the state that a transient settles in"):
        test("0.51807")
    test("0.50185")
    assert calls == ["0.51807", "0.50185"]


def test_a_retry_test_runs_the_transient_once(checks, monkeypatch):
    runs = []

    def transient(folder, name, header, netlist, circuit, temp=None, probes=("v(vref)",)):
        runs.append(name)
        return {probe: 0.5 for probe in probes}
    monkeypatch.setattr(settle, "transient", transient)
    test = checks.holding("codes (0, 0)", "R1 a 0 1", float)
    test("0.50002")
    assert checks.point("codes (0, 0)", "R1 a 0 1", 0.50002)
    assert runs == ["settle_codes_0_0"]


def test_a_retry_test_refuses_an_undecided_transient(checks, monkeypatch):
    monkeypatch.setattr(settle, "transient", fake_transient({"settle_codes_0_0": settle.SettleError("failed")}))
    with pytest.raises(ngrun.RunError):
        checks.holding("codes (0, 0)", "R1 a 0 1", float)("0.5")
    assert not checks.point("codes (0, 0)", "R1 a 0 1", 0.5)
    assert checks.worst_mv() is None


def test_a_sweep_restarts_when_its_first_point_is_off_its_transient(checks, monkeypatch):
    monkeypatch.setattr(settle, "transient", fake_transient({"settle_27_degc_2_3_v_codes_160_128": 0.4894}))
    start = bench.starting(checks, "R1 a 0 1", 2.3, (160, 128))
    with pytest.raises(ngrun.RunError, match="27 degC 2.3 V codes \\(160, 128\\)"):
        start(0.4777)
    start(0.48945)
