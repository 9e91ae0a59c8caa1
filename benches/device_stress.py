#!/usr/bin/env python3
"""Device voltages over the start-up."""
import dataclasses
import itertools
import pathlib
import re
import sys
import time as clock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ngrun  # noqa: E402
import settle  # noqa: E402
from dulmera import measure  # noqa: E402
from post import AFTER_RAMP, SLOW_RAMP, SLOW_STOP, TRAN_STOP, check_alive, check_complete  # noqa: E402
from trim import BenchError, environment, fixture  # noqa: E402

# every run at the top of the supply range, whatever the corner's supply
VDD = 3.6

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
NPN_MODELS = {"npn13g2"}
PASSIVE_MODELS = {"rppd", "rsil", "rhigh", "cap_cmim", "cparasitic"}
TERMINALS = {"mos": ("d", "g", "s", "b"), "npn": ("c", "b", "e", "bn")}

# MOS terminal pairs: all, those with the gate, and the gate to source or drain alone
ALL_PAIRS = tuple(itertools.combinations(TERMINALS["mos"], 2))
GATE_PAIRS = tuple(pair for pair in ALL_PAIRS if "g" in pair)
CHANNEL_PAIRS = (("d", "g"), ("g", "s"))

# a base-emitter voltage above this counts as a driven base
BASE_DRIVEN_V = 0.3

GROUND = {"0", "gnd"}
NODE = re.compile(r"^[A-Za-z0-9_.]+$")
WORST_ROWS = 5

# supply step from 0 V, the fastest physical start, run on for 150 us as the ramp deck does
STEP_RAMP = 100e-9
STEP_STOP = STEP_RAMP + AFTER_RAMP

# start-ups: deck, ramp time for the ramp deck, stop time and whether its bench retries other solver settings
STARTUPS = [
    ("ramp_100ns", "benches/startup_ramp.sp", STEP_RAMP, STEP_STOP, True),
    ("ramp_10us", "benches/startup.sp", None, TRAN_STOP, False),
    ("ramp_1ms", "benches/startup_ramp.sp", SLOW_RAMP, SLOW_STOP, False),
    ("static", "benches/startup_static.sp", None, TRAN_STOP, True),
]
CODES = [("codes_0", 0), ("codes_255", 255)]
ALIVE_NODES = ("vref", "xdut.xcore.e2", "xdut.r1")


class StressError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Rating:
    limit: float
    text: str
    signed: bool = False
    driven: float = None


# kit ratings held against the MOS channel pairs, every MOS pair, VCE with the base driven and VCB
RATINGS = {
    "channel": Rating(3.3, "gate to source or drain"),
    "terminal": Rating(5.3, "any two terminals"),
    "vce_driven": Rating(1.4, "VCE with the base driven", True, BASE_DRIVEN_V),
    "vcb": Rating(3.8, "VCB", True),
}


@dataclasses.dataclass(frozen=True)
class Element:
    name: str
    model: str
    nets: tuple
    params: dict = dataclasses.field(default_factory=dict, compare=False)
    where: str = ""


@dataclasses.dataclass
class Cell:
    name: str
    ports: list
    devices: list = dataclasses.field(default_factory=list)
    instances: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass(frozen=True)
class Device:
    path: str
    model: str
    kind: str
    nodes: dict


@dataclasses.dataclass(frozen=True)
class Peak:
    volts: float
    device: str
    pair: tuple
    run: str
    time: float = None
    base_v: float = None


