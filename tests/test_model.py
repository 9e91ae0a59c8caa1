"""Model bench and records: the equations, the fit's inputs and the readers."""
import inspect
import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_records  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def plan_params():
    """The plan's sizes with no leakage, mirror or line error."""
    params = {"area_ratio": 8.0, "vdd_nom": 3.3, "q1_units": 2, "q2_units": 16, "q3_units": 2, "leak": 0.0,
              "leak_eg": 1.12, "nf": 1.018, "tnf": 1.5e-4, "dvbe_offset": 0.0, "is1": 2e-17, "is3": 2e-17,
              "xis": 2.3, "ea": 1.056, "r2": 920e3, "r3": 700e3, "rtc1": 0.0, "rtc2": 0.0, "mirror_c": 0.5,
              "mirror_c_tc1": 0.0, "mirror_c_tc2": 0.0, "mirror_d": 1.0, "mirror_tc1": 0.0, "mirror_tc2": 0.0,
              "mirror_d_gout": 0.0, "vhold": 0.5, "line1": 0.0, "line1_tc1": 0.0,
              "line1_tc2": 0.0, "line2": 0.0}
    for name, fixed in (("r1", 99e3), ("r4", 410e3)):
        params.update({f"{name}_fixed": fixed, f"{name}_fixed_tc1": 0.0, f"{name}_fixed_tc2": 0.0,
                       f"{name}_bit_tc1": 0.0, f"{name}_bit_tc2": 0.0})
        params.update({f"{name}_bit{bit}": 260.0 * 2 ** bit for bit in range(8)})
    return params


def test_ladder_adds_the_segments_of_the_bits_at_one():
    params = plan_params()
    assert model.ladder(params, "r1", 0, 0.0) == pytest.approx(99e3)
    assert model.ladder(params, "r1", 5, 0.0) == pytest.approx(99e3 + 260 + 1040)
    assert model.ladder(params, "r1", 255, 0.0) == pytest.approx(99e3 + 255 * 260)


def test_ladder_follows_its_temperature_law():
    params = plan_params() | {"r4_fixed_tc1": 1e-3, "r4_bit_tc2": 1e-6}
    expected = 410e3 * (1 + 1e-3 * 50) + 128 * 260 * (1 + 1e-6 * 2500)
    assert model.ladder(params, "r4", 128, 50.0) == pytest.approx(expected)


def test_delta_vbe_is_the_principle_without_leakage():
    params = plan_params()
    r1 = 132e3
    for temp in (-40.0, 27.0, 125.0):
        iptat = model.core(params, np.array([temp]), r1)[0][0]
        vt = model.BOLTZMANN_Q * (temp + model.KELVIN)
        assert iptat * r1 == pytest.approx(1.018 * (1 + 1.5e-4 * (temp - 27)) * vt * math.log(8), rel=1e-12)


def test_branch_current_sums_ptat_ctat_and_correction():
    params = plan_params()
    iptat, vbe1, vbe3, branch = (value[0] for value in model.core(params, np.array([27.0]), 132e3))
    assert branch == pytest.approx(iptat + vbe1 / 920e3 + (vbe1 - vbe3) / 700e3, rel=1e-12)
    assert 0.5 < vbe1 < 0.8 and 0.5 < vbe3 < 0.8


def test_vbe3_fixed_point_has_converged():
    params = plan_params()
    iptat, vbe1, vbe3, branch = (value[0] for value in model.core(params, np.array([125.0]), 132e3))
    i3 = 0.5 * branch + 2 * (vbe1 - vbe3) / 700e3
    temp_k = 125.0 + model.KELVIN
    nft = 1.018 * (1 + 1.5e-4 * 98)
    assert vbe3 == pytest.approx(nft * model.BOLTZMANN_Q * temp_k * math.log(i3 / model.saturation(params, "is3", temp_k)),
                                 abs=1e-7)


def test_leakage_raises_q1_current_and_the_branch():
    params = plan_params()
    leaky = params | {"leak": 1e-15}
    quiet = model.core(params, np.array([125.0]), 132e3)
    loud = model.core(leaky, np.array([125.0]), 132e3)
    assert loud[1][0] > quiet[1][0]
    assert loud[3][0] > quiet[3][0]
    assert model.leakage(leaky, 27.0 + model.KELVIN) == pytest.approx(1e-15)


