#!/usr/bin/env python3
"""Trim code writes to a running macro."""
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ngrun  # noqa: E402
from dulmera import measure, trim  # noqa: E402
from dulmera.measure import MeasureError  # noqa: E402
from post import BLOCKS, check_alive, trim_range  # noqa: E402
from trim import BenchError, environment  # noqa: E402

DESIGN = ROOT / "dulmera" / "design.json"

# Code pairs (slope, value). The macro powers up with every pin low, then each
# MSB is written alone (the largest single-bit step of either ladder), then all
# sixteen bits at once, which moves both ladders over their whole range and
# flips every latch in both directions.
START = (0, 0)
WRITES = ((128, 128), (0, 0), (255, 255), (0, 0))

# The cold case, where the switch-gate rail vsw is lowest.
COLD = (-40.0, 2.3)

# timing
# Each hold outlasts the 100 us settling limit by its settled tail, so a slow
# write still gives a figure to judge rather than a failed run.
RAMP = 10e-6
EDGE = 1e-9
FIRST_WRITE = 120e-6
HOLD = 150e-6
STEP = 50e-9
SLACK = 1e-12

# settling and latch limits
# The last fifth of each hold is read as settled and may move by a quarter of a
# value LSB (0.08% of VREF). A gate is at its rail within a tenth of vsw.
LSB = 0.0008
TAIL = 0.2
FLAT = 0.25
RAIL_SHARE = 0.1

PINS = (("slope", "s", "xslope"), ("value", "v", "xvalue"))
BITS = 8
TEMPERATURE = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")


# node names in extracted cells

