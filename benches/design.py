#!/usr/bin/env python3
"""Production trim design file."""
import dataclasses
import json
import os
import pathlib
import shutil
import sys
import time
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from dulmera import measure  # noqa: E402
from dulmera.trim import TEMPS_C, TrimDesign, TrimError, split  # noqa: E402

import settle  # noqa: E402
import trim as bench  # noqa: E402

CONFIG = ROOT / "signoff" / "dulmera.toml"
OUTPUT = ROOT / "build" / "design" / "design.json"
GENERATED = "by benches/design.py from the tt schematic (make design)"

# typical corner of the sign-off configuration
VDD = 3.3
TEMP_C = 27
CORNER_LIBS = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
               ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
               ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

# test current of the R1 replica, as the ladder bench drives R1
R1_TEST_A = 0.41e-6

# code pairs swept from -40 to 125 degC, the tester's and mid-scale, and the residual scan step
SWEPT = (bench.PAIR_A, bench.MID, bench.PAIR_B)
SCAN_STEPS_PER_CODE = 10

# Significant digits written to the file. Five keep a resistance within 10 Ohm, a few
# percent of a ladder step, and drop the solver noise that moves the last digit ngspice prints.
DIGITS = {"p_ratio": 4, "residual": 2, "r1_ohm": 5, "r4_ohm": 5}


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise bench.BenchError("PDK_ROOT is not set")
    ngspice = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for path in [ngspice / "models" / name for name, _ in CORNER_LIBS] + [ngspice / "osdi" / name for name in OSDI]:
        if not path.is_file():
            raise bench.BenchError(f"kit file {path} is missing")
    return ngspice


def prepare(folder, ngspice):
    """Header, cell includes and ngspice init of the tt runs; returns the header and cell paths."""
    config = tomllib.loads(CONFIG.read_text())
    try:
        options = config["spice"]["options"]
        cells = [ROOT / config["library"]["schematic"].format(cell=cell) for cell in config["library"]["cells"]]
    except KeyError as key:
        raise bench.BenchError(f"{CONFIG} lacks {key}") from None
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        raise bench.BenchError("netlists missing, run make netlists: " + ", ".join(missing))

    # start from an empty folder so no file of an earlier run is read
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "spice").mkdir(parents=True)

    header = [f"* tt, {VDD} V, {TEMP_C} degC"]
    header += [f".lib {ngspice / 'models' / name} {section}" for name, section in CORNER_LIBS]
    header += [f".include {ngspice / 'models' / 'sg13g2_bondpad.lib'}",
               f".option {options}", f".temp {TEMP_C}", f".param vdd={VDD}"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "cells.spice").write_text("".join(f'.include "{path}"\n' for path in cells))

    # The kit's MOS and rppd models are OSDI devices, which ngspice must load before it reads a deck.
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {ngspice / 'osdi' / name}" for name in OSDI]
    (folder / "spice" / ".spiceinit").write_text("\n".join(init) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder / "spice")
    return str(folder / "header.spice"), str(folder / "cells.spice")


def ladder_tables(folder, header, cells):
    # Skip the direct Newton attempt of each operating point. It fails at every code and
    # gmin stepping then finds the point anyway, so the attempt only adds a third to the run.
    body = ".option noopiter\n" + (ROOT / "benches" / "ladders.cir").read_text()
    bench.run_deck(folder, "ladders", header, cells, body, [])
    rows = np.loadtxt(folder / "ladders.txt", skiprows=1)
    if rows.shape != (256, 3) or not np.array_equal(rows[:, 0], np.arange(256)):
        raise bench.BenchError("ladder table is not 256 rows of code, slope and value")
    return rows[:, 1], rows[:, 2]


def r1_fixed_units(netlist):
    """The rppd units of R1's fixed part, as the core's netlist places them."""
    units = []
    for line in pathlib.Path(netlist).read_text().splitlines():
        if line.startswith(".include"):
            units += r1_fixed_units(line.split(None, 1)[1].strip().strip('"'))
        elif line.upper().startswith("XR1F_"):
            fields = line.split()
            units.append(" ".join(fields[fields.index("rppd"):]))
    return units