def test_line_factor_is_one_at_the_nominal_supply():
    params = plan_params() | {"line1": 1e-3, "line2": 1e-4}
    assert model.line_factor(params, 0.0, 3.3) == pytest.approx(1.0)
    assert model.line_factor(params, 0.0, 3.6) == pytest.approx(1 + 0.3e-3 + 0.09e-4)


def test_card_reads_back(tmp_path):
    params = plan_params()
    text = model.card(params)
    assert text.startswith(f".model {model.CARD} {model.MODULE}\n")
    path = tmp_path / "card.mod"
    path.write_text(text)
    assert model_records.read_card(path) == pytest.approx(params)


def test_read_card_refuses_other_text(tmp_path):
    path = tmp_path / "other.mod"
    path.write_text(".model other d is=1e-15\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_card(path)


def test_read_raw_operating_point():
    data = model_records.read_raw(CASES / "operating_point_ascii.txt")
    assert model_records.output(data, "0_64_128")[0] == pytest.approx(0.531375)
    assert model_records.output(data, "0_192_128")[0] == pytest.approx(0.475121)
    with pytest.raises(model_records.RecordError):
        model_records.output(data, "1_64_128")


def test_read_raw_refuses_a_short_table():
    with pytest.raises(model_records.RecordError):
        model_records.read_raw(CASES / "short_table_ascii.txt")


# the fit's inputs

MACRO_INSTANCE = re.compile(r"^x\S*\s.*\bdulmera\s*$", re.IGNORECASE | re.MULTILINE)


def test_block_decks_hold_no_macro():
    for deck in (model.core_fixture(3.3, 128), model.MIRROR_CELL, model.LEAKAGE_CELL):
        assert not MACRO_INSTANCE.search(deck)
        assert not any("vref" in line.lower() for line in deck.splitlines() if not line.startswith("*"))
    assert "ptat_core" in model.core_fixture(3.3, 128) and "slope_ladder" in model.core_fixture(3.3, 128)
    assert "value_ladder" not in model.core_fixture(3.3, 128)


def test_fit_reads_the_block_runs_and_nothing_else():
    assert list(inspect.signature(model.fit).parameters) == ["blocks", "vdd"]
    assert set(model.FIT_INPUTS) == {"ladders", "replicas", "core", "mirror", "leakage"}
    assert not any("vref" in probe for probe in model.CORE_PROBES)
    blocks = synthetic_blocks(plan_params() | FIT_EXTRAS)
    with pytest.raises(model.BenchError):
        model.fit(blocks | {"macro": {}}, 3.3)
    with pytest.raises(model.BenchError):
        model.fit({name: blocks[name] for name in blocks if name != "mirror"}, 3.3)


FIT_EXTRAS = {"mirror_c_tc1": 2e-5, "mirror_c_tc2": 0.0, "mirror_d_gout": 0.0, "vhold": 0.5, "leak": 2e-15,
              "leak_eg": 1.12}
SYNTHETIC_TEMPS = np.concatenate([np.arange(27.0, 126.0, 7.0), np.arange(27.0, -41.0, -6.7)])


def synthetic_blocks(params):
    """Block runs made from the equations themselves, with temperature-flat resistors."""
    flat = {temp: 1.0 for temp in model.REPLICA_TEMPS}
    r1f = 96e3
    resistors = {"r1f": {t: r1f * v for t, v in flat.items()}, "r2": {t: params["r2"] * v for t, v in flat.items()},
                 "r3": {t: params["r3"] * v for t, v in flat.items()}, "r4f": {t: 410e3 * v for t, v in flat.items()},
                 "segment": {t: 4900.0 * v for t, v in flat.items()}}
    slope = np.array([model.ladder(params, "r1", code, 0.0) for code in range(256)]) - r1f
    value = np.array([model.ladder(params, "r4", code, 0.0) for code in range(256)])
    tables = {temp: (slope, value) for temp in model.LADDER_TEMPS}
    core, mirror = {}, {}
    keys = [(3.3, code) for code in model.FIT_SLOPES] + [(2.3, 128), (3.6, 128)]
    for supply, code in keys:
        temps = SYNTHETIC_TEMPS
        r1 = model.ladder(params, "r1", code, temps - model.TNOM)
        iptat, vbe1, vbe3, branch = model.core(params, temps, r1)
        columns = {"v(va)": vbe1, "v(vb)": vbe1, "v(vc)": vbe3, "v(vg)": np.full_like(temps, 2.0),
                   "v(xcore.e2)": iptat * r1, "v(r1)": iptat * (r1 - r1f),
                   "imd": model.md_current(params, temps, supply, code), "idd": np.full_like(temps, 5e-6)}
        core[(supply, code)] = (temps, columns)
        dt = temps - model.TNOM
        mirror[(supply, code)] = {
            "temps": temps, "mb": branch, "mirror_a": np.ones_like(temps),
            "mirror_c": params["mirror_c"] * (1 + params["mirror_c_tc1"] * dt + params["mirror_c_tc2"] * dt ** 2),
            "mirror_d": params["mirror_d"] * model.line_factor(params, dt, supply),
            "mirror_d_gout": np.zeros_like(temps)}
    # the solver's shunts add a floor of about 0.44 pA to the unit's current
    leak = model.leakage(params, SYNTHETIC_TEMPS + model.KELVIN) + 0.44e-12
    return {"ladders": tables, "replicas": resistors, "core": core, "mirror": mirror,
            "leakage": (SYNTHETIC_TEMPS, leak)}


def test_fit_recovers_the_equations_from_block_runs_alone():
    truth = plan_params() | FIT_EXTRAS
    params, quality = model.fit(synthetic_blocks(truth), 3.3)
    for name in ("nf", "tnf", "xis", "ea", "mirror_c", "mirror_c_tc1", "mirror_d", "leak_eg"):
        assert params[name] == pytest.approx(truth[name], rel=1e-3, abs=1e-9), name
    assert params["is1"] == pytest.approx(truth["is1"], rel=1e-2)
    assert params["leak"] == pytest.approx(truth["leak"], rel=1e-2)
    assert not model.out_of_range(params, quality)
    temps = SYNTHETIC_TEMPS
    for codes in ((128, 128), (0, 255), (255, 0), (85, 51), (51, 15), (15, 85)):
        assert model.vref_model(params, temps, 3.3, *codes) == pytest.approx(
            model.vref_model(truth, temps, 3.3, *codes), abs=2e-6)


def test_out_of_range_names_the_parameter():
    truth = plan_params() | FIT_EXTRAS
    params, quality = model.fit(synthetic_blocks(truth), 3.3)
    problems = model.out_of_range(params | {"nf": 0.05}, quality)
    assert len(problems) == 1 and problems[0].startswith("nf ")


# the compared code pairs and their figures

def test_pattern_pairs_tell_every_two_bits_apart():
    assert model.PATTERN_PAIRS == ((85, 51), (51, 15), (15, 85))
    for side in (0, 1):
        codes = [pair[side] for pair in model.PATTERN_PAIRS]
        for low in range(8):
            for high in range(low + 1, 8):
                assert any((code >> low) & 1 != (code >> high) & 1 for code in codes), (side, low, high)


class Figures:
    """Stands in for the transient checks and keeps what each figure was given."""

    def __init__(self):
        self.given = {}

    def figure(self, name, value, labels):
        self.given[name] = (value, labels)


def test_pair_figures_name_each_pair_and_the_worst():
    worst = {(85, 51): 0.02, (51, 15): 0.07, (15, 85): 0.05}
    labels = {pair: [f"point {pair}"] for pair in worst}
    figures = Figures()
    model.pair_figures(figures, "error_pattern_mv", model.PATTERN_PAIRS, worst, labels)
    assert figures.given == {
        "error_s85v51_mv": (0.02, ["point (85, 51)"]),
        "error_s51v15_mv": (0.07, ["point (51, 15)"]),
        "error_s15v85_mv": (0.05, ["point (15, 85)"]),
        "error_pattern_mv": (0.07, ["point (85, 51)", "point (51, 15)", "point (15, 85)"]),
    }