def logical_lines(text, where="netlist"):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(" $ ")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise StressError(f"{where}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def element(line, where):
    """Name, model, nets and parameters of an X line."""
    tokens = line.split()
    positional = list(itertools.takewhile(lambda token: "=" not in token, tokens[1:]))
    settings = tokens[1 + len(positional):]
    if len(positional) < 2 or any(token.count("=") != 1 or token.startswith("=") for token in settings):
        raise StressError(f"{where}: cannot read {line!r}")
    params = dict(token.lower().split("=") for token in settings)
    return Element(tokens[0].lower(), positional[-1].lower(), tuple(net.lower() for net in positional[:-1]),
                   params, where)


def parse_netlists(paths):
    """Every subcircuit of the files, with its ports, MOS and HBT devices and subcircuit instances."""
    cells = {}
    for path in paths:
        current = None
        for number, line in logical_lines(pathlib.Path(path).read_text(), path):
            where = f"{path}:{number}"
            first = line.split()[0].lower()
            if first == ".subckt":
                fields = line.split()
                if current or len(fields) < 2:
                    raise StressError(f"{where}: unexpected .subckt")
                name = fields[1].lower()
                if name in cells:
                    raise StressError(f"{where}: {name} is defined twice")
                current = cells[name] = Cell(name, [port.lower() for port in fields[2:] if "=" not in port])
            elif first == ".ends":
                current = None
            elif first.startswith("."):
                continue
            elif current is None:
                raise StressError(f"{where}: device line outside a subcircuit: {line!r}")
            elif first[0] in "rcl":
                continue
            elif first[0] == "x":
                item = element(line, where)
                kind = "mos" if item.model in MOS_MODELS else "npn" if item.model in NPN_MODELS else None
                if kind and len(item.nets) != len(TERMINALS[kind]):
                    raise StressError(f"{where}: {item.model} with {len(item.nets)} terminals")
                if kind:
                    current.devices.append(item)
                elif item.model not in PASSIVE_MODELS:
                    current.instances.append(item)
            else:
                raise StressError(f"{where}: device line not parsed: {line!r}")
    return cells


def flatten(cells, cell, nodes, prefix):
    """MOS and HBT devices below an instance of cell, their terminals on top-level nodes."""
    if cell not in cells:
        raise StressError(f"no subcircuit {cell}")
    ports = cells[cell].ports
    if len(nodes) != len(ports):
        raise StressError(f"{prefix}: {len(nodes)} nodes on the {len(ports)} ports of {cell}")
    local = dict(zip(ports, nodes))

    def node(net):
        if net in local:
            return local[net]
        if net in GROUND:
            return "0"
        if not NODE.match(net):
            raise StressError(f"{prefix}: net {net!r} cannot be probed")
        return f"{prefix}.{net}"

    devices = []
    for item in cells[cell].devices:
        kind = "mos" if item.model in MOS_MODELS else "npn"
        devices.append(Device(f"{prefix}.{item.name}", item.model, kind,
                              dict(zip(TERMINALS[kind], (node(net) for net in item.nets)))))
    for item in cells[cell].instances:
        if item.model not in cells:
            raise StressError(f"{item.where}: device line not parsed, no model or subcircuit {item.model}")
        devices += flatten(cells, item.model, [node(net) for net in item.nets], f"{prefix}.{item.name}")
    return devices


def dut_nodes(body):
    """The nodes of the Xdut line of a bench body."""
    for number, line in logical_lines(body, "bench"):
        if line.split()[0].lower() == "xdut":
            item = element(line, f"bench:{number}")
            if item.model != "dulmera":
                raise StressError(f"Xdut is a {item.model}, not the macro")
            return list(item.nets)
    raise StressError("the bench has no Xdut line")


def probed(devices):
    """Node names that the devices' terminals need, ground left out."""
    return sorted({node for device in devices for node in device.nodes.values() if node != "0"})


def voltage(vectors, node, length):
    if node == "0":
        return np.zeros(length)
    key = f"v({node})"
    if key not in vectors:
        raise StressError(f"no vector {key}")
    values = np.atleast_1d(np.asarray(vectors[key], dtype=float))
    if values.size != length or not np.all(np.isfinite(values)):
        raise StressError(f"vector {key} holds {values.size} values or a non-number, {length} expected")
    return values


def pair_voltage(device, first, second, vectors, length):
    return voltage(vectors, device.nodes[first], length) - voltage(vectors, device.nodes[second], length)


def peak(device, first, second, vectors, time, run, signed=False):
    """Largest voltage of first against second over the run, by magnitude or, if signed, by value."""
    length = 1 if time is None else len(time)
    difference = pair_voltage(device, first, second, vectors, length)
    index = int(np.argmax(difference if signed else np.abs(difference)))
    return Peak(float(difference[index]), device.path, (first, second), run,
                None if time is None else float(time[index])), index


def mos_peaks(devices, vectors, time, run, pairs=ALL_PAIRS):
    """Each MOS's worst terminal pair over the run."""
    peaks = []
    for device in devices:
        if device.kind != "mos":
            continue
        found = [peak(device, first, second, vectors, time, run)[0] for first, second in pairs]
        peaks.append(max(found, key=lambda item: abs(item.volts)))
    return peaks


def collector_peaks(devices, vectors, time, run, reference, driven=None):
    """Each HBT's largest collector voltage over the run, against emitter (e) or base (b).

    With driven, only the samples whose base-emitter voltage exceeds it count, and an HBT
    whose base never gets there has no peak.
    """
    peaks = []
    length = 1 if time is None else len(time)
    for device in devices:
        if device.kind != "npn":
            continue
        base = voltage(vectors, device.nodes["b"], length) - voltage(vectors, device.nodes["e"], length)
        collector = voltage(vectors, device.nodes["c"], length) - voltage(vectors, device.nodes[reference], length)
        if driven is not None:
            collector = np.where(base > driven, collector, -np.inf)
            if not np.isfinite(collector).any():
                continue
        index = int(np.argmax(collector))
        peaks.append(Peak(float(collector[index]), device.path, ("c", reference), run,
                          None if time is None else float(time[index]), base_v=float(base[index])))
    return peaks


def worst_per_device(peaks, signed=False):
    """The worst peak of each device over every run, worst device first."""
    key = (lambda item: item.volts) if signed else (lambda item: abs(item.volts))
    best = {}
    for item in peaks:
        if item.device not in best or key(item) > key(best[item.device]):
            best[item.device] = item
    return sorted(best.values(), key=key, reverse=True)


def time_beyond(time, *excesses):
    """Time during which every excess, taken as linear between samples, lies above zero."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise StressError(f"time of {time.size} points is short, holds a non-number or runs backwards")
    low, high = np.zeros(time.size - 1), np.ones(time.size - 1)
    for excess in excesses:
        excess = np.asarray(excess, dtype=float)
        if excess.shape != time.shape or not np.all(np.isfinite(excess)):
            raise StressError(f"{excess.size} values on {time.size} time points, or a non-number")

        # narrow each interval to the part where this excess is positive
        start, end = excess[:-1], excess[1:]
        crossing = np.divide(start, start - end, out=np.zeros_like(start), where=start != end)
        low = np.maximum(low, np.where(start > 0, 0.0, np.where(end > 0, crossing, 1.0)))
        high = np.minimum(high, np.where(end > 0, 1.0, np.where(start > 0, crossing, 0.0)))
    return float(np.sum(np.clip(high - low, 0.0, None) * np.diff(time)))


def over_time(device, pair, vectors, time, rating):
    """Time of a run during which a device's terminal pair lies beyond the rating."""
    length = len(time)
    difference = pair_voltage(device, *pair, vectors, length)
    if not rating.signed:
        return time_beyond(time, difference - rating.limit) + time_beyond(time, -difference - rating.limit)
    if rating.driven is None:
        return time_beyond(time, difference - rating.limit)
    base = pair_voltage(device, "b", "e", vectors, length)
    return time_beyond(time, difference - rating.limit, base - rating.driven)


def beyond(item, rating):
    return (item.volts if rating.signed else abs(item.volts)) > rating.limit


def overstress(peaks, rating, devices, runs):
    """Every device beyond the rating in a start, at the start where it peaks, with its time beyond there."""
    starts = [item for item in peaks if runs[item.run][0] is not None]
    rows = []
    for item in worst_per_device(starts, rating.signed):
        if beyond(item, rating):
            time, vectors = runs[item.run]
            rows.append((item, over_time(devices[item.device], item.pair, vectors, time, rating)))
    return rows


def worst_over_time(peaks, rating, devices, runs):
    """Time beyond the rating of the worst device over every run, in the start where it peaks.

    A device whose worst run is a code state is timed in its worst start instead, because an
    operating point has no duration.
    """
    worst = worst_per_device(peaks, rating.signed)[0].device
    starts = [item for item in peaks if item.device == worst and runs[item.run][0] is not None]
    if not starts:
        return 0.0
    item = worst_per_device(starts, rating.signed)[0]
    time, vectors = runs[item.run]
    return over_time(devices[worst], item.pair, vectors, time, rating)


def describe(item, models):
    at = "operating point" if item.time is None else f"{item.time * 1e6:.2f} us"
    first, second = item.pair
    return (f"{item.device} ({models[item.device]}) V{first}{second} {item.volts:+.4f} V "
            f"in {item.run} at {at}")


def print_overstress(table, models):
    if not table:
        print("overstress: no device exceeds a rating in any start", flush=True)
        return
    print(f"overstress: {len({item.device for _, item, _ in table})} devices beyond a rating in a start, "
          "each at the start where it peaks")
    columns = "{:<34} {:<13} {:<32} {:<13} {:<11} {:>12}"
    print("  " + columns.format("device", "model", "rating", "peak", "run", "time above"))
    for rating, item, seconds in table:
        first, second = item.pair
        print("  " + columns.format(item.device, models[item.device], f"{rating.text} {rating.limit:g} V",
                                    f"V{first}{second} {item.volts:+.3f} V", item.run,
                                    f"{seconds * 1e6:.3f} us"), flush=True)


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      *lines, "quit", ".endc", ".end", ""])