def fixed_r1_ohm(folder, header, cells):
    """Resistance of R1's fixed part, from a replica of its rppd units."""
    units = r1_fixed_units(cells)
    if not units:
        raise bench.BenchError("no R1 fixed-part units (XR1F_*) in the netlists")
    nodes = ["top"] + [f"n{index}" for index in range(1, len(units))] + ["0"]
    body = [f"Itest 0 top {R1_TEST_A}"]
    body += [f"Xunit{index} {nodes[index]} {nodes[index + 1]} 0 {unit}" for index, unit in enumerate(units)]
    bench.run_deck(folder, "r1fixed", header, cells, "\n".join(body),
                   ["op", f"let r1fixed = v(top) / {R1_TEST_A}", "echo \"r1fixed $&r1fixed\" > r1fixed.txt"])
    text = (folder / "r1fixed.txt").read_text().split()
    if len(text) != 2 or text[0] != "r1fixed":
        raise bench.BenchError("no R1 fixed-part value was written")
    print(f"R1 fixed part {len(units)} units, {float(text[1]):.6g} ohm", flush=True)
    return float(text[1])


def sweeps_at_tt(folder, header, cells):
    """VREF from -40 to 125 degC at each swept code pair; returns the temperatures and {pair: VREF}."""
    control = [bench.SAVE]
    for index, pair in enumerate(SWEPT):
        if index:
            control += bench.alter_codes(VDD, *pair)
        control += bench.sweeps(tag_of(pair))
    checks = [bench.sweep_check(folder, tag_of(pair)) for pair in SWEPT]

    def check(output):
        for each in checks:
            each(output)

    bench.run_deck(folder, "sweeps", header, cells, bench.fixture(VDD, *SWEPT[0]), control, check)
    temps, vrefs = None, {}
    for pair in SWEPT:
        here, vrefs[pair] = bench.read_sweep(folder, tag_of(pair))
        if temps is not None and not np.array_equal(temps, here):
            raise bench.BenchError("the sweeps ran at different temperatures")
        temps = here
    return temps, vrefs


def check_sweeps(folder, header, cells, temps, vrefs):
    """Hold each sweep's 27 degC point and both ends to settling transients, and stop at any that fails."""
    checks = settle.Checks(folder, header, cells)
    failed = []
    for pair in SWEPT:
        for temp in bench.CHECK_TEMPS:
            label = bench.point_label(temp, VDD, pair)
            if not checks.point(label, bench.fixture(VDD, *pair), bench.vref_at(temps, vrefs[pair], temp), temp):
                failed.append(label)
    checks.summary()
    if failed:
        raise bench.BenchError("operating points that do not hold in a settling transient: " + "; ".join(failed))


def tag_of(pair):
    return f"s{pair[0]}v{pair[1]}"


def p_ratio(temps, p):
    p27, p125 = (bench.vref_at(temps, p, temp) for temp in TEMPS_C)
    return p125 / p27


