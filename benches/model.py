#!/usr/bin/env python3
"""Model bench: fit the Verilog-A model from block runs and compare it with the transistors."""
import os
import pathlib
import re
import sys

import numpy as np
from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from dulmera import measure, trim  # noqa: E402

import ngrun  # noqa: E402
import trim as bench  # noqa: E402

OSDI = ROOT / "build" / "model" / "dulmera.osdi"
MODULE = "dulmera_va"
CARD = "dulmera_fit"

# ladders are tabled at two temperatures; fixed resistors and a segment unit at three give the curvature
LADDER_TEMPS = (27.0, 125.0)
REPLICA_TEMPS = (27.0, 125.0, -40.0)
TNOM = 27.0
KELVIN = 273.15
BOLTZMANN_Q = 1.380649e-23 / 1.602176634e-19

# code pairs whose sweeps feed the fit; the tester's two give the readings too
FIT_PAIRS = (bench.PAIR_A, bench.MID, bench.PAIR_B)
AREA_RATIO = 8.0

# band gap of the collector-substrate leakage, silicon's
LEAK_EG = 1.12

# vectors of the fit sweeps
PROBES = ["v(vref)", "vr1f", "v(xdut.va)", "v(xdut.vc)", "v(xdut.xcore.e2)", "idd"]
SAVE = "save v(vref) v(xdut.va) v(xdut.vc) v(xdut.xcore.e2) v(xdut.r1) i(vsup)"
LETS = (bench.VR1F, "let idd = -i(vsup)")

# rppd replicas of the fixed resistors, by the unit names of the schematics
REPLICAS = {"r1f": "XR1F_", "r2": "XR2A_", "r3": "XR3A_", "r4f": "XRF", "segment": "XR0_1 "}
REPLICA_TEST_A = 0.5e-6

# VREF's weight against the node voltages in the joint fit
VREF_WEIGHT = 3.0

# fixed-point steps for VBE3, as in the Verilog-A model
VBE3_STEPS = 8


class BenchError(Exception):
    pass


def pair_tag(pair):
    return f"s{pair[0]}v{pair[1]}"


# block runs: ladders and fixed resistors

def ladder_tables(folder, header):
    """Slope and value ladder resistance against code at each ladder temperature."""
    cells = ngrun.schematic_netlist(folder)
    text = (ROOT / "benches" / "ladders.cir").read_text()
    circuit, control = re.split(r"^\.control", text, maxsplit=1, flags=re.MULTILINE)
    tables = {}
    for temp in LADDER_TEMPS:
        name = f"ladders_{temp:+.0f}"

        # Skip the direct Newton attempt, which fails at every code before gmin stepping finds the point.
        body = ".option noopiter\n" + circuit + f".temp {temp}\n.control" + control
        (folder / "ladders.txt").unlink(missing_ok=True)
        output = ngrun.simulate(folder, name, ngrun.compose(header, cells, body, ""))
        if not output or "ladder_ok = 1" not in output:
            raise BenchError(f"{name}: ladder run failed or its steps are not monotonic, see {name}.log")
        (folder / "ladders.txt").rename(folder / f"{name}.txt")
        rows = np.loadtxt(folder / f"{name}.txt", skiprows=1)
        if rows.shape != (256, 3) or not np.array_equal(rows[:, 0], np.arange(256)):
            raise BenchError(f"{name}: ladder table is not 256 rows of code, slope and value")
        tables[temp] = (rows[:, 1], rows[:, 2])
        print(f"ladders at {temp:g} degC: slope {rows[0, 1]:.1f} to {rows[-1, 1]:.1f} ohm, "
              f"value {rows[0, 2]:.1f} to {rows[-1, 2]:.1f} ohm", flush=True)
    return tables


def units(prefix):
    """The rppd units of a fixed resistor, as the schematic netlists place them."""
    found = []
    for cell in ngrun.CELLS:
        for line in ngrun.schematic(cell).read_text().splitlines():
            if line.upper().startswith(prefix.upper()):
                fields = line.split()
                found.append(" ".join(fields[fields.index("rppd"):]))
    if not found:
        raise BenchError(f"no units {prefix}* in the schematic netlists")
    return found


