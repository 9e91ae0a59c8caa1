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
import settle  # noqa: E402
import trim as bench  # noqa: E402
from post import VR1F_MIN, check_alive, trim_range  # noqa: E402

OSDI = ROOT / "build" / "model" / "dulmera.osdi"
MODULE = "dulmera_va"
CARD = "dulmera_fit"

# ladders are tabled at two temperatures; fixed resistors and a segment unit at three give the curvature
LADDER_TEMPS = (27.0, 125.0)
REPLICA_TEMPS = (27.0, 125.0, -40.0)
TNOM = 27.0
KELVIN = 273.15
BOLTZMANN_Q = 1.380649e-23 / 1.602176634e-19

# slope codes of the core runs; mid-scale also runs at the other supplies for the line terms
FIT_SLOPES = (0, 64, 128, 192, 255)
MID_SLOPE = 128
AREA_RATIO = 8.0

# VREF's branch is held at its nominal voltage, and a step either side gives MD's output conductance
HOLD_V = 0.5
HOLD_STEP = 0.05

# code pairs compared besides the trimmed ones, a row of the project's own
EXTREME_PAIRS = ((0, 255), (255, 0))

# every code takes 0x55, 0x33 and 0x0F, whose bits differ pairwise in at least one of them, so
# two bits swapped in either code move some compared VREF
PATTERN_PAIRS = ((85, 51), (51, 15), (15, 85))

# the unit's current below 27 degC is a floor of the solver's shunts, not leakage; the
# junction's law is fitted where the leakage stands at least twice above it
LEAK_FLOOR_BELOW = 27.0
LEAK_ABOVE_FLOOR = 2.0

# vectors of the core runs
CORE_PROBES = ["v(va)", "v(vb)", "v(vc)", "v(vg)", "v(xcore.e2)", "v(r1)", "imd", "idd"]
CORE_SAVE = "save v(va) v(vb) v(vc) v(vg) v(xcore.e2) v(r1) i(vhold) i(vsup)"
CORE_LETS = ("let imd = i(vhold)", "let idd = -i(vsup)")

# rppd replicas of the fixed resistors, by the unit names of the schematics
REPLICAS = {"r1f": "XR1F_", "r2": "XR2A_", "r3": "XR3A_", "r4f": "XRF", "segment": "XR0_1 "}
REPLICA_TEST_A = 0.5e-6

# fixed-point steps for VBE3, as in the Verilog-A model
VBE3_STEPS = 8

# physical ranges of the fitted parameters; a value outside stops the bench
RANGES = {
    "nf": (0.98, 1.08),
    "tnf": (-5e-4, 5e-4),
    "xis": (0.0, 6.0),
    "ea": (0.95, 1.3),
    "leak_125_a": (0.0, 1e-9),
    "leak_eg": (0.5, 1.4),
    "is3_ratio": (0.5, 2.0),
    "mirror_c": (0.45, 0.55),
    "mirror_d": (0.95, 1.05),
    "mirror_a": (0.98, 1.02),
    "mirror_d_gout": (-0.05, 0.05),
}

# block runs that the fit reads, by name; none of them holds the macro
FIT_INPUTS = ("ladders", "replicas", "core", "mirror", "leakage")


class BenchError(Exception):
    pass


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


# block runs: the core with VREF's branch held

def core_fixture(supply, slope):
    """The core of the macro wired from its blocks, the slope code on its pins and MD into a held node."""
    lines = ["* supply through 1 ohm", f"Vsup vsup 0 {supply}", "Rsup vsup vdd 1", "", "* slope code through 1 kOhm"]
    for bit in range(8):
        lines += [f"Vs{bit} ds{bit} 0 {supply if (slope >> bit) & 1 else 0}", f"Rs{bit} ds{bit} slope{bit} 1k"]
    pins = " ".join(f"slope{bit}" for bit in range(8))
    lines += ["", "* core, correction, loop, start-up and slope trim",
              "xcore vdd 0 vg va vb vc r1 vout ptat_core",
              "xcurv 0 va vb vc curvature",
              "xgain vdd 0 va vb vg x gain_stage",
              "xstart vdd 0 vg va x startup",
              "xrail vdd 0 vg vsw gate_rail",
              f"xslope 0 vsw vdd r1 {pins} slope_ladder",
              "", "* VREF's branch", f"Vhold vout 0 {HOLD_V}"]
    return "\n".join(lines)