def definitions(paths):
    """The lines of every subcircuit in these netlist files, by lower-case cell name."""
    cells, current = {}, None
    for path in paths:
        for line in pathlib.Path(path).read_text().splitlines():
            words = line.lower().split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                current = cells.setdefault(words[1], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                current.append(" ".join(words))
    return cells


def extracted_cells(netlist):
    """Cells of the configured netlist whose definition is not their schematic's."""
    given = definitions([netlist, *ngrun.included(netlist)])
    return {cell for cell in ngrun.CELLS
            if cell in given and given[cell] != definitions([ngrun.schematic(cell)]).get(cell)}


def node(path, extracted):
    """A node path with the levels inside an extracted block joined into one net name.

    The extraction is flat and names the nets of a block's subcircuits as x1_n, so
    xdut.xcore.x1.n becomes xdut.xcore.x1_n there.
    """
    parts = path.split(".")
    if len(parts) > 3 and BLOCKS.get(parts[1]) in extracted:
        return ".".join(parts[:2] + ["_".join(parts[2:])])
    return path


def check_nets(netlist, paths):
    """Every probed net of a block must be a net of that block as simulated.

    A missing net would fail each solver attempt of the run in turn, so it is
    caught here, before the first one.
    """
    files = [netlist, *ngrun.included(netlist), ROOT / "spice" / "dulmera.spice"]
    given = definitions(files)
    for cell in ngrun.CELLS:
        if cell not in given:
            schematic = definitions([ngrun.schematic(cell)])
            if cell in schematic:
                given[cell] = schematic[cell]
    for path in paths:
        parts = path.lower().split(".")
        if parts[0] != "xdut" or len(parts) < 2:
            continue
        cell = "dulmera" if len(parts) == 2 else BLOCKS.get(parts[1])
        if cell not in given:
            raise BenchError(f"{path}: no cell {cell} in the netlist")
        if len(parts) <= 3:
            nets = {word for line in given[cell] for word in line.split()}
            if parts[-1] not in nets:
                raise BenchError(f"{path}: {cell} as simulated has no net {parts[-1]}")


# stimulus

def write_time(index):
    return FIRST_WRITE + index * HOLD


def stop_time():
    return write_time(len(WRITES))


def states():
    """(slope, value) of every hold, the power-up state first."""
    return (START, *WRITES)


def bit_wave(levels, vdd):
    """PWL points of one code pin's source: 0 or 1 in each hold, with 1 ns edges.

    A bit that is 1 at power up follows the supply once it is up.
    """
    points = [(0.0, 0.0)]
    level = levels[0]
    if level:
        points += [(RAMP, 0.0), (RAMP + EDGE, vdd)]
    for index, bit in enumerate(levels[1:]):
        if bit != level:
            points += [(write_time(index), level * vdd), (write_time(index) + EDGE, bit * vdd)]
            level = bit
    return "pwl(" + " ".join(f"{time * 1e6:.9g}u {volts:.6g}" for time, volts in points) + ")"


def gate_paths(extracted):
    # Label gate0 to gate7 in both ladders' layouts when they are drawn. Every latch is
    # read from its switch gate, and an unlabelled net has no name to probe.
    return {f"{pin}{bit}": node(f"xdut.{instance}.gate{bit}", extracted)
            for pin, _, instance in PINS for bit in range(BITS)}


def deck(vdd, temp, extracted, tag):
    codes = states()
    lines = [
        f".temp {temp:g}",
        "",
        "* supply ramp through 1 ohm",
        f"Vsup vsup 0 pwl(0 0 {RAMP * 1e6:g}u {vdd:g})",
        "Rsup vsup vdd 1",
        "",
        "* code pins through 1 kOhm, 1 ns edges",
    ]
    for index, (pin, prefix, _) in enumerate(PINS):
        for bit in range(BITS):
            levels = [(code[index] >> bit) & 1 for code in codes]
            lines.append(f"V{prefix}{bit} d{prefix}{bit} 0 {bit_wave(levels, vdd)}")
            lines.append(f"R{prefix}{bit} d{prefix}{bit} {pin}{bit} 1k")
    pins = " ".join(f"{pin}{bit}" for pin, _, _ in PINS for bit in range(BITS))
    lines += [
        "",
        f"Xdut vdd 0 vref {pins} dulmera",
        "",
        "* next stage: a PMOS pair's gates and 2 pF of wire",
        f"Vload vload 0 {vdd:g}",
        "Rtail vload tail 2meg",
        "Xin1 0 vref tail vload sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u",
        "Xin2 0 vref tail vload sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u",
        "Cwire vref 0 2p",
    ]

    e2, r1, vsw = (node(path, extracted) for path in ("xdut.xcore.e2", "xdut.r1", "xdut.vsw"))
    gates = [f"v({path})" for path in gate_paths(extracted).values()]
    control = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(vref) v({e2}) v({r1}) v({vsw}) " + " ".join(gates),
        f"tran {STEP * 1e9:g}n {stop_time() * 1e6:g}u",
        f"let vr1f = v({e2}) - v({r1})",
        f"wrdata {tag}.txt v(vref) vr1f v({vsw}) " + " ".join(gates),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines) + "\n\n" + "\n".join(control)


# measurements

def window(time, start, stop):
    """Indices of the points from start to stop, within 1 ps, which must hold at least two."""
    inside = np.nonzero((time >= start - SLACK) & (time <= stop + SLACK))[0]
    if inside.size < 2:
        raise MeasureError(f"fewer than two points from {start * 1e6:g} to {stop * 1e6:g} us")
    return inside


def settled_value(time, signal, start, stop, flat):
    """Mean of signal from start to stop, which must vary there by at most flat."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    inside = window(time, start, stop)
    part = signal[inside]
    if not np.all(np.isfinite(part)):
        raise MeasureError("not a number in the settled part")
    spread = float(part.max() - part.min())
    if spread > flat:
        raise MeasureError(f"not settled from {start * 1e6:g} to {stop * 1e6:g} us: "
                           f"moves {spread * 1e3:.3g} mV, more than {flat * 1e3:.3g} mV")
    return float(np.mean(part))


def glitch(time, signal, start, stop, old, new):
    """Largest excursion of signal beyond the span from old to new, from start to stop."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    part = signal[window(time, start, stop)]
    if not np.all(np.isfinite(part)):
        raise MeasureError("not a number in the write")
    low, high = min(old, new), max(old, new)
    return float(max(part.max() - high, low - part.min(), 0.0))


