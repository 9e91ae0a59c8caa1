#!/usr/bin/env python3
"""Trim bench: the production procedure on simulated tester readings."""
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from dulmera import measure, trim  # noqa: E402

import ngrun  # noqa: E402
import settle  # noqa: E402
from post import check_alive  # noqa: E402

# tester code pairs, mid-scale and the supplies read after trim
PAIR_A = (64, 128)
PAIR_B = (192, 128)
MID = (128, 128)
SUPPLIES = (2.3, 3.3, 3.6)

# production design file, generated at tt and loaded as a tester loads it
DESIGN = ROOT / "dulmera" / "design.json"

# sweep grids from 27 degC outward; the stops sit just past the ends so rounding keeps them
HOT_SWEEP = "dc temp 27 125.001 7"
COLD_SWEEP = "dc temp 27 -40.001 -6.7"
HOT_POINTS = 15
COLD_POINTS = 11

# a sweep's points checked against a transient: 27 degC and both ends
CHECK_TEMPS = (27.0, 125.0, -40.0)


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))


def code_bits(prefix, code):
    return [(f"V{prefix}{bit}", (code >> bit) & 1) for bit in range(8)]


def fixture(vdd, slope, value, cell="dulmera", nodes=(), ripple=False):
    """The macro with its supply, code pins and load.

    cell and nodes name a rewired top level and its added ports. With ripple, the supply
    carries an ac stimulus and every code pin at 1 is driven from it.
    """
    lines = [
        "* supply through 1 ohm",
        f"Vsup vsup 0 dc {vdd} ac 1" if ripple else f"Vsup vsup 0 {vdd}",
        "Rsup vsup vdd 1",
        "",
        "* code pins through 1 kOhm",
    ]
    for prefix, pin, code in (("s", "slope", slope), ("v", "value", value)):
        for bit in range(8):
            high = (code >> bit) & 1
            if ripple:
                lines.append(f"V{prefix}{bit} d{prefix}{bit} {'vsup' if high else '0'} 0")
            else:
                lines.append(f"V{prefix}{bit} d{prefix}{bit} 0 {vdd if high else 0}")
            lines.append(f"R{prefix}{bit} d{prefix}{bit} {pin}{bit} 1k")
    pins = " ".join(f"slope{bit}" for bit in range(8)) + " " + " ".join(f"value{bit}" for bit in range(8))
    lines += [
        "",
        f"Xdut vdd 0 vref {' '.join([pins, *nodes])} {cell}",
        "",
        "* next stage: a PMOS pair's gates and 2 pF of wire",
        f"Vload vload 0 {vdd}",
        "Rtail vload tail 2meg",
        "Xin1 0 vref tail vload sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u",
        "Xin2 0 vref tail vload sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u",
        "Cwire vref 0 2p",
    ]
    return "\n".join(lines)


def alter_codes(vdd, slope, value):
    lines = []
    for prefix, code in (("s", slope), ("v", value)):
        for name, bit in code_bits(prefix, code):
            lines.append(f"alter {name} dc={vdd if bit else 0}")
    return lines


SAVE = "save v(vref) v(xdut.xcore.e2) v(xdut.r1)"
VR1F = "let vr1f = v(xdut.xcore.e2) - v(xdut.r1)"


def sweeps(tag, vectors=("v(vref)", "vr1f"), lets=(VR1F,)):
    """Control lines for two temperature sweeps from 27 degC outward."""
    lines = []
    for half, sweep in (("hot", HOT_SWEEP), ("cold", COLD_SWEEP)):
        lines += [sweep, *lets, f"wrdata {tag}_{half}.txt {' '.join(vectors)}"]
    return lines


def run_deck(folder, name, header, netlist, body, control, check=None):
    print(f"running {name}", flush=True)
    control_block = "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                                *control, "quit", ".endc", ".end", ""])
    try:
        ngrun.run(folder, name, header, netlist, body + "\n\n" + control_block, check)
    except ngrun.RunError as error:
        raise BenchError(str(error)) from None


def read_columns(folder, tag, vectors=("v(vref)", "vr1f"), alive=True):
    """Join the two sweeps of one run, checking every point and, on transistors, the alive window."""
    temps, columns = [], {name: [] for name in vectors}
    for half, points in (("hot", HOT_POINTS), ("cold", COLD_POINTS)):
        data = measure.read_wrdata(folder / f"{tag}_{half}.txt")
        scale = next(iter(data.values()))
        end = 125.0 if half == "hot" else -40.0
        if len(scale) != points or abs(scale[-1] - end) > 1e-6:
            raise BenchError(f"{tag} {half} sweep stopped after {len(scale)} of {points} points")
        if alive:
            check_alive(data["v(vref)"], data["vr1f"], f"{tag} {half} sweep")
        temps.append(scale)
        for name in vectors:
            columns[name].append(data[name])
    return np.concatenate(temps), {name: np.concatenate(parts) for name, parts in columns.items()}


def read_sweep(folder, tag):
    temps, columns = read_columns(folder, tag)
    return temps, columns["v(vref)"]