def core_check(folder, tag):
    """A retry test: the PTAT branch and MD's current must be those of a live core at every point."""
    def check(output):
        try:
            read_core(folder, tag)
        except (BenchError, bench.BenchError, measure.MeasureError) as error:
            raise ngrun.RunError(str(error)) from None
    return check


def read_core(folder, tag):
    temps, columns = bench.read_columns(folder, tag, CORE_PROBES, alive=False)
    vr1f = columns["v(xcore.e2)"] - columns["v(r1)"]
    if vr1f.min() < VR1F_MIN:
        raise BenchError(f"{tag}: core not alive, R1's fixed part drops {vr1f.min() * 1e3:.2f} mV")
    if columns["imd"].min() < 0.5e-6 or columns["imd"].max() > 2e-6:
        raise BenchError(f"{tag}: core not alive, MD carries {columns['imd'].min() * 1e6:.3f} to "
                         f"{columns['imd'].max() * 1e6:.3f} uA")
    return temps, columns


def core_runs(folder, header, netlist, vdd):
    """The core's nodes and currents against temperature at each fit slope code, and mid-scale at every supply."""
    runs = {}
    cases = [(vdd, slope) for slope in FIT_SLOPES]
    cases += [(supply, MID_SLOPE) for supply in bench.SUPPLIES if abs(supply - vdd) > 1e-9]
    for supply, slope in cases:
        tag = f"core_{bench.tag_of(supply)}_s{slope}"
        bench.run_deck(folder, tag, header, netlist, core_fixture(supply, slope),
                       [CORE_SAVE] + bench.sweeps(tag, CORE_PROBES, CORE_LETS), core_check(folder, tag))
        runs[(supply, slope)] = read_core(folder, tag)
    return runs


# block runs: the mirror and one npn13G2 unit into held nodes

MIRROR_CELL = """
* the mirror with every node held
Vdd vdd 0 {supply}
Vvg vg 0 0
Vva va 0 0
Vvb vb 0 0
Vvc vc 0 0
Vr1 r1 0 0
Vout vout 0 {hold}
xcore vdd 0 vg va vb vc r1 vout ptat_core
"""

MIRROR_STATES = ("on", "low", "high", "off")


def read_mirror(path, temps):
    """The held sources' currents in each state, one row a temperature, by state and source."""
    rows = {state: [] for state in MIRROR_STATES}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 6 or fields[0] not in rows:
            raise BenchError(f"{path.name}: unreadable line {line!r}")
        rows[fields[0]].append([float(value) for value in fields[1:]])
    data = {}
    for state, found in rows.items():
        table = np.array(found)
        if table.shape != (len(temps), 5) or not np.allclose(table[:, 0], temps, atol=1e-3):
            raise BenchError(f"{path.name}: expected one {state} row at each of the core run's temperatures")
        data.update({f"{source}_{state}": table[:, column + 1] for column, source in enumerate("abcd")})
    return data


def mirror_runs(folder, header, netlist, core):
    """MA's, MC's and MD's currents against MB's, every node held at the core run's voltages.

    MB shares vb with Q2 and R2B, and MA shares va with Q1 and R2A, so their currents are what
    the held sources take with the mirror on, less what they take with its gate at vdd.
    """
    ratios = {}
    for (supply, slope), (temps, columns) in core.items():
        tag = f"mirror_{bench.tag_of(supply)}_s{slope}"
        control = [".control", "set num_threads=1"]
        for index, temp in enumerate(temps):
            held = {"Vvg": columns["v(vg)"][index], "Vva": columns["v(va)"][index], "Vvb": columns["v(vb)"][index],
                    "Vvc": columns["v(vc)"][index], "Vr1": columns["v(r1)"][index]}
            control += [f"option temp={temp:.6g}", *(f"alter {name} dc={value:.12g}" for name, value in held.items())]
            for state, hold, gate in (("on", HOLD_V, None), ("low", HOLD_V - HOLD_STEP, None),
                                      ("high", HOLD_V + HOLD_STEP, None), ("off", HOLD_V, supply)):
                if gate is not None:
                    control.append(f"alter Vvg dc={gate}")
                control += [f"alter Vout dc={hold}", "op", "let a = i(vva)", "let b = i(vvb)", "let c = i(vvc)",
                            "let d = i(vout)", f"echo \"{state} {temp:.6g} $&a $&b $&c $&d\" >> {tag}.txt"]
        control += ["quit", ".endc", ".end", ""]
        body = MIRROR_CELL.format(supply=supply, hold=HOLD_V) + "\n".join(control)
        (folder / f"{tag}.txt").unlink(missing_ok=True)
        try:
            ngrun.run(folder, tag, header, netlist, body)
        except ngrun.RunError as error:
            raise BenchError(str(error)) from None
        data = read_mirror(folder / f"{tag}.txt", temps)
        mb = data["b_on"] - data["b_off"]
        if mb.min() <= 0:
            raise BenchError(f"{tag}: MB carries no current with its nodes held")
        ratios[(supply, slope)] = {
            "temps": temps,
            "mb": mb,
            "mirror_a": (data["a_on"] - data["a_off"]) / mb,
            "mirror_c": (data["c_on"] - data["c_off"]) / mb,
            "mirror_d": (data["d_on"] - data["d_off"]) / mb,
            "mirror_d_gout": (data["d_high"] - data["d_low"]) / (2 * HOLD_STEP * data["d_on"]),
        }
    return ratios