def residual_scan(temps, vrefs, r1_ohm, p, c):
    """Residual of least mean box TC once the procedure has rounded to a code.

    The box TC against a fractional slope code comes from VREF taken as quadratic in 1/R1 through
    the swept codes at each temperature, because the procedure's straight line through the two
    tester codes places the least box TC about 0.4 code off at tt. The slope that the procedure
    predicts comes from that straight line. Each die is taken as the tt die moved by a fraction of a
    code, and the residual is chosen among the predicted slopes of the scan so that the mean box TC
    of the codes picked over all fractions is least. Returns the residual, the code of least box TC
    and that TC.
    """
    slopes = sorted(slope for slope, _ in vrefs)
    curves = np.array([vrefs[pair] for pair in sorted(vrefs)])
    scale = 1.0 / r1_ohm[slopes[1]]
    fit = np.polyfit(1.0 / r1_ohm[slopes] / scale - 1.0, curves, 2)
    codes = np.linspace(slopes[0], slopes[-1], (slopes[-1] - slopes[0]) * SCAN_STEPS_PER_CODE + 1)
    r1 = np.interp(codes, np.arange(len(r1_ohm)), r1_ohm)
    tc = np.array([measure.box_tc_ppm(temps, np.polyval(fit, 1.0 / r / scale - 1.0)) for r in r1])
    best = int(np.argmin(tc))
    if best in (0, len(codes) - 1):
        raise bench.BenchError(f"the least box TC lies at the end of the swept codes, slope code {codes[best]:g}")

    # predicted slope at every scanned code
    p27, p125 = (bench.vref_at(temps, p, temp) for temp in TEMPS_C)
    c27, c125 = (bench.vref_at(temps, c, temp) for temp in TEMPS_C)
    predicted = (p125 / r1 + c125) / (p27 / r1 + c27) - 1.0

    # mean box TC over the fractions for each candidate residual
    mean = np.zeros(len(codes))
    for fraction in range(SCAN_STEPS_PER_CODE):
        lattice = slice(fraction, None, SCAN_STEPS_PER_CODE)
        picked = np.argmin(abs(predicted[lattice][None, :] - predicted[:, None]), axis=1)
        mean += tc[lattice][picked] / SCAN_STEPS_PER_CODE
    choice = int(np.argmin(mean))
    return float(predicted[choice]), float(codes[best]), float(tc[best])


def significant(value, digits):
    return float(f"{value:.{digits}g}")


def design_data(r1_ohm, r4_ohm, ratio, residual):
    defaults = {field.name: field.default for field in dataclasses.fields(TrimDesign)
                if field.default is not dataclasses.MISSING}
    data = {
        "generated": GENERATED,
        "target_v": defaults["target_v"],
        "p_ratio": significant(ratio, DIGITS["p_ratio"]),
        "residual": significant(residual, DIGITS["residual"]),
        "ratio_tolerance": defaults["ratio_tolerance"],
        "vref_min_v": defaults["vref_min_v"],
        "vref_max_v": defaults["vref_max_v"],
        "r1_ohm": [significant(value, DIGITS["r1_ohm"]) for value in r1_ohm],
        "r4_ohm": [significant(value, DIGITS["r4_ohm"]) for value in r4_ohm],
    }

    # check the rounded tables as the procedure does
    TrimDesign(**{key: value for key, value in data.items() if key != "generated"})
    return data


def main():
    output = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
    folder = output.resolve().parent / "run"
    start = time.monotonic()
    header, cells = prepare(folder, kit_models())

    # measure the ladder tables and R1's fixed part
    slope_ohm, value_ohm = ladder_tables(folder, header, cells)
    r1_ohm = slope_ohm + fixed_r1_ohm(folder, header, cells)
    r4_ohm = value_ohm

    # sweep the code pairs and check their points against settling transients
    temps, vrefs = sweeps_at_tt(folder, header, cells)
    check_sweeps(folder, header, cells, temps, vrefs)

    # split VREF at the tester pairs into p and c
    tables = TrimDesign(r1_ohm=r1_ohm, r4_ohm=r4_ohm)
    p, c = split(tables, bench.PAIR_A, vrefs[bench.PAIR_A], bench.PAIR_B, vrefs[bench.PAIR_B])
    for slope, value in (bench.PAIR_A, bench.PAIR_B):
        for temp in TEMPS_C:
            print(f"reading {temp:5.1f} degC  slope {slope:3d}  value {value:3d}  "
                  f"VREF {bench.vref_at(temps, vrefs[(slope, value)], temp):.6f} V", flush=True)

    # derive p_ratio and the residual
    ratio = p_ratio(temps, p)
    residual, code, tc = residual_scan(temps, vrefs, r1_ohm, p, c)
    print(f"p(125)/p(27) = {ratio:.6f}", flush=True)
    print(f"least box TC {tc:.2f} ppm/degC at slope code {code:.1f}, residual {residual:.4e}", flush=True)

    # write the file
    data = design_data(r1_ohm, r4_ohm, ratio, residual)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(data, indent=2) + "\n")
    cpu = os.times().children_user + os.times().children_system + time.process_time()
    print(f"wrote {output} in {time.monotonic() - start:.1f} s, {cpu:.1f} s of CPU", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, TrimError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
