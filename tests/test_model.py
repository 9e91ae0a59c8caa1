"""Model bench and records: the equations and the readers."""
import math
import pathlib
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
              "mirror_d": 1.0, "mirror_tc1": 0.0, "mirror_tc2": 0.0, "line1": 0.0, "line1_tc1": 0.0,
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