LEAKAGE_CELL = """
* one npn13G2 unit, collector, base and emitter held together above the substrate
Vunit unit 0 0.6
XQ unit unit unit 0 npn13G2 Nx=1 selft=0
"""


def leakage_runs(folder, header, netlist, core, vdd):
    """One unit's collector-substrate leakage against temperature, at the mid-scale core run's vb."""
    temps, columns = core[(vdd, MID_SLOPE)]
    tag = "leakage"
    control = [".control", "set num_threads=1", f"echo \"temp leak\" > {tag}.txt"]
    for index, temp in enumerate(temps):
        control += [f"option temp={temp:.6g}", f"alter Vunit dc={columns['v(vb)'][index]:.12g}", "op",
                    "let leak = -i(vunit)", f"echo \"{temp:.6g} $&leak\" >> {tag}.txt"]
    control += ["quit", ".endc", ".end", ""]
    (folder / f"{tag}.txt").unlink(missing_ok=True)
    try:
        ngrun.run(folder, tag, header, netlist, LEAKAGE_CELL + "\n".join(control))
    except ngrun.RunError as error:
        raise BenchError(str(error)) from None
    rows = np.loadtxt(folder / f"{tag}.txt", skiprows=1, ndmin=2)
    if rows.shape != (len(temps), 2):
        raise BenchError(f"{tag}: expected one leakage at each of the core run's temperatures")
    return rows[:, 0], rows[:, 1]


# the macro at the procedure's codes and at the compared pairs

def readings(folder, header, netlist, vdd):
    """The tester's four readings, taken on the macro as the trim bench takes them."""
    control = [bench.SAVE]
    for tag, (slope, value) in (("a", bench.PAIR_A), ("b", bench.PAIR_B)):
        control += bench.alter_codes(vdd, slope, value)
        control += [bench.HOT_SWEEP, bench.VR1F, f"wrdata read_{tag}.txt v(vref) vr1f"]
    bench.run_deck(folder, "readings", header, netlist, bench.fixture(vdd, *bench.PAIR_A), control,
                   bench.readings_check(folder))
    found = []
    for tag, (slope, value) in (("a", bench.PAIR_A), ("b", bench.PAIR_B)):
        data = measure.read_wrdata(folder / f"read_{tag}.txt")
        temps = next(iter(data.values()))
        if len(temps) != bench.HOT_POINTS:
            raise BenchError(f"reading run {tag} incomplete")
        for temp in trim.TEMPS_C:
            found.append(trim.Reading(temp, slope, value, bench.vref_at(temps, data["v(vref)"], temp)))
    return found


def macro_check(folder, tag, window, start):
    """A retry test: a live core at every point, VREF within the window of the codes' whole range,
    and the first point, 27 degC, the state that a transient settles in."""
    def check(output):
        try:
            temps, vref = read_macro(folder, tag, window)
        except (bench.BenchError, measure.MeasureError) as error:
            raise ngrun.RunError(str(error)) from None
        start(float(vref[0]))
    return check


def read_macro(folder, tag, window):
    temps, columns = bench.read_columns(folder, tag, alive=False)
    check_alive(columns["v(vref)"], columns["vr1f"], f"{tag} sweep", window)
    return temps, columns["v(vref)"]