def chunks(items, size=16):
    return [items[index:index + size] for index in range(0, len(items), size)]


def save_lines(nodes):
    return [f"save {' '.join(f'v({node})' for node in group)}" for group in chunks(nodes)]


def startup_body(deck, ramp=None):
    """The circuit of a start-up deck at the stress supply and the given ramp time, and its transient line."""
    text = ngrun.strip_title((ROOT / deck).read_text())
    takes_ramp = bool(re.search(r"\{[^}]*\bramp\b", text))
    if takes_ramp != (ramp is not None):
        raise StressError(f"{deck} {'takes' if takes_ramp else 'has no'} ramp parameter, ramp {ramp} given")

    # set the ramp ahead of the body, as signoff does for the deck, since the deck has no default
    if ramp is not None:
        text = f".param ramp={ramp:g}\n" + text
    circuit, commands = (re.split(r"^\.control", text, maxsplit=1, flags=re.IGNORECASE | re.MULTILINE) + [""])[:2]
    analysis = re.findall(r"^\s*(tran\s.*?)\s*$", commands, re.IGNORECASE | re.MULTILINE)
    if len(analysis) != 1:
        raise StressError(f"{deck} has {len(analysis)} tran lines, one expected")
    return circuit.replace("{vdd}", f"{VDD:g}"), analysis[0]