def fixed_resistors(folder, header):
    """Fixed resistors and one ladder segment at three temperatures, from replicas of their units."""
    body = []
    for name, prefix in REPLICAS.items():
        chain = units(prefix)
        nodes = [name] + [f"{name}_{index}" for index in range(1, len(chain))] + ["0"]
        body.append(f"I{name} 0 {name} {REPLICA_TEST_A}")
        body += [f"X{name}_{index} {nodes[index]} {nodes[index + 1]} 0 {unit}" for index, unit in enumerate(chain)]
    columns = " ".join(f"$&{name}_ohm" for name in REPLICAS)
    control = [".control", "set num_threads=1", "echo \"temp " + " ".join(REPLICAS) + "\" > replicas.txt"]
    for temp in REPLICA_TEMPS:
        control += [f"option temp={temp}", "op",
                    *[f"let {name}_ohm = v({name}) / {REPLICA_TEST_A}" for name in REPLICAS],
                    f"echo \"{temp} {columns}\" >> replicas.txt"]
    control += ["quit", ".endc", ".end", ""]
    deck = ngrun.compose(header, ngrun.schematic_netlist(folder), "\n".join(body + [""] + control), "")
    if not ngrun.simulate(folder, "replicas", deck):
        raise BenchError("replicas: run failed, see replicas.log")
    rows = np.loadtxt(folder / "replicas.txt", skiprows=1, ndmin=2)
    if rows.shape != (len(REPLICA_TEMPS), len(REPLICAS) + 1):
        raise BenchError("replicas: expected one row of every resistance at each temperature")
    values = {name: {temp: rows[index, column + 1] for index, temp in enumerate(REPLICA_TEMPS)}
              for column, name in enumerate(REPLICAS)}
    for name in REPLICAS:
        print(f"{name} at 27 degC: {values[name][27.0]:.1f} ohm", flush=True)
    return values


def law(points):
    """First- and second-order coefficients of a resistance exactly through its three temperatures."""
    dts = np.array(REPLICA_TEMPS) - TNOM
    ratio = np.array([points[temp] for temp in REPLICA_TEMPS]) / points[TNOM]
    tc2, tc1, _ = np.polyfit(dts, ratio, 2)
    return tc1, tc2


# block runs: the macro's nodes over temperature

def fit_runs(folder, header, netlist, vdd):
    """The core's nodes at the fit code pairs at the corner's supply, and mid-scale at every supply."""
    # One deck a pair: a code change after the cold sweep's last point at -40 degC fails to converge.
    runs = {}
    for pair in FIT_PAIRS:
        tag = pair_tag(pair)
        bench.run_deck(folder, tag, header, netlist, bench.fixture(vdd, *pair), [SAVE] + bench.sweeps(tag, PROBES, LETS),
                       bench.sweep_check(folder, tag, PROBES))
        runs[pair] = bench.read_columns(folder, tag, PROBES)

    # mid-scale at the other supplies gives the line sensitivity
    supply_runs = {vdd: runs[bench.MID]}
    for supply in bench.SUPPLIES:
        if abs(supply - vdd) < 1e-9:
            continue
        tag = f"mid_{bench.tag_of(supply)}"
        bench.run_deck(folder, tag, header, netlist, bench.fixture(supply, *bench.MID),
                       [SAVE] + bench.sweeps(tag, PROBES, LETS), bench.sweep_check(folder, tag, PROBES))
        supply_runs[supply] = bench.read_columns(folder, tag, PROBES)
    return runs, supply_runs


# production trim on the transistors

def readings(runs):
    found = []
    for pair in (bench.PAIR_A, bench.PAIR_B):
        temps, columns = runs[pair]
        for temp in trim.TEMPS_C:
            found.append(trim.Reading(temp, pair[0], pair[1], bench.vref_at(temps, columns["v(vref)"], temp)))
    return found


def trimmed_runs(folder, header, netlist, codes):
    sweeps = {}
    for supply in bench.SUPPLIES:
        tag = f"trimmed_{bench.tag_of(supply)}"
        bench.run_deck(folder, tag, header, netlist, bench.fixture(supply, *codes), [bench.SAVE] + bench.sweeps(tag),
                       bench.sweep_check(folder, tag))
        sweeps[supply] = bench.read_sweep(folder, tag)
    return sweeps


# the model's equations, as the Verilog-A module evaluates them

def bits(code):
    return np.array([(code >> bit) & 1 for bit in range(8)], dtype=float)