def write_settle(time, signal, edge, stop, final, band):
    """Seconds from edge until signal stays within band * |final| of final, up to stop."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    before = np.nonzero(time <= edge)[0]
    if before.size == 0:
        raise MeasureError(f"the record starts after the edge at {edge * 1e6:g} us")
    inside = np.arange(before[-1], window(time, edge, stop)[-1] + 1)
    return measure.settle_time(time[inside], signal[inside], edge, band=band, final=final)


def latch_faults(gates, vsw, code, share):
    """Latches whose switch gate is not at its rail, as 'name: reason' strings.

    gates maps each latch's name (slope0 to value7) to its gate voltages; a bit at 0
    must hold its gate within share * vsw of vsw, a bit at 1 within share * vsw of 0.
    """
    vsw = np.asarray(vsw, float)
    if vsw.size == 0 or not np.all(np.isfinite(vsw)) or vsw.min() <= 0:
        raise MeasureError("no valid vsw to read the latches against")
    faults = []
    for index, (pin, _, _) in enumerate(PINS):
        for bit in range(BITS):
            name = f"{pin}{bit}"
            if name not in gates:
                raise MeasureError(f"no gate voltage of latch {name}")
            gate = np.asarray(gates[name], float)
            if gate.shape != vsw.shape or not np.all(np.isfinite(gate)):
                raise MeasureError(f"gate voltage of latch {name} is not a number or has the wrong length")
            if (code[index] >> bit) & 1:
                wrong = gate > share * vsw
                want = "near 0"
            else:
                wrong = gate < (1 - share) * vsw
                want = "at vsw"
            if wrong.any():
                worst = int(np.argmax(np.abs(gate - (0 if want == "near 0" else vsw))))
                faults.append(f"{name}: gate {gate[worst]:.3f} V, vsw {vsw[worst]:.3f} V, wanted {want}")
    return faults


def worst(cases):
    """Worst settling, worst glitch and the latch verdict over the cases' figures."""
    if not cases:
        raise MeasureError("no cases to take the worst of")
    return (max(case["settle"] for case in cases), max(case["glitch"] for case in cases),
            min(case["latches"] for case in cases))


# runs

def column(data, name, where):
    if name not in data:
        raise BenchError(f"{where}: no vector {name}")
    return data[name]


def tail(time, index):
    """Indices of the last part of hold index, read as its settled state."""
    return window(time, write_time(index) - TAIL * HOLD, write_time(index))


def read_record(path, alive_window):
    """A case's record, which must reach the stop time with the core alive at the end of every hold."""
    data = measure.read_wrdata(path)
    time = column(data, "time", path.name)
    if time[-1] < stop_time() * 0.999:
        raise BenchError(f"{path.name}: transient stopped early at {time[-1] * 1e6:.2f} us")
    vref, vr1f = column(data, "v(vref)", path.name), column(data, "vr1f", path.name)
    for index in range(len(states())):
        inside = tail(time, index)
        check_alive(vref[inside], vr1f[inside], f"{path.name}, end of hold {index}", alive_window)
    return data