def read_transient(folder, name, stop):
    """The vectors of a finished start-up whose end state is alive."""
    try:
        data = measure.read_wrdata(folder / f"{name}.txt")
    except measure.MeasureError as error:
        raise ngrun.RunError(str(error)) from None
    time = data.get("time")
    if time is None:
        raise ngrun.RunError(f"{name}: no time vector")
    try:
        check_complete(time, stop)
    except measure.MeasureError as error:
        raise ngrun.RunError(f"{name}: {error}") from None
    missing = [node for node in ALIVE_NODES if f"v({node})" not in data]
    if missing:
        raise ngrun.RunError(f"{name}: no vector of " + ", ".join(missing))
    try:
        check_alive(data["v(vref)"][-1], data["v(xdut.xcore.e2)"][-1] - data["v(xdut.r1)"][-1],
                    f"end of {name}")
    except measure.MeasureError as error:
        raise ngrun.RunError(str(error)) from None
    return time, data


def run_startup(folder, header, netlist, name, deck, ramp, stop, retry, nodes):
    body, analysis = startup_body(deck, ramp)
    vectors = [f"v({node})" for node in nodes]
    text = body + "\n" + control([*save_lines(nodes), analysis, f"wrdata {name}.txt {' '.join(vectors)}"])
    (folder / f"{name}.txt").unlink(missing_ok=True)

    # Run the 10 us and 1 ms ramps as their plain decks are run. The step and the static start go
    # through the solver retries, because the plain step stops on a too small time step at fast_hot.
    if not retry:
        if not ngrun.simulate(folder, name, ngrun.compose(header, netlist, text, "")):
            raise ngrun.RunError(f"{name}: ngspice failed, see {name}.log")
    else:
        ngrun.run(folder, name, header, netlist, text, lambda output: read_transient(folder, name, stop))
    return read_transient(folder, name, stop)