def sweep_check(folder, tag, vectors=("v(vref)", "vr1f"), start=None):
    """A retry test: the sweep must hold the live state at every point.

    start, if given, is called with VREF at the sweep's first point, 27 degC, and raises
    RunError when that point does not hold in its transient, so the sweep starts again
    from the next seed.
    """
    def check(output):
        try:
            temps, columns = read_columns(folder, tag, vectors)
        except (BenchError, measure.MeasureError) as error:
            raise ngrun.RunError(str(error)) from None
        if start is not None:
            start(float(columns["v(vref)"][0]))
    return check


def starting(checks, circuit, supply, pair):
    """A sweep's start test: its 27 degC point must hold in its transient."""
    label = point_label(27.0, supply, pair)

    def start(vref):
        if not checks.agrees(label, circuit, vref, 27.0):
            raise ngrun.RunError(f"{label}: VREF {vref:.5f} V is not the state that a transient settles in")
    return start


def readings_check(folder):
    """A retry test: every reading must come from a live core."""
    def check(output):
        for tag in ("a", "b"):
            try:
                data = measure.read_wrdata(folder / f"read_{tag}.txt")
                check_alive(data["v(vref)"], data["vr1f"], f"reading run {tag}")
            except measure.MeasureError as error:
                raise ngrun.RunError(str(error)) from None
    return check


def vref_at(temps, vrefs, temp):
    index = int(np.argmin(abs(temps - temp)))
    if abs(temps[index] - temp) > 1e-6:
        raise BenchError(f"no point at {temp} degC")
    return float(vrefs[index])


def main():
    folder, header, netlist, vdd = environment()

    design = trim.TrimDesign.from_json(DESIGN)

    # tester readings: both code pairs at 27 and 125 degC, checked live by the retry test
    control = [SAVE]
    for tag, (slope, value) in (("a", PAIR_A), ("b", PAIR_B)):
        control += alter_codes(vdd, slope, value)
        control += [HOT_SWEEP, VR1F, f"wrdata read_{tag}.txt v(vref) vr1f"]
    run_deck(folder, "readings", header, netlist, fixture(vdd, *PAIR_A), control, readings_check(folder))

    readings = []
    for tag, (slope, value) in (("a", PAIR_A), ("b", PAIR_B)):
        data = measure.read_wrdata(folder / f"read_{tag}.txt")
        temps = next(iter(data.values()))
        if len(temps) != HOT_POINTS:
            raise BenchError(f"reading run {tag} incomplete")
        for temp in trim.TEMPS_C:
            vref = vref_at(temps, data["v(vref)"], temp)
            readings.append(trim.Reading(temp, slope, value, vref))
            print(f"reading {temp:5.1f} degC  slope {slope:3d}  value {value:3d}  VREF {vref:.6f} V",
                  flush=True)

    result = trim.trim(design, readings)
    codes = (result.slope_code, result.value_code)
    print(f"slope_code = {result.slope_code}")
    print(f"value_code = {result.value_code}")

    # trimmed sweeps at each supply, then mid-scale at the corner's supply
    checks = settle.Checks(folder, header, netlist)
    for supply in SUPPLIES:
        run_deck(folder, f"sweep_{tag_of(supply)}", header, netlist, fixture(supply, *codes),
                 [SAVE] + sweeps(tag_of(supply)),
                 sweep_check(folder, tag_of(supply), start=starting(checks, fixture(supply, *codes), supply, codes)))
    run_deck(folder, "sweep_mid", header, netlist, fixture(vdd, *MID), [SAVE] + sweeps("mid"),
             sweep_check(folder, "mid", start=starting(checks, fixture(vdd, *MID), vdd, MID)))

    # every point that a figure rests on, against its settling transient
    read_labels = []
    for reading in readings:
        label = point_label(reading.temp_c, vdd, (reading.slope_code, reading.value_code))
        checks.point(label, fixture(vdd, reading.slope_code, reading.value_code), reading.vref_v, reading.temp_c)
        read_labels.append(label)
    sweep_labels = {}
    for tag, supply, pair in [(tag_of(supply), supply, codes) for supply in SUPPLIES] + [("mid", vdd, MID)]:
        temps, vrefs = read_sweep(folder, tag)
        sweep_labels[tag] = []
        for temp in CHECK_TEMPS:
            label = point_label(temp, supply, pair)
            checks.point(label, fixture(supply, *pair), vref_at(temps, vrefs, temp), temp)
            sweep_labels[tag].append(label)

    for supply in SUPPLIES:
        tag = tag_of(supply)
        temps, vrefs = read_sweep(folder, tag)
        error = (vref_at(temps, vrefs, 27.0) / design.target_v - 1) * 100
        checks.figure(f"vref_error_{tag}_pct", error, read_labels + sweep_labels[tag][:1])
        checks.figure(f"tc_{tag}_ppm", measure.box_tc_ppm(temps, vrefs), read_labels + sweep_labels[tag])

    temps, vrefs = read_sweep(folder, "mid")
    checks.figure("vref_untrimmed_v", vref_at(temps, vrefs, 27.0), sweep_labels["mid"][:1], "{:.6f}")
    checks.figure("tc_untrimmed_ppm", measure.box_tc_ppm(temps, vrefs), sweep_labels["mid"])
    checks.summary()


def point_label(temp, supply, pair):
    return f"{temp:g} degC {supply:g} V codes ({pair[0]}, {pair[1]})"


def tag_of(supply):
    return f"{supply:.1f}".replace(".", "v")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
