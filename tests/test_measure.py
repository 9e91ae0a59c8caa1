"""Measurement tests on signals with known answers."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from dulmera.__main__ import main  # noqa: E402
from dulmera.measure import (MeasureError, average, box_tc_ppm, branch_dip_pct, gain_db_at,  # noqa: E402
                             noise_contributions, noise_rms, overshoot_pct, phase_margin_deg,
                             read_wrdata, settle_time, unity_gain_hz)

TEMPS = np.arange(-40.0, 126.0, 1.0)


# Box TC ---------------------------------------------------------------------

@pytest.mark.parametrize("vertex, curve", [(40.0, -1e-6), (40.0, 1e-6), (100.0, -1e-6), (-10.0, 2e-6)])
def test_box_tc_of_a_parabola(vertex, curve):
    vref = 0.5 * (1 + curve * (TEMPS - vertex) ** 2)
    far = max(vertex + 40, 125 - vertex)
    expected = 0.5 * abs(curve) * far**2 / (0.5 * (1 + curve * (27 - vertex) ** 2) * 165) * 1e6
    assert box_tc_ppm(TEMPS, vref) == pytest.approx(expected, rel=1e-9)


def test_box_tc_sorts_two_pieces_run_outward_from_27():
    vref = 0.5 * (1 - 1e-6 * (TEMPS - 40) ** 2)
    up, down = TEMPS >= 27, TEMPS <= 27
    temp = np.concatenate((TEMPS[up], TEMPS[down][::-1]))
    both = np.concatenate((vref[up], vref[down][::-1]))
    assert box_tc_ppm(temp, both) == pytest.approx(box_tc_ppm(TEMPS, vref), rel=1e-12)


def test_box_tc_interpolates_vref_at_27_between_points():
    temp = np.arange(-40.0, 126.0, 15.0)              # 20 and 35, not 27
    vref = 0.5 * (1 + 1e-4 * (temp - 27))
    assert box_tc_ppm(temp, vref) == pytest.approx(100.0, rel=1e-9)
    assert box_tc_ppm(temp, vref, t_ref=125.0) == pytest.approx(100.0 / (1 + 98e-4), rel=1e-9)


@pytest.mark.parametrize("temp, vref, t_ref, message", [
    ([], [], 27.0, "temp_c is empty"),
    ([20.0, 30.0, 40.0], [0.5, 0.5], 27.0, "lengths differ"),
    ([20.0, 30.0], [0.5, 0.5], 27.0, "at least 3 points"),
    ([20.0, math.nan, 40.0], [0.5, 0.5, 0.5], 27.0, "NaN"),
    ([27.0, 27.5, 27.9], [0.5, 0.5, 0.5], 27.0, "below 1 degC"),
    ([30.0, 40.0, 50.0], [0.5, 0.5, 0.5], 27.0, "t_ref 27 degC lies outside"),
    ([20.0, 30.0, 40.0], [0.0, 0.0, 0.0], 27.0, "VREF at 27 degC is zero"),
])
def test_box_tc_rejects_bad_input(temp, vref, t_ref, message):
    with pytest.raises(MeasureError, match=message):
        box_tc_ppm(temp, vref, t_ref)


# Settling -------------------------------------------------------------------

TAU = 1e-6
T_SETTLE = np.linspace(0.0, 30e-6, 30001)
V_SETTLE = np.where(T_SETTLE < 1e-6, 0.0, 1 - np.exp(-(T_SETTLE - 1e-6) / TAU))


@pytest.mark.parametrize("t_start, band, final, expected", [
    (1e-6, 0.01, None, TAU * math.log(100)),
    (0.0, 0.01, None, 1e-6 + TAU * math.log(100)),
    (1e-6, 0.02, None, TAU * math.log(50)),
    (1e-6, 0.01, 1.0, TAU * math.log(100)),
    (20e-6, 0.01, None, 0.0),
])
def test_settle_time_of_an_exponential(t_start, band, final, expected):
    got = settle_time(T_SETTLE, V_SETTLE, t_start, band=band, final=final)
    assert got == pytest.approx(expected, rel=1e-4, abs=1e-12)


@pytest.mark.parametrize("knots, expected", [
    # an overshoot to 1.05, then a smaller dip to 0.97: the dip's exit through 0.99 counts
    ([(3.5, 1.05), (4.0, 1.0), (7.0, 0.97), (8.0, 1.0)], 7.0 + 0.02 / 0.03),
    # a dip to 0.95, then a smaller overshoot to 1.015: its exit through 1.01 counts
    ([(3.5, 0.95), (4.5, 1.0), (7.5, 1.015), (8.0, 1.0)], 7.5 + 0.005 / 0.015 * 0.5),
    # a small dip to 0.985, then a large overshoot to 1.05
    ([(3.5, 0.985), (4.5, 1.0), (7.5, 1.05), (8.0, 1.0)], 7.5 + 0.04 / 0.05 * 0.5),
])
def test_settle_time_takes_the_last_exit_from_the_band(knots, expected):
    t, v = zip(*([(0.0, 0.0), (1.0, 1.0), (3.0, 1.0)] + knots + [(20.0, 1.0)]))
    fine = np.linspace(0.0, 20.0, 20001)
    assert settle_time(fine, np.interp(fine, t, v), 0.5) == pytest.approx(expected - 0.5, abs=1e-9)


def test_settle_time_rejects_a_record_that_has_not_settled():
    t = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(t, 1 - np.exp(-t / 0.5), 0.0)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(t, 1 + 0.05 * np.cos(200 * t), 0.0)
    with pytest.raises(MeasureError, match="never within"):
        settle_time(T_SETTLE, V_SETTLE, 0.0, final=2.0)


@pytest.mark.parametrize("t, v, t_start, message", [
    ([], [], 0.0, "t is empty"),
    ([0.0, 1.0], [1.0], 0.0, "lengths differ"),
    ([0.0, 1.0, 2.0], [1.0, math.nan, 1.0], 0.0, "NaN"),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, "must not decrease"),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 3.0, "t_start 3 s lies outside"),
    ([0.0, 1.0, 2.0], [1.0, 0.0, 0.0], 0.0, "no band"),
])
def test_settle_time_rejects_bad_input(t, v, t_start, message):
    with pytest.raises(MeasureError, match=message):
        settle_time(t, v, t_start)


# Branch dip ------------------------------------------------------------------

def test_branch_dip_of_a_start_that_falls_back():
    # climbs to 73.5, falls to 4 and settles at 55, as a start that nearly dies again
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert branch_dip_pct(t, [0.0, 73.5, 4.0, 40.0, 55.0]) == pytest.approx((55 - 4) / 55 * 100, rel=1e-9)


@pytest.mark.parametrize("i, expected", [
    ([0.0, 20.0, 40.0, 50.0], 0.0),           # monotonic
    ([0.0, 60.0, 50.0, 50.0], 0.0),           # settling down from an overshoot
    ([0.0, 30.0, 20.0, 50.0], 20.0),          # falls by 10 after passing half of 50
    ([0.0, 20.0, 10.0, 50.0], 0.0),           # the fall comes before half of 50
    ([0.0, 40.0, 30.0, 45.0, 35.0, 50.0], 20.0),  # the larger of two falls, in either order
    ([0.0, 45.0, 35.0, 40.0, 30.0, 50.0], 30.0),
])
def test_branch_dip_counts_falls_after_half_the_final_value(i, expected):
    assert branch_dip_pct(np.arange(len(i), dtype=float), i) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("t, i, message", [
    ([0.0, 1.0], [1.0], "lengths differ"),
    ([0.0, 1.0, 2.0], [1.0, math.nan, 1.0], "NaN"),
    ([0.0, 1.0, 2.0], [1.0, 2.0, -1.0], "not positive"),
])
def test_branch_dip_rejects_bad_records(t, i, message):
    with pytest.raises(MeasureError, match=message):
        branch_dip_pct(t, i)


# Overshoot ------------------------------------------------------------------

def test_overshoot_of_a_damped_step():
    t = np.linspace(0, 10e-6, 2001)
    v = 0.5 * (1 - np.exp(-t / 1e-6) * np.cos(2 * np.pi * t / 4e-6))
    peak = v.max()
    assert overshoot_pct(t, v) == pytest.approx((peak / v[-1] - 1) * 100, rel=1e-9)
    assert 10 < overshoot_pct(t, v) < 30


@pytest.mark.parametrize("v, expected", [([0.2, 0.6, 0.5], 20.0), ([0.2, 0.4, 0.5], 0.0), ([0.7, 0.4, 0.5], 40.0)])
def test_overshoot_is_the_peak_over_the_final_value(v, expected):
    assert overshoot_pct([0.0, 1.0, 2.0], v) == pytest.approx(expected, abs=1e-9)


def test_overshoot_from_a_later_time_leaves_the_earlier_peak_out():
    t, v = [0.0, 1.0, 2.0, 3.0], [0.9, 0.2, 0.55, 0.5]
    assert overshoot_pct(t, v) == pytest.approx(80.0, abs=1e-9)
    assert overshoot_pct(t, v, t_from=1.5) == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("t, v, t_from, message", [
    ([], [], None, "t is empty"),
    ([0.0, 1.0], [1.0], None, "lengths differ"),
    ([0.0, 1.0, 2.0], [1.0, math.nan, 1.0], None, "NaN"),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], None, "must not decrease"),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 0.0], None, "not positive"),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 2.5, "lies outside"),
])
def test_overshoot_rejects_bad_input(t, v, t_from, message):
    with pytest.raises(MeasureError, match=message):
        overshoot_pct(t, v, t_from)


# Average --------------------------------------------------------------------

def test_average_of_a_ramp_on_a_non_uniform_grid():
    t = 10 * np.linspace(0, 1, 50) ** 3              # crowded near 0
    y = 3 + 2 * t
    assert average(t, y, 1.234, 7.89) == pytest.approx(3 + 1.234 + 7.89, rel=1e-12)
    assert average(t, y, 0.0, 10.0) == pytest.approx(13.0, rel=1e-12)


def test_average_weights_samples_by_time():
    t = [0.0, 1.0, 2.0, 3.0, 10.0]
    y = [0.0, 0.0, 1.0, 1.0, 1.0]
    assert average(t, y, 0.5, 10.0) == pytest.approx(8.5 / 9.5, rel=1e-12)
    assert average(t, y, 1.5, 2.5) == pytest.approx(0.75 * 0.5 + 0.5, rel=1e-12)


@pytest.mark.parametrize("t, y, window, message", [
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], (1.5, 0.5), "must come before"),
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], (-0.5, 1.0), "leaves the record"),
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], (0.5, 2.5), "leaves the record"),
    ([0.0, 1.0, 2.0], [1.0, 2.0], (0.5, 1.5), "lengths differ"),
    ([0.0, 1.0, 2.0], [1.0, math.nan, 3.0], (0.5, 1.5), "NaN"),
    ([0.0], [1.0], (0.0, 0.0), "at least 2 points"),
])
def test_average_rejects_bad_input(t, y, window, message):
    with pytest.raises(MeasureError, match=message):
        average(t, y, *window)


# Phase margin ---------------------------------------------------------------

FREQ = np.geomspace(1.0, 1e9, 1601)                  # 200 points a decade


def poles(gain, *corners):
    loop = gain * np.ones_like(FREQ, dtype=complex)
    for corner in corners:
        loop /= 1 + 1j * FREQ / corner
    return loop


def analytic(gain, *corners):
    def excess(logf):
        f = math.exp(logf)
        return math.log(gain) - sum(0.5 * math.log(1 + (f / c) ** 2) for c in corners)
    fu = math.exp(brentq(excess, 0.0, math.log(1e9), xtol=1e-14))
    return 180 - sum(math.degrees(math.atan(fu / c)) for c in corners), fu


@pytest.mark.parametrize("gain, corners", [
    (1000.0, (100.0,)), (1000.0, (100.0, 2e5)), (1000.0, (100.0, 5e4)),
    (300.0, (1e3, 1e6)), (1000.0, (100.0, 1e4, 1e4)),
], ids=["one_pole", "two_pole_64deg", "two_pole_38deg", "two_pole_far", "three_pole_unstable"])
def test_phase_margin_of_pole_loops(gain, corners):
    pm, fu = analytic(gain, *corners)
    loop = poles(gain, *corners)
    assert phase_margin_deg(FREQ, loop) == pytest.approx(pm, abs=0.02)
    assert unity_gain_hz(FREQ, loop) == pytest.approx(fu, rel=1e-3)


def test_phase_margin_of_a_right_half_plane_pole_is_negative():
    # the phase rises to +90 deg, one turn down from -270 deg
    assert phase_margin_deg(FREQ, 1000.0 / (1 - 1j * FREQ / 100.0)) == pytest.approx(-90.057, abs=0.01)


def test_phase_margin_of_one_pole_is_near_90_and_of_three_poles_negative():
    assert phase_margin_deg(FREQ, poles(1000.0, 100.0)) == pytest.approx(90.057, abs=0.01)
    assert phase_margin_deg(FREQ, poles(1000.0, 100.0, 1e4, 1e4)) < -10


@pytest.mark.parametrize("phases, expected", [
    ([-10, -100, -150, -160], 80.0), ([-10, -150, -100, -160], 30.0)])
def test_phase_margin_takes_the_first_fall_through_unity(phases, expected):
    freq = np.geomspace(10.0, 1e7, 601)
    decade = np.log10(freq)
    mag = 10 ** np.interp(decade, [1, 3, 4, 5, 6, 7], [2, 0, -0.5, 0.5, 0, -1])
    phase = np.interp(decade, [1, 3, 6, 7], phases)
    loop = mag * np.exp(1j * np.radians(phase))
    assert phase_margin_deg(freq, loop) == pytest.approx(expected, abs=1e-6)
    assert unity_gain_hz(freq, loop) == pytest.approx(1e3, rel=1e-6)


@pytest.mark.parametrize("loop, message", [
    (poles(0.5, 100.0), r"starts at 0\.49997\d*, not above 1"),
    (1000.0 + 0 * FREQ, "never falls below 1"),
    (-poles(1000.0, 100.0), "not positive"),
    (np.where(FREQ > 1e6, np.nan, poles(1000.0, 100.0)), "NaN"),
    (poles(1000.0, 100.0)[:-1], "lengths differ"),
])
def test_phase_margin_rejects_bad_loops(loop, message):
    with pytest.raises(MeasureError, match=message):
        phase_margin_deg(FREQ, loop)


# Gain and PSRR --------------------------------------------------------------

def test_gain_db_of_a_pole():
    freq = np.geomspace(1.0, 1e6, 301)
    h = 1 / (1 + 1j * freq / 1e3)
    assert gain_db_at(freq, h, 1e3) == pytest.approx(-10 * math.log10(2), abs=1e-9)
    assert gain_db_at(freq, h, 3.3e4) == pytest.approx(-10 * math.log10(1 + 33**2), abs=2e-3)
    assert gain_db_at(freq, h, 1.0) == pytest.approx(-10 * math.log10(1 + 1e-6), abs=1e-9)


def test_psrr_is_the_negated_gain_from_supply():
    freq = np.geomspace(1.0, 1e6, 301)
    h = 0.01 * (1 + 1j * freq / 1e4)                 # -40 dB, rising above 10 kHz
    assert -gain_db_at(freq, h, 100.0) == pytest.approx(40 - 10 * math.log10(1 + 1e-4), abs=1e-6)


@pytest.mark.parametrize("h, f0, message", [
    (np.ones(3), 0.5, "f0 0.5 Hz lies outside"),
    (np.ones(3), 200.0, "f0 200 Hz lies outside"),
    (np.array([1.0, 0.0, 1.0]), 20.0, "zero"),
    (np.array([1.0, math.nan, 1.0]), 20.0, "NaN"),
    (np.ones(2), 20.0, "lengths differ"),
])
def test_gain_db_rejects_bad_input(h, f0, message):
    with pytest.raises(MeasureError, match=message):
        gain_db_at([1.0, 10.0, 100.0], h, f0)


# Noise ----------------------------------------------------------------------

def test_noise_rms_of_white_and_flicker_densities():
    freq = np.geomspace(0.013, 97.0, 77)             # band edges off the grid
    white = np.full_like(freq, 10e-9)
    assert noise_rms(freq, white, 0.1, 10.0) == pytest.approx(10e-9 * math.sqrt(9.9), rel=1e-9)
    flicker = np.sqrt(1e-14 / freq)
    assert noise_rms(freq, flicker, 0.1, 10.0) == pytest.approx(math.sqrt(1e-14 * math.log(100)), rel=1e-6)


@pytest.mark.parametrize("band, density, message", [
    ((10.0, 0.1), 1e-8, "must lie below"),
    ((0.01, 10.0), 1e-8, "leaves the data"),
    ((0.1, 200.0), 1e-8, "leaves the data"),
    ((0.1, 10.0), 0.0, "must be positive"),
    ((0.1, 10.0), math.nan, "NaN"),
])
def test_noise_rms_rejects_bad_input(band, density, message):
    freq = np.geomspace(0.05, 100.0, 20)
    with pytest.raises(MeasureError, match=message):
        noise_rms(freq, np.full_like(freq, density), *band)


# wrdata files ---------------------------------------------------------------

def test_read_wrdata_of_an_ac_file():
    data = read_wrdata(CASES / "wrdata_ac.txt")
    assert list(data) == ["frequency", "v(b)", "v(a)"]
    assert data["frequency"].dtype == float
    assert np.array_equal(data["frequency"], [1e3, 1e4, 1e5])
    assert data["v(b)"][0] == complex(9.99960523e-01, -6.28293727e-03)
    assert np.array_equal(data["v(a)"], np.ones(3, dtype=complex))


def test_read_wrdata_of_a_transient_file_and_of_two_blocks():
    data = read_wrdata(CASES / "wrdata_tran.txt")
    assert list(data) == ["time", "v(b)", "i(V1)"]
    assert data["i(V1)"].dtype == float and data["i(V1)"][2] == -5e-6
    data = read_wrdata(CASES / "wrdata_two_blocks.txt")
    assert np.array_equal(data["time"], [0.0, 1e-6, 2e-6])
    assert np.array_equal(data["v(b)"], [1.0, 2.0, 3.0])


@pytest.mark.parametrize("name, message", [
    ("wrdata_other_header.txt", ":3: a block's header differs"),
    ("wrdata_short_row.txt", ":3: 2 columns, the header has 3"),
    ("wrdata_not_a_number.txt", ":3: not a number"),
    ("wrdata_nan.txt", ":3: not a number"),
    ("wrdata_header_only.txt", "no data rows"),
    ("wrdata_no_names.txt", ":1: data before the names line"),
    ("missing.txt", "cannot read"),
])
def test_read_wrdata_rejects_a_garbled_file(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


# Command line ---------------------------------------------------------------

def write_wrdata(path, scale_name, scale, **vectors):
    names, columns = [scale_name], [scale]
    for name, values in vectors.items():
        name = name.replace("_", "(", 1) + ")"        # v_vref -> v(vref)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    lines = [" " + "".join(f"{n:<16}" for n in names)]
    lines += [" " + " ".join(f"{x: .8e}" for x in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def figures(capsys, *args):
    assert main([str(a) for a in args]) == 0
    out = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def test_cli_measure_kinds(tmp_path, capsys):
    tran = write_wrdata(tmp_path / "tran.txt", "time", T_SETTLE, v_vref=0.5 * V_SETTLE,
                        i_vdd=-4e-6 - 1e-7 * T_SETTLE / 30e-6)
    assert figures(capsys, "measure", "settle", tran, "--vec", "v(vref)", "--start", 1e-6) == \
        pytest.approx({"settle_us": 4.60517}, rel=1e-4)
    assert figures(capsys, "measure", "average", tran, "--vec", "I(VDD)", "--from", 20e-6,
                   "--to", 30e-6, "--scale", -1e6, "--name", "idd_ua") == \
        pytest.approx({"idd_ua": 4.0 + 0.1 * 25 / 30}, rel=1e-5)
    ac = write_wrdata(tmp_path / "ac.txt", "frequency", FREQ, v_loop=poles(1000.0, 100.0, 2e5),
                      v_vref=0.01 * (1 + 1j * FREQ / 1e4))
    pm, fu = analytic(1000.0, 100.0, 2e5)
    got = figures(capsys, "measure", "pm", ac, "--vec", "v(loop)")
    assert got["pm_deg"] == pytest.approx(pm, abs=0.02) and got["ugf_hz"] == pytest.approx(fu, rel=1e-3)
    assert figures(capsys, "measure", "gain", ac, "--vec", "v(vref)", "--freq", 100, "--negate",
                   "--name", "psrr_100hz_db") == pytest.approx({"psrr_100hz_db": 40.0}, abs=1e-3)
    assert figures(capsys, "measure", "gain", ac, "--vec", "v(vref)", "--freq", 100) == \
        pytest.approx({"gain_db": -40.0}, abs=1e-3)
    freq = np.geomspace(0.01, 100.0, 41)
    noise = write_wrdata(tmp_path / "noise.txt", "frequency", freq, o_spectrum=np.full_like(freq, 1e-8))
    assert figures(capsys, "measure", "noise", noise, "--vec", "o(spectrum)", "--from", 0.1, "--to", 10) == \
        pytest.approx({"vn_uvrms": 0.01 * math.sqrt(9.9)}, rel=1e-5)


def test_cli_measure_errors_exit_2(tmp_path, capsys):
    tran = write_wrdata(tmp_path / "tran.txt", "time", T_SETTLE, v_vref=V_SETTLE)
    assert main(["measure", "settle", tran, "--vec", "v(nothere)", "--start", "0"]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("error: ") and "no vector v(nothere)" in captured.err
    assert main(["measure", "pm", tran, "--vec", "v(vref)"]) == 2
    assert "must be complex" in capsys.readouterr().err
    assert main(["measure", "settle", str(CASES / "wrdata_short_row.txt"), "--vec", "v(b)", "--start", "0"]) == 2
    assert "columns" in capsys.readouterr().err


def test_cli_measure_tc_from_two_sweep_pieces_through_python_m(tmp_path):
    vref = 0.5 * (1 - 1e-6 * (TEMPS - 40) ** 2)
    up, down = TEMPS >= 27, TEMPS <= 27
    hot = write_wrdata(tmp_path / "hot.txt", "temp-sweep", TEMPS[up], v_vref=vref[up])
    cold = write_wrdata(tmp_path / "cold.txt", "temp-sweep", TEMPS[down][::-1], v_vref=vref[down][::-1])
    done = subprocess.run([sys.executable, "-m", "dulmera", "measure", "tc", hot, cold, "--vec", "v(vref)"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and done.stderr == ""
    name, value = done.stdout.strip().split(" = ")
    assert name == "tc_ppm" and float(value) == pytest.approx(box_tc_ppm(TEMPS, vref), rel=1e-5)
    done = subprocess.run([sys.executable, "-m", "dulmera", "measure", "tc", hot, "--vec", "v(x)"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and done.stdout == "" and done.stderr.startswith("error: ")


# Noise contributions --------------------------------------------------------

def _summary(name):
    return (CASES / name).read_text().splitlines()


def test_noise_contributions_add_sources_by_device():
    total, powers = noise_contributions(_summary("noise_summary.txt"))
    assert total == pytest.approx(5e-6)
    # 3 uV of flicker in M1; 2.4 and 3.2 uV in R1's first unit make 4 uV; the rest is zero
    assert powers["xdut.xgain.xm1"] == pytest.approx(9e-12)
    assert powers["xdut.xcore.xr1f_0"] == pytest.approx(16e-12)
    assert powers["rs0"] == 0.0
    assert sum(powers.values()) == pytest.approx(total ** 2)


@pytest.mark.parametrize("name, message", [
    ("noise_summary_short.txt", "add up"),
    ("noise_summary_garbled.txt", "not a noise value"),
    ("noise_summary_no_total.txt", "onoise_total"),
])
def test_noise_contributions_reject_bad_summaries(name, message):
    with pytest.raises(MeasureError, match=message):
        noise_contributions(_summary(name))


def test_noise_contributions_reject_a_run_without_a_summary_interval():
    with pytest.raises(MeasureError, match="summary interval"):
        noise_contributions(["onoise_total = 5e-06", "inoise_total = 1.0"])