def ladder(params, name, code, dt):
    weights = np.array([params[f"{name}_bit{bit}"] for bit in range(8)])
    fixed = params[f"{name}_fixed"] * (1 + params[f"{name}_fixed_tc1"] * dt + params[f"{name}_fixed_tc2"] * dt ** 2)
    return fixed + bits(code) @ weights * (1 + params[f"{name}_bit_tc1"] * dt + params[f"{name}_bit_tc2"] * dt ** 2)


def saturation(params, name, temp_k):
    t0 = TNOM + KELVIN
    vt = BOLTZMANN_Q * temp_k
    return (params[name] * (temp_k / t0) ** (params["xis"] / params["nf"])
            * np.exp(-params["ea"] / (params["nf"] * vt) * (1 - temp_k / t0)))


def leakage(params, temp_k):
    t0 = TNOM + KELVIN
    return params["leak"] * (temp_k / t0) ** 3 * np.exp(params["leak_eg"] / BOLTZMANN_Q * (1 / t0 - 1 / temp_k))


def core(params, temp_c, r1):
    """I_PTAT, VBE1, VBE3 and the branch current at temperatures temp_c with R1 given."""
    temp_k = np.asarray(temp_c, dtype=float) + KELVIN
    t0 = TNOM + KELVIN
    dt = temp_k - t0
    vt = BOLTZMANN_Q * temp_k
    nft = params["nf"] * (1 + params["tnf"] * dt)
    rho = 1 + params["rtc1"] * dt + params["rtc2"] * dt ** 2
    r2, r3 = params["r2"] * rho, params["r3"] * rho
    leak = leakage(params, temp_k)
    extra = (params["q2_units"] - params["q1_units"]) * leak

    dvbe0 = nft * vt * np.log(params["area_ratio"]) + params["dvbe_offset"]
    dvbe = dvbe0 + nft * vt * np.log(1 + extra * r1 / dvbe0)
    iptat = dvbe / r1
    vbe1 = nft * vt * np.log((iptat + extra) / saturation(params, "is1", temp_k))
    vbe3 = vbe1
    for _ in range(VBE3_STEPS):
        branch = iptat + vbe1 / r2 + (vbe1 - vbe3) / r3 + params["q2_units"] * leak
        i3 = params["mirror_c"] * branch + 2 * (vbe1 - vbe3) / r3 - params["q3_units"] * leak
        vbe3 = nft * vt * np.log(i3 / saturation(params, "is3", temp_k))
    branch = iptat + vbe1 / r2 + (vbe1 - vbe3) / r3 + params["q2_units"] * leak
    return iptat, vbe1, vbe3, branch


def line_factor(params, dt, supply):
    delta = supply - params["vdd_nom"]
    return (1 + (params["line1"] + params["line1_tc1"] * dt + params["line1_tc2"] * dt ** 2) * delta
            + params["line2"] * delta ** 2)


def vref_model(params, temp_c, supply, slope, value):
    dt = np.asarray(temp_c, dtype=float) - TNOM
    r1 = ladder(params, "r1", slope, dt)
    r4 = ladder(params, "r4", value, dt)
    branch = core(params, temp_c, r1)[3]
    mirror = params["mirror_d"] * (1 + params["mirror_tc1"] * dt + params["mirror_tc2"] * dt ** 2)
    return r4 * mirror * branch * line_factor(params, dt, supply)


# the fit

def fit_ladder(tables, which, name, offset, fixed_tc2, bit_tc2):
    """Fixed part and bit weights at 27 and 125 degC; the second-order terms come from the replicas."""
    column = 0 if which == "slope" else 1
    matrix = np.column_stack([np.ones(256)] + [[(code >> bit) & 1 for code in range(256)] for bit in range(8)])
    solved = {}
    for temp in LADDER_TEMPS:
        solved[temp], *_ = np.linalg.lstsq(matrix, tables[temp][column] + offset.get(temp, 0.0), rcond=None)
    hot = LADDER_TEMPS[1] - TNOM

    def first_order(cold, warm, tc2):
        return ((warm / cold - 1) - tc2 * hot ** 2) / hot

    params = {f"{name}_fixed": solved[TNOM][0], f"{name}_fixed_tc2": fixed_tc2, f"{name}_bit_tc2": bit_tc2,
              f"{name}_fixed_tc1": first_order(solved[TNOM][0], solved[LADDER_TEMPS[1]][0], fixed_tc2),
              f"{name}_bit_tc1": first_order(solved[TNOM][1:].sum(), solved[LADDER_TEMPS[1]][1:].sum(), bit_tc2)}
    for bit in range(8):
        params[f"{name}_bit{bit}"] = solved[TNOM][bit + 1]

    # worst table error of the fitted form
    worst = 0.0
    for temp in LADDER_TEMPS:
        fitted = np.array([ladder(params, name, code, temp - TNOM) for code in range(256)])
        worst = max(worst, float(np.max(abs(fitted / (tables[temp][column] + offset.get(temp, 0.0)) - 1))) * 100)
    return params, worst