def run_codes(folder, header, netlist, name, code, nodes, checks, label):
    body = fixture(VDD, code, code)
    names = [f"v({node})" for node in nodes]
    lines = ["op", *(f"print {' '.join(group)}" for group in chunks(names))]

    def alive(output):
        values = ngrun.printed(output, [f"v({node})" for node in ALIVE_NODES])
        try:
            check_alive(values["v(vref)"], values["v(xdut.xcore.e2)"] - values["v(xdut.r1)"], name)
        except measure.MeasureError as error:
            raise ngrun.RunError(str(error)) from None

    holding = checks.holding(label, body, lambda output: ngrun.printed(output, ["v(vref)"])["v(vref)"], alive)
    output = ngrun.run(folder, name, header, netlist, body + "\n\n" + control(lines), holding)
    return body, {key: np.array([value]) for key, value in ngrun.printed(output, names).items()}


def main():
    folder, header, netlist, _ = environment()
    defined = ngrun.defined_cells(netlist)
    paths = [netlist, *ngrun.included(netlist),
             *(ngrun.schematic(cell) for cell in ngrun.CELLS if cell not in defined),
             ROOT / "spice" / "dulmera.spice"]
    cells = parse_netlists(paths)
    for path in paths:
        print(f"netlist {path}", flush=True)

    # map every device from the start-up decks' Xdut line
    reference = dut_nodes(startup_body(*STARTUPS[0][1:3])[0])
    for name, deck, ramp, _, _ in STARTUPS:
        if dut_nodes(startup_body(deck, ramp)[0]) != reference:
            raise StressError(f"{name}: the Xdut line of {deck} differs from the other start-up decks'")
    devices = flatten(cells, "dulmera", reference, "xdut")
    models = {device.path: device.model for device in devices}
    by_path = {device.path: device for device in devices}
    counts = {kind: sum(device.kind == kind for device in devices) for kind in TERMINALS}
    if not counts["mos"] or not counts["npn"]:
        raise StressError(f"found {counts['mos']} MOS and {counts['npn']} npn13G2 devices")
    nodes = sorted(set(probed(devices)) | set(ALIVE_NODES))
    print(f"{counts['mos']} MOS and {counts['npn']} npn13G2 devices on {len(nodes)} nodes", flush=True)

    # run the start-ups and the two code states
    results = []
    for name, deck, ramp, stop, retry in STARTUPS:
        started = clock.monotonic()
        time, vectors = run_startup(folder, header, netlist, name, deck, ramp, stop, retry, nodes)
        print(f"{name}: {len(time)} points, alive at {time[-1] * 1e6:.1f} us, "
              f"{clock.monotonic() - started:.0f} s", flush=True)
        results.append((name, time, vectors))

    checks = settle.Checks(folder, header, netlist)
    labels = []
    for name, code in CODES:
        started = clock.monotonic()
        label = f"codes ({code}, {code}) at {VDD:g} V"
        body, vectors = run_codes(folder, header, netlist, name, code, nodes, checks, label)
        if dut_nodes(body) != reference:
            raise StressError(f"{name}: the fixture's Xdut line differs from the start-up decks'")
        print(f"{name}: operating point, VREF {vectors['v(vref)'][0]:.4f} V, "
              f"{clock.monotonic() - started:.0f} s", flush=True)
        results.append((name, None, vectors))

        # check the code state against its settling transient
        checks.point(label, body, float(vectors["v(vref)"][0]))
        labels.append(label)

    # take the worst of every device over every run
    terminal, gate, channel, vce, vce_driven, vcb = [], [], [], [], [], []
    for name, time, vectors in results:
        found = [mos_peaks(devices, vectors, time, name, pairs) for pairs in (ALL_PAIRS, GATE_PAIRS, CHANNEL_PAIRS)]
        for label, peaks in zip(("MOS", "gate", "gate to source or drain"), found):
            print(f"{name} worst {label}: {describe(worst_per_device(peaks)[0], models)}")
        terminal += found[0]
        gate += found[1]
        channel += found[2]
        vce += collector_peaks(devices, vectors, time, name, "e")
        vce_driven += collector_peaks(devices, vectors, time, name, "e", BASE_DRIVEN_V)
        vcb += collector_peaks(devices, vectors, time, name, "b")
    if not vce_driven:
        raise StressError("no npn13G2 base is ever driven, so the runs cannot be alive")
    runs = {name: (time, vectors) for name, time, vectors in results}
    rated = {"channel": channel, "terminal": terminal, "vce_driven": vce_driven, "vcb": vcb}
    over = {key: worst_over_time(peaks, RATINGS[key], by_path, runs) for key, peaks in rated.items()}
    table = [(RATINGS[key], item, seconds) for key, peaks in rated.items()
             for item, seconds in overstress(peaks, RATINGS[key], by_path, runs)]
    resting = worst_per_device([item for item in channel if runs[item.run][0] is None])
    terminal, gate, channel = worst_per_device(terminal), worst_per_device(gate), worst_per_device(channel)
    vce, vcb = worst_per_device(vce, signed=True), worst_per_device(vcb, signed=True)
    vce_driven = worst_per_device(vce_driven, signed=True)

    # The kit rates the gate oxide from gate to source and drain, so vmax_v is that figure;
    # junction pairs (a pin at vdd against a grounded bulk) are held to the 5.3 V breakdown.
    checks.figure("vmax_v", abs(channel[0].volts), labels)
    checks.figure("t_over_us", over["channel"] * 1e6, labels)
    print(f"worst gate to source or drain: {describe(channel[0], models)}")
    for item in channel[1:WORST_ROWS]:
        print(f"  {describe(item, models)}")
    checks.figure("vmax_operating_v", abs(resting[0].volts), labels)
    print(f"worst gate to source or drain at an operating point: {describe(resting[0], models)}")
    checks.figure("vgate_max_v", abs(gate[0].volts), labels)
    print(f"worst gate to any terminal: {describe(gate[0], models)}")
    for item in gate[1:WORST_ROWS]:
        print(f"  {describe(item, models)}")
    checks.figure("vterminal_max_v", abs(terminal[0].volts), labels)
    checks.figure("t_over_vterminal_us", over["terminal"] * 1e6, labels)
    print(f"worst terminal pair: {describe(terminal[0], models)}")
    for item in terminal[1:WORST_ROWS]:
        print(f"  {describe(item, models)}")

    checks.figure("vce_driven_max_v", vce_driven[0].volts, labels)
    checks.figure("t_over_vce_us", over["vce_driven"] * 1e6, labels)
    print(f"worst VCE with the base driven: {describe(vce_driven[0], models)}, VBE {vce_driven[0].base_v:+.3f} V")
    checks.figure("vce_max_v", vce[0].volts, labels)
    print(f"worst VCE: {describe(vce[0], models)}, VBE {vce[0].base_v:+.3f} V")
    for item in vce[1:WORST_ROWS]:
        print(f"  {describe(item, models)}, VBE {item.base_v:+.3f} V")
    checks.figure("vcb_max_v", vcb[0].volts, labels)
    print(f"worst VCB: {describe(vcb[0], models)}")

    # list every device beyond a rating in a start, for the datasheet
    print_overstress(table, models)
    checks.summary()


if __name__ == "__main__":
    try:
        main()
    except (StressError, BenchError, ngrun.RunError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