def macro_runs(folder, header, netlist, codes, window, checks):
    """The macro's VREF against temperature at one code pair and every supply."""
    sweeps = {}
    for supply in bench.SUPPLIES:
        tag = f"macro_{bench.tag_of(supply)}_s{codes[0]}v{codes[1]}"
        circuit = bench.fixture(supply, *codes)
        bench.run_deck(folder, tag, header, netlist, circuit, [bench.SAVE] + bench.sweeps(tag),
                       macro_check(folder, tag, window, bench.starting(checks, circuit, supply, codes)))
        sweeps[supply] = read_macro(folder, tag, window)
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
    mirror_c = params["mirror_c"] * (1 + params["mirror_c_tc1"] * dt + params["mirror_c_tc2"] * dt ** 2)
    for _ in range(VBE3_STEPS):
        branch = iptat + vbe1 / r2 + (vbe1 - vbe3) / r3 + params["q2_units"] * leak
        i3 = mirror_c * branch + 2 * (vbe1 - vbe3) / r3 - params["q3_units"] * leak
        vbe3 = nft * vt * np.log(i3 / saturation(params, "is3", temp_k))
    branch = iptat + vbe1 / r2 + (vbe1 - vbe3) / r3 + params["q2_units"] * leak
    return iptat, vbe1, vbe3, branch


def line_factor(params, dt, supply):
    delta = supply - params["vdd_nom"]
    return (1 + (params["line1"] + params["line1_tc1"] * dt + params["line1_tc2"] * dt ** 2) * delta
            + params["line2"] * delta ** 2)


def md_current(params, temp_c, supply, slope):
    """MD's current into the held node, the branch current through MD's ratio and the line terms."""
    dt = np.asarray(temp_c, dtype=float) - TNOM
    branch = core(params, temp_c, ladder(params, "r1", slope, dt))[3]
    mirror = params["mirror_d"] * (1 + params["mirror_tc1"] * dt + params["mirror_tc2"] * dt ** 2)
    return mirror * branch * line_factor(params, dt, supply)


def vref_model(params, temp_c, supply, slope, value):
    """MD's current into R4, MD's output conductance taken about the held node's voltage."""
    dt = np.asarray(temp_c, dtype=float) - TNOM
    r4 = ladder(params, "r4", value, dt)
    source = r4 * md_current(params, temp_c, supply, slope)
    gout = params["mirror_d_gout"]
    return source * (1 - gout * params["vhold"]) / (1 - source * gout)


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


def fit_leakage(leakage_run):
    """One unit's leakage at 27 degC and its band gap, from the hot points of the unit run."""
    temps, current = leakage_run
    floor = current[temps <= LEAK_FLOOR_BELOW].min()
    hot = current - floor > LEAK_ABOVE_FLOOR * floor
    if hot.sum() < 3 or floor <= 0:
        raise BenchError("the unit run gives no leakage above its floor at three temperatures or more")
    temp_k = temps[hot] + KELVIN
    t0 = TNOM + KELVIN
    junction = current[hot] - floor
    gap, log_leak = np.polyfit((1 / t0 - 1 / temp_k) / BOLTZMANN_Q, np.log(junction / (temp_k / t0) ** 3), 1)
    params = {"leak": float(np.exp(log_leak)), "leak_eg": float(gap)}
    worst = float(np.max(abs(leakage(params, temp_k) / junction - 1))) * 100
    return params, worst


def fit_mirror(mirror, vdd, params):
    """MD's and MC's ratios to MB against temperature, MD's output conductance, at the corner's supply.

    MD's ratio is stored at the nominal supply, so that the line terms carry the rest.
    """
    runs = [run for (supply, _), run in mirror.items() if abs(supply - vdd) < 1e-9]
    dt = np.concatenate([run["temps"] for run in runs]) - TNOM
    found, spread = {}, {}
    line = line_factor(params, dt, vdd)
    for name, prefix, scale in (("mirror_d", "mirror", line), ("mirror_c", "mirror_c", 1.0)):
        ratio = np.concatenate([run[name] for run in runs]) / scale
        tc2, tc1, at_nom = np.polyfit(dt, ratio, 2)
        found.update({name: float(at_nom), f"{prefix}_tc1": float(tc1 / at_nom), f"{prefix}_tc2": float(tc2 / at_nom)})
        fitted = at_nom * (1 + tc1 / at_nom * dt + tc2 / at_nom * dt ** 2)
        spread[name] = float(np.max(abs(fitted / ratio - 1))) * 1e6
    found["mirror_d_gout"] = float(np.mean(np.concatenate([run["mirror_d_gout"] for run in runs])))
    mirror_a = np.concatenate([run["mirror_a"] for run in runs])
    return found, spread, mirror_a