def bounded(residual):
    """Residuals with a large finite stand-in where a trial point leaves the equations' domain.

    A circuit that the equations do not describe (a planted fault, say) drives the fit towards
    negative currents, and the fit must still end on a model whose error the bench can print.
    """
    return np.nan_to_num(residual, nan=1e9, posinf=1e9, neginf=-1e9)


def fit(tables, resistors, runs, supply_runs, vdd):
    params = {"area_ratio": AREA_RATIO, "vdd_nom": 3.3, "q1_units": 2, "q2_units": 16, "q3_units": 2,
              "leak": 0.0, "leak_eg": LEAK_EG}
    quality = {}

    # ladders, R1's fixed part counted into the slope ladder's fixed part
    segment_tc2 = law(resistors["segment"])[1]
    found, quality["ladder_r1_pct"] = fit_ladder(tables, "slope", "r1", resistors["r1f"], law(resistors["r1f"])[1],
                                                 segment_tc2)
    params.update(found)
    found, quality["ladder_r4_pct"] = fit_ladder(tables, "value", "r4", {}, law(resistors["r4f"])[1], segment_tc2)
    params.update(found)

    # rppd law from R2A; R3A is the same unit
    tc1, tc2 = law(resistors["r2"])
    params.update(r2=resistors["r2"][TNOM], r3=resistors["r3"][TNOM], rtc1=tc1, rtc2=tc2)

    # the data of the fit pairs at the corner's supply
    temps = np.concatenate([runs[pair][0] for pair in FIT_PAIRS])
    column = {name: np.concatenate([runs[pair][1][name] for pair in FIT_PAIRS]) for name in PROBES}
    r1 = np.concatenate([ladder(params, "r1", pair[0], runs[pair][0] - TNOM) for pair in FIT_PAIRS])
    r4 = np.concatenate([ladder(params, "r4", pair[1], runs[pair][0] - TNOM) for pair in FIT_PAIRS])
    temp_k = temps + KELVIN
    dt = temps - TNOM
    vt = BOLTZMANN_Q * temp_k
    rho = 1 + params["rtc1"] * dt + params["rtc2"] * dt ** 2
    dvbe, vbe1, vbe3 = column["v(xdut.xcore.e2)"], column["v(xdut.va)"], column["v(xdut.vc)"]

    # delta VBE: NF, TNF and an offset
    def dvbe_error(x):
        return x[0] * (1 + x[1] * dt) * vt * np.log(AREA_RATIO) + x[2] * 1e-3 - dvbe
    solution = optimize.least_squares(dvbe_error, [1.018, 1.5e-4, 0.0], x_scale=[1e-2, 1e-4, 1.0])
    params.update(nf=solution.x[0], tnf=solution.x[1], dvbe_offset=solution.x[2] * 1e-3)
    quality["dvbe_uv"] = float(np.max(abs(dvbe_error(solution.x)))) * 1e6

    # VBE1 at the PTAT current of the model: IS1, XIS, EA
    placeholders = {"is1": 1e-17, "is3": 1e-17, "xis": 0.0, "ea": 0.0, "mirror_c": 0.5}
    iptat = core(params | placeholders, temps, r1)[0]
    nft = params["nf"] * (1 + params["tnf"] * dt)
    target = np.log(iptat) - vbe1 / (nft * vt)
    matrix = np.column_stack([np.ones_like(dt), np.log(temp_k / (TNOM + KELVIN)) / params["nf"],
                              -(1 - temp_k / (TNOM + KELVIN)) / (params["nf"] * vt)])
    (log_is1, xis, ea), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    params.update(is1=float(np.exp(log_is1)), xis=float(xis), ea=float(ea))
    quality["vbe1_uv"] = float(np.max(abs(core(params | {"is3": params["is1"], "mirror_c": 0.5}, temps, r1)[1]
                                          - vbe1))) * 1e6

    # VBE3 at the MC copy plus the correction current: IS3 and MC's ratio
    def vbe3_error(x):
        trial = params | {"is3": np.exp(x[0]) * params["is1"], "mirror_c": x[1]}
        return bounded((core(trial, temps, r1)[2] - vbe3) * 1e3)
    with np.errstate(invalid="ignore", over="ignore", divide="ignore"):
        solution = optimize.least_squares(vbe3_error, [0.0, 0.5])
    params.update(is3=float(np.exp(solution.x[0]) * params["is1"]), mirror_c=float(solution.x[1]))
    quality["vbe3_uv"] = float(np.max(abs(vbe3_error(solution.x)))) * 1e3

    # line sensitivity from mid-scale at each supply, against the corner's own
    line_temps, reference = supply_runs[vdd][0], supply_runs[vdd][1]["v(vref)"]
    supplies = sorted(supply_runs)

    def line_error(x):
        trial = params | dict(zip(("line1", "line1_tc1", "line1_tc2", "line2"), x * [1e-3, 1e-5, 1e-7, 1e-3]))
        errors = []
        for supply in supplies:
            temps_here, columns = supply_runs[supply]
            if not np.array_equal(temps_here, line_temps):
                raise BenchError("the mid-scale sweeps ran at different temperatures")
            ratio = line_factor(trial, line_temps - TNOM, supply) / line_factor(trial, line_temps - TNOM, vdd)
            errors.append((ratio - columns["v(vref)"] / reference) * 1e6)
        return np.concatenate(errors)
    solution = optimize.least_squares(line_error, np.zeros(4))
    params.update(zip(("line1", "line1_tc1", "line1_tc2", "line2"), solution.x * [1e-3, 1e-5, 1e-7, 1e-3]))
    quality["line_ppm"] = float(np.max(abs(line_error(solution.x))))

    # MD against MA: the rest of VREF at the fit pairs
    branch = core(params, temps, r1)[3]
    raw = column["v(vref)"] / (r4 * branch * line_factor(params, dt, vdd))
    usable = np.isfinite(raw)
    tc2, tc1, at_nom = np.polyfit(dt[usable], raw[usable], 2) if usable.sum() > 3 else (0.0, 0.0, 1.0)
    params.update(mirror_d=float(at_nom), mirror_tc1=float(tc1 / at_nom), mirror_tc2=float(tc2 / at_nom))

    # all of the core's parameters together, with the collector-substrate leakage that shows above 100 degC
    names = ["nf", "tnf", "dvbe_offset", "is1", "xis", "ea", "is3", "mirror_c", "leak", "mirror_d", "mirror_tc1",
             "mirror_tc2"]
    scales = np.array([1e-3, 1e-5, 1e-5, 1.0, 1e-2, 1e-3, 1.0, 1e-3, 1e-12, 1e-4, 1e-6, 1e-8])
    logs = {"is1", "is3"}
    start = np.array([np.log(params[name]) if name in logs else params[name] for name in names])

    def unpack(x):
        values = start + x * scales
        return params | {name: float(np.exp(value)) if name in logs else float(value)
                         for name, value in zip(names, values)}

    def joint_error(x):
        trial = unpack(x)
        iptat, model_vbe1, model_vbe3, model_branch = core(trial, temps, r1)
        mirror = trial["mirror_d"] * (1 + trial["mirror_tc1"] * dt + trial["mirror_tc2"] * dt ** 2)
        model_vref = r4 * mirror * model_branch * line_factor(trial, dt, vdd)
        return bounded(np.concatenate([iptat * r1 - dvbe, model_vbe1 - vbe1, model_vbe3 - vbe3,
                                       VREF_WEIGHT * (model_vref - column["v(vref)"])]) * 1e6)
    with np.errstate(invalid="ignore", over="ignore", divide="ignore"):
        solution = optimize.least_squares(joint_error, np.zeros(len(names)))
    if all(np.isfinite(value) for value in unpack(solution.x).values()):
        params.update(unpack(solution.x))
    quality["joint_uv"] = float(np.max(abs(joint_error(solution.x))))

    # supply current
    idd = column["idd"]
    tc2, tc1, at_nom = np.polyfit(dt, idd, 2)
    params.update(idd=float(at_nom), idd_tc1=float(tc1 / at_nom), idd_tc2=float(tc2 / at_nom))
    at_27 = {supply: bench.vref_at(supply_runs[supply][0], supply_runs[supply][1]["idd"], TNOM) for supply in supplies}
    slope = np.polyfit(supplies, [at_27[supply] for supply in supplies], 1)[0]
    params["idd_line"] = float(slope / np.polyval(np.polyfit(supplies, [at_27[s] for s in supplies], 1), 3.3))
    params["idd"] = float(params["idd"] / (1 + params["idd_line"] * (vdd - 3.3)))

    # scale of the fit pairs' own agreement
    model = np.concatenate([vref_model(params, runs[pair][0], vdd, *pair) for pair in FIT_PAIRS])
    quality["fit_pairs_mv"] = float(np.max(abs(model - column["v(vref)"]))) * 1e3
    return params, quality