def evaluate(data, tag, extracted):
    """Figures of one case from its record: worst settling, worst glitch and the latch verdict."""
    time = data["time"]
    vref = column(data, "v(vref)", tag)
    vsw = column(data, f"v({node('xdut.vsw', extracted)})", tag)
    gates = {name: column(data, f"v({path})", tag) for name, path in gate_paths(extracted).items()}
    codes = states()

    # read the settled VREF and every latch at the end of each hold
    finals, faults = [], []
    for index, code in enumerate(codes):
        inside = tail(time, index)
        flat = FLAT * LSB * abs(float(np.median(vref[inside])))
        try:
            finals.append(settled_value(time, vref, time[inside[0]], time[inside[-1]], flat))
        except MeasureError as error:
            raise BenchError(f"{tag}, hold {index} at codes {code}: {error}") from None
        found = latch_faults({name: gate[inside] for name, gate in gates.items()}, vsw[inside], code,
                             RAIL_SHARE)
        faults += [f"latch {fault} at codes {code}" for fault in found]
    print(f"{tag}: vsw {vsw[tail(time, 0)].min():.4f} V and VREF {finals[0]:.5f} V at codes {codes[0]}",
          flush=True)

    # time each write to within one LSB of its new VREF, and its glitch
    settles, glitches = [], []
    for index in range(1, len(codes)):
        edge, stop = write_time(index - 1), write_time(index)
        old, new = finals[index - 1], finals[index]
        settles.append(write_settle(time, vref, edge, stop, new, LSB))
        glitches.append(glitch(time, vref, edge, stop, old, new))
        print(f"{tag}: write {index}, codes {codes[index - 1]} to {codes[index]}: VREF {old:.5f} to "
              f"{new:.5f} V, within one LSB after {settles[-1] * 1e6:.3f} us, "
              f"glitch {glitches[-1] * 1e3:.3f} mV, vsw down to {vsw[window(time, edge, stop)].min():.4f} V",
              flush=True)
    for fault in faults:
        print(f"{tag}: {fault}", flush=True)
    return {"settle": max(settles), "glitch": max(glitches), "latches": 0 if faults else 1}


def run_case(folder, header, netlist, tag, vdd, temp, extracted, alive_window):
    print(f"running the {tag} case at {temp:g} degC and {vdd:g} V", flush=True)
    record = folder / f"{tag}.txt"
    record.unlink(missing_ok=True)

    def check(output):
        temps = {float(value) for value in TEMPERATURE.findall(output)}
        if temps != {temp}:
            raise ngrun.RunError(f"{tag}: ran at {sorted(temps)} degC, not at {temp:g} degC")
        try:
            read_record(record, alive_window)
        except (BenchError, MeasureError) as error:
            raise ngrun.RunError(str(error)) from None

    ngrun.run(folder, f"code_write_{tag}", header, netlist, deck(vdd, temp, extracted, tag), check)
    return evaluate(read_record(record, alive_window), tag, extracted)


def main():
    folder, header, netlist, vdd = environment()
    if not os.environ.get("SIGNOFF_TEMP"):
        raise BenchError("not run by signoff: SIGNOFF_TEMP unset")
    temp = float(os.environ["SIGNOFF_TEMP"])

    # check every probed net before the first run
    extracted = extracted_cells(netlist)
    print("extracted cells: " + (", ".join(sorted(extracted)) or "none"), flush=True)
    probes = ["xdut.xcore.e2", "xdut.r1", "xdut.vsw"]
    check_nets(netlist, [node(path, extracted) for path in probes] + list(gate_paths(extracted).values()))

    # widen the alive window to the VREF range of the codes
    alive_window = trim_range(trim.TrimDesign.from_json(DESIGN))

    cases = {"corner": run_case(folder, header, netlist, "corner", vdd, temp, extracted, alive_window)}
    if (temp, vdd) == COLD:
        print(f"the corner runs at {COLD[0]:g} degC and {COLD[1]:g} V, so its case is the cold case",
              flush=True)
        cases["cold"] = cases["corner"]
    else:
        cases["cold"] = run_case(folder, header, netlist, "cold", COLD[1], COLD[0], extracted, alive_window)

    for tag, case in cases.items():
        print(f"write_settle_{tag}_us = {case['settle'] * 1e6:.4g}")
        print(f"write_glitch_{tag}_mv = {case['glitch'] * 1e3:.4g}")
        print(f"latches_ok_{tag} = {case['latches']}")
    settle, excursion, latches = worst(list(cases.values()))
    print(f"write_settle_us = {settle * 1e6:.4g}")
    print(f"write_glitch_mv = {excursion * 1e3:.4g}")
    print(f"latches_ok = {latches}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngrun.RunError, trim.TrimError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