def block_runs(folder, header, netlist, vdd):
    """Every run that the fit reads, by the names in FIT_INPUTS."""
    tables = ladder_tables(folder, header)
    resistors = fixed_resistors(folder, header)
    core_data = core_runs(folder, header, netlist, vdd)
    mirror = mirror_runs(folder, header, netlist, core_data)
    leakage_run = leakage_runs(folder, header, netlist, core_data, vdd)
    return {"ladders": tables, "replicas": resistors, "core": core_data, "mirror": mirror, "leakage": leakage_run}


def fit(blocks, vdd):
    """The model's parameters from the block runs alone."""
    if set(blocks) != set(FIT_INPUTS):
        raise BenchError("the fit reads the block runs " + ", ".join(FIT_INPUTS) + " and nothing else")
    tables, resistors, core_data = blocks["ladders"], blocks["replicas"], blocks["core"]
    mirror, leakage_run = blocks["mirror"], blocks["leakage"]
    params = {"area_ratio": AREA_RATIO, "vdd_nom": 3.3, "q1_units": 2, "q2_units": 16, "q3_units": 2,
              "vhold": HOLD_V}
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

    # collector-substrate leakage of one unit
    found, quality["leak_pct"] = fit_leakage(leakage_run)
    params.update(found)

    # line terms from MD's current at mid-scale at each supply, against the corner's own
    line_temps = core_data[(vdd, MID_SLOPE)][0]
    reference = core_data[(vdd, MID_SLOPE)][1]["imd"]
    supplies = sorted(supply for supply, slope in core_data if slope == MID_SLOPE)

    def line_error(x):
        trial = params | dict(zip(("line1", "line1_tc1", "line1_tc2", "line2"), x * [1e-3, 1e-5, 1e-7, 1e-3]))
        errors = []
        for supply in supplies:
            temps_here, columns = core_data[(supply, MID_SLOPE)]
            if not np.array_equal(temps_here, line_temps):
                raise BenchError("the mid-scale core runs ran at different temperatures")
            ratio = line_factor(trial, line_temps - TNOM, supply) / line_factor(trial, line_temps - TNOM, vdd)
            errors.append((ratio - columns["imd"] / reference) * 1e6)
        return np.concatenate(errors)
    solution = optimize.least_squares(line_error, np.zeros(4))
    params.update(zip(("line1", "line1_tc1", "line1_tc2", "line2"), solution.x * [1e-3, 1e-5, 1e-7, 1e-3]))
    quality["line_ppm"] = float(np.max(abs(line_error(solution.x))))

    # mirror ratios and MD's output conductance
    found, spread, mirror_a = fit_mirror(mirror, vdd, params)
    params.update(found)
    quality["mirror_d_ppm"], quality["mirror_c_ppm"] = spread["mirror_d"], spread["mirror_c"]
    quality["mirror_a_min"], quality["mirror_a_max"] = float(mirror_a.min()), float(mirror_a.max())

    # the core's nodes at every slope code at the corner's supply
    keys = [(vdd, slope) for slope in FIT_SLOPES]
    temps = np.concatenate([core_data[key][0] for key in keys])
    column = {name: np.concatenate([core_data[key][1][name] for key in keys]) for name in CORE_PROBES}
    r1 = np.concatenate([ladder(params, "r1", key[1], core_data[key][0] - TNOM) for key in keys])
    temp_k = temps + KELVIN
    dt = temps - TNOM
    vt = BOLTZMANN_Q * temp_k
    dvbe, vbe1, vbe3 = column["v(xcore.e2)"], column["v(va)"], column["v(vc)"]

    # delta VBE: NF, TNF and an offset, with the leakage's share
    placeholders = {"is1": 1e-17, "is3": 1e-17, "xis": 0.0, "ea": 0.0}

    def dvbe_error(x):
        trial = params | placeholders | {"nf": x[0], "tnf": x[1] * 1e-4, "dvbe_offset": x[2] * 1e-3}
        return (core(trial, temps, r1)[0] * r1 - dvbe) * 1e6
    solution = optimize.least_squares(dvbe_error, [1.018, 1.5, 0.0])
    params.update(nf=solution.x[0], tnf=solution.x[1] * 1e-4, dvbe_offset=solution.x[2] * 1e-3)
    quality["dvbe_uv"] = float(np.max(abs(dvbe_error(solution.x))))

    # VBE1 at Q1's current: IS1, XIS, EA
    iptat = core(params | placeholders, temps, r1)[0]
    extra = (params["q2_units"] - params["q1_units"]) * leakage(params, temp_k)
    nft = params["nf"] * (1 + params["tnf"] * dt)
    target = np.log(iptat + extra) - vbe1 / (nft * vt)
    matrix = np.column_stack([np.ones_like(dt), np.log(temp_k / (TNOM + KELVIN)) / params["nf"],
                              -(1 - temp_k / (TNOM + KELVIN)) / (params["nf"] * vt)])
    (log_is1, xis, ea), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    params.update(is1=float(np.exp(log_is1)), xis=float(xis), ea=float(ea))
    quality["vbe1_uv"] = float(np.max(abs(core(params | {"is3": params["is1"]}, temps, r1)[1] - vbe1))) * 1e6

    # VBE3 at MC's copy plus the correction current: IS3
    def vbe3_error(x):
        return bounded((core(params | {"is3": np.exp(x[0]) * params["is1"]}, temps, r1)[2] - vbe3) * 1e6)
    with np.errstate(invalid="ignore", over="ignore", divide="ignore"):
        solution = optimize.least_squares(vbe3_error, [0.0])
    params["is3"] = float(np.exp(solution.x[0]) * params["is1"])
    quality["vbe3_uv"] = float(np.max(abs(vbe3_error(solution.x))))

    # MB's current in the held-node runs, which the equations give without a fitted term
    mb = np.concatenate([mirror[key]["mb"] for key in keys])
    quality["branch_ppm"] = float(np.max(abs(core(params, temps, r1)[3] / mb - 1))) * 1e6

    # supply current
    idd = column["idd"]
    tc2, tc1, at_nom = np.polyfit(dt, idd, 2)
    params.update(idd=float(at_nom), idd_tc1=float(tc1 / at_nom), idd_tc2=float(tc2 / at_nom))
    at_27 = {supply: bench.vref_at(core_data[(supply, MID_SLOPE)][0], core_data[(supply, MID_SLOPE)][1]["idd"], TNOM)
             for supply in supplies}
    line = np.polyfit(supplies, [at_27[supply] for supply in supplies], 1)
    params["idd_line"] = float(line[0] / np.polyval(line, 3.3))
    params["idd"] = float(params["idd"] / (1 + params["idd_line"] * (vdd - 3.3)))

    # MD's current into the held node, which the equations give from the fitted parts
    imd = np.concatenate([md_current(params, core_data[key][0], vdd, key[1]) for key in keys])
    quality["md_current_ppm"] = float(np.max(abs(imd / column["imd"] - 1))) * 1e6
    quality["mirror_a_ppm"] = float(np.max(abs(mirror_a - 1))) * 1e6
    return params, quality