# the model in ngspice

def card(params):
    fields = [f"+ {name}={value:.10g}" for name, value in sorted(params.items())]
    return f".model {CARD} {MODULE}\n" + "\n".join(fields) + "\n"


def model_fixture(supply, codes):
    lines = bench.fixture(supply, *codes).splitlines()
    for index, line in enumerate(lines):
        if line.startswith("Xdut "):
            lines[index] = "N" + line[1:].replace(" dulmera", f" {CARD}")
            return "\n".join(lines)
    raise BenchError("no Xdut line in the trim fixture")


def model_runs(folder, header, params, codes):
    if not OSDI.is_file():
        raise BenchError(f"no compiled model {OSDI}, run make model")
    (folder / f"{CARD}.mod").write_text(card(params))
    sweeps = {}
    for supply in bench.SUPPLIES:
        tag = f"model_{bench.tag_of(supply)}"
        control = [".control", f"pre_osdi {OSDI}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                   *bench.sweeps(tag, ["v(vref)"], ()), "quit", ".endc", ".end", ""]
        deck = "\n".join(["* Dulmera model bench", f".include {header}", f".include {CARD}.mod",
                          model_fixture(supply, codes), "", *control])
        if not ngrun.simulate(folder, tag, deck):
            raise BenchError(f"{tag}: the model run failed, see {tag}.log")
        temps, columns = bench.read_columns(folder, tag, ["v(vref)"], alive=False)
        sweeps[supply] = (temps, columns["v(vref)"])
    return sweeps


def main():
    folder, header, netlist, vdd = bench.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    design = trim.TrimDesign.from_json(bench.DESIGN)

    # block runs
    tables = ladder_tables(folder, header)
    resistors = fixed_resistors(folder, header)
    runs, supply_runs = fit_runs(folder, header, netlist, vdd)

    # production trim on the transistors, then their trimmed sweeps
    result = trim.trim(design, readings(runs))
    codes = (result.slope_code, result.value_code)
    print(f"slope_code = {codes[0]}")
    print(f"value_code = {codes[1]}")
    transistors = trimmed_runs(folder, header, netlist, codes)

    # fit, then the model at the same codes
    params, quality = fit(tables, resistors, runs, supply_runs, vdd)
    print(f"fitted card written to {folder / (CARD + '.mod')} ({corner})", flush=True)
    model = model_runs(folder, header, params, codes)

    # compare
    worst = 0.0
    for supply in bench.SUPPLIES:
        temps, vref = transistors[supply]
        model_temps, model_vref = model[supply]
        if not np.allclose(temps, model_temps):
            raise BenchError("the model and the transistors ran at different temperatures")
        difference = (model_vref - vref) * 1e3
        twin = (vref_model(params, temps, supply, *codes) - model_vref) * 1e3
        print(f"{bench.tag_of(supply)}: model minus transistors {difference.min():+.4f} to {difference.max():+.4f} mV, "
              f"Python equations minus model {abs(twin).max():.2e} mV", flush=True)
        if abs(twin).max() > 1e-2:
            raise BenchError("the Python form of the equations departs from the compiled model")
        worst = max(worst, float(abs(difference).max()))

    for name, value in quality.items():
        print(f"fit_{name} = {value:.4g}" if np.isfinite(value) else f"fit_{name}: not finite")
    for name in ("nf", "tnf", "dvbe_offset", "xis", "ea", "mirror_c", "mirror_d", "line1", "rtc1"):
        print(f"model_{name} = {params[name]:.6g}")
    print(f"model_is1_aa = {params['is1'] * 1e18:.6g}")
    print(f"model_is3_aa = {params['is3'] * 1e18:.6g}")
    print(f"model_leak_125_pa = {leakage(params, 125.0 + KELVIN) * 1e12:.6g}")
    print(f"error_mv = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, bench.BenchError, trim.TrimError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