def out_of_range(params, quality):
    """Fitted values outside their physical ranges, as text."""
    values = {name: params[name] for name in RANGES if name in params}
    values["leak_125_a"] = float(leakage(params, 125.0 + KELVIN))
    values["is3_ratio"] = params["is3"] / params["is1"]
    values["mirror_a"] = quality["mirror_a_min"]
    found = [f"{name} {value:.6g} outside {RANGES[name][0]:g} to {RANGES[name][1]:g}"
             for name, value in values.items() if not RANGES[name][0] <= value <= RANGES[name][1]]
    if not RANGES["mirror_a"][0] <= quality["mirror_a_max"] <= RANGES["mirror_a"][1]:
        found.append(f"mirror_a {quality['mirror_a_max']:.6g} outside the range")
    return found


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
        tag = f"model_{bench.tag_of(supply)}_s{codes[0]}v{codes[1]}"
        control = [".control", f"pre_osdi {OSDI}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                   *bench.sweeps(tag, ["v(vref)"], ()), "quit", ".endc", ".end", ""]
        deck = "\n".join(["* Dulmera model bench", f".include {header}", f".include {CARD}.mod",
                          model_fixture(supply, codes), "", *control])
        if not ngrun.simulate(folder, tag, deck):
            raise BenchError(f"{tag}: the model run failed, see {tag}.log")
        temps, columns = bench.read_columns(folder, tag, ["v(vref)"], alive=False)
        sweeps[supply] = (temps, columns["v(vref)"])
    return sweeps


def compare(params, codes, transistors, model):
    """Largest difference of the model from the transistors over temperature and supply, in mV."""
    worst = 0.0
    for supply in bench.SUPPLIES:
        temps, vref = transistors[supply]
        model_temps, model_vref = model[supply]
        if not np.allclose(temps, model_temps):
            raise BenchError("the model and the transistors ran at different temperatures")
        difference = (model_vref - vref) * 1e3
        twin = (vref_model(params, temps, supply, *codes) - model_vref) * 1e3
        print(f"codes ({codes[0]}, {codes[1]}) at {supply:g} V: model minus transistors "
              f"{difference.min():+.4f} to {difference.max():+.4f} mV, "
              f"Python equations minus model {abs(twin).max():.2e} mV", flush=True)
        if abs(twin).max() > 1e-2:
            raise BenchError("the Python form of the equations departs from the compiled model")
        worst = max(worst, float(abs(difference).max()))
    return worst


def pair_figures(checks, name, pairs, worst, labels):
    """A figure for each code pair and the worst of them as name, each on its pairs' points."""
    for pair in pairs:
        checks.figure(f"error_s{pair[0]}v{pair[1]}_mv", worst[pair], labels[pair])
    checks.figure(name, max(worst[pair] for pair in pairs), [label for pair in pairs for label in labels[pair]])


def main():
    folder, header, netlist, vdd = bench.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    design = trim.TrimDesign.from_json(bench.DESIGN)

    # fit the model from the block runs
    params, quality = fit(block_runs(folder, header, netlist, vdd), vdd)
    (folder / f"{CARD}.mod").write_text(card(params))
    print(f"fitted card written to {folder / (CARD + '.mod')} ({corner})", flush=True)
    for name, value in quality.items():
        print(f"fit_{name} = {value:.4g}" if np.isfinite(value) else f"fit_{name}: not finite")
    for name in ("nf", "tnf", "dvbe_offset", "xis", "ea", "leak_eg", "mirror_c", "mirror_d", "mirror_d_gout",
                 "line1", "rtc1"):
        print(f"model_{name} = {params[name]:.6g}")
    print(f"model_is1_aa = {params['is1'] * 1e18:.6g}")
    print(f"model_is3_aa = {params['is3'] * 1e18:.6g}")
    print(f"model_leak_125_pa = {leakage(params, 125.0 + KELVIN) * 1e12:.6g}")
    problems = out_of_range(params, quality)
    for problem in problems:
        print(f"fit out of its physical range: {problem}", flush=True)

    # production trim on the macro's readings
    found = readings(folder, header, netlist, vdd)
    result = trim.trim(design, found)
    codes = (result.slope_code, result.value_code)
    print(f"slope_code = {codes[0]}")
    print(f"value_code = {codes[1]}")

    # the macro's transistors and the model at the trimmed, extreme and pattern codes
    pairs = [codes, *EXTREME_PAIRS, *PATTERN_PAIRS]
    window = trim_range(design)
    checks = settle.Checks(folder, header, netlist)
    transistors = {pair: macro_runs(folder, header, netlist, pair, window, checks) for pair in pairs}
    worst = {pair: compare(params, pair, transistors[pair], model_runs(folder, header, params, pair))
             for pair in pairs}

    # every compared point against its settling transient
    labels = {"readings": []}
    for reading in found:
        codes_read = (reading.slope_code, reading.value_code)
        labels["readings"].append(bench.point_label(reading.temp_c, vdd, codes_read))
        checks.point(labels["readings"][-1], bench.fixture(vdd, *codes_read), reading.vref_v, reading.temp_c)
    for pair in pairs:
        labels[pair] = []
        for supply in bench.SUPPLIES:
            temps, vrefs = transistors[pair][supply]
            for temp in bench.CHECK_TEMPS:
                labels[pair].append(bench.point_label(temp, supply, pair))
                checks.point(labels[pair][-1], bench.fixture(supply, *pair), bench.vref_at(temps, vrefs, temp), temp)

    if problems:
        raise BenchError("the fit left its physical ranges: " + "; ".join(problems))
    checks.figure("error_mv", worst[codes], labels["readings"] + labels[codes])
    pair_figures(checks, "error_extreme_mv", EXTREME_PAIRS, worst, labels)
    pair_figures(checks, "error_pattern_mv", PATTERN_PAIRS, worst, labels)
    checks.summary()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, bench.BenchError, trim.TrimError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
