#!/usr/bin/env python3
"""ngspice runs with fallback solver settings for the operating point."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Solver settings tried in turn when the operating point fails or lands off the
# live state. Each changes VREF by under 0.01% against the configured settings;
# a shunt of 1e10 Ohm, for example, would not, because it loads the HBTs' inner
# base nodes as much as their base current does.
ATTEMPTS = [
    "",
    ".option gmin=1e-12",
    ".option rshunt=1e12",
    ".option gmin=1e-14 rshunt=1e12",
    ".option gmin=1e-12 rshunt=1e12 itl1=400",
]

NODE = re.compile(r"^\s*(?:v\()?([\w.]+)\)?\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"could not be simulated|simulation\(s\) aborted|Timestep too small|"
                    r"no such vector|is not available|Error on line")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
PRINTED = re.compile(r"^\s*(v\([\w.]+\))\s*=\s*(\S+)\s*$")

# the figure that a deck prints its operating-point VREF as, for --settle
SETTLED = "vref_v"


class RunError(Exception):
    pass


def printed(output, names):
    """The values that ngspice printed as 'name = value', by lower-case name, each exactly once."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line) or PRINTED.match(line)
        if match and match.group(1).lower() in names:
            if match.group(1).lower() in found:
                raise RunError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise RunError(f"not a number in {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError("ngspice printed no " + ", ".join(missing))
    return found


CELLS = ["ptat_core", "curvature", "gain_stage", "startup", "gate_rail", "slope_ladder", "value_ladder"]
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE | re.MULTILINE)


def included(netlist):
    """The files that a netlist file includes, as resolved paths."""
    netlist = pathlib.Path(netlist)
    return [(netlist.parent / path).resolve() for path in INCLUDE.findall(netlist.read_text())]


def defined_cells(netlist):
    """Subcircuit names that a netlist file and the files it includes define."""
    names = set()
    for path in [pathlib.Path(netlist), *included(netlist)]:
        names |= {name.lower() for name in SUBCKT.findall(path.read_text())}
    return names


def schematic(cell):
    """The schematic netlist of a cell, which must have been built."""
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    if not path.is_file():
        raise RunError(f"no schematic netlist of {cell}, run make netlists")
    return path


def schematic_includes(netlist):
    """Includes of the schematic netlists of the cells that the configured netlist leaves out.

    A block's own configuration lists that block alone, extracted, so the other cells come
    from their schematics.
    """
    defined = defined_cells(netlist)
    return [f".include {schematic(cell)}" for cell in CELLS if cell not in defined]


def compose(header, netlist, body, options):
    """A runnable deck: models, cells, top level, then the bench body."""
    lines = [
        "* Dulmera bench",
        f".include {header}",
        f".include {netlist}",
        *schematic_includes(netlist),
        f".include {ROOT / 'spice' / 'dulmera.spice'}",
    ]
    if options:
        lines.append(options)
    lines.append(body.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def schematic_netlist(folder):
    """A netlist file that includes the schematic of every cell."""
    path = pathlib.Path(folder) / "schematic_cells.spice"
    path.write_text("".join(f".include {schematic(cell)}\n" for cell in CELLS))
    return path


def extracted(netlist):
    """Whether the configured netlist holds a cell other than its schematic."""
    schematics = {(ROOT / "build" / "netlist" / f"{cell}.spice").resolve() for cell in CELLS}
    return bool(SUBCKT.search(pathlib.Path(netlist).read_text())) or \
        any(path not in schematics for path in included(netlist))


def simulate(folder, name, deck):
    """Run one deck in batch mode in its folder; returns its output, empty when ngspice failed."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    return output if result.returncode == 0 and not FAILED.search(output) else ""


def split_body(body):
    """The circuit part of a deck body, and the temperature line its first analysis starts at."""
    circuit, control = (re.split(r"^\.control", body, maxsplit=1, flags=re.IGNORECASE | re.MULTILINE) + [""])[:2]
    sweep = re.search(r"^\s*dc\s+temp\s+(\S+)", control, re.IGNORECASE | re.MULTILINE)
    return circuit, f".temp {sweep.group(1)}" if sweep else ""


def nodeset(pairs):
    """A .nodeset card from node names and voltages, leaving out device-internal nodes."""
    sets = [f"+ v({node})={value}" for node, value in pairs
            if "#" not in node and "branch" not in node and not node.startswith(("i(", "time"))]
    if not sets:
        raise RunError("the seed run gave no node voltages")
    return ".nodeset\n" + "\n".join(sets) + "\n"


def schematic_nodesets(folder, name, header, netlist, body):
    """Nodesets from the operating point of the same circuit built from the schematics.

    The extracted netlists often fail the direct Newton solve and then stop, through gmin
    stepping, on points that break Kirchhoff's current law at high-impedance nodes (the
    ladders' switch gates). Seeded with the schematic's node voltages they mostly converge at
    once. The schematic's own operating point may need the fallback solver settings. ngspice
    passes over the names of a drawn block's inner nodes that the extracted netlist lacks.
    """
    circuit, temperature = split_body(body)
    nodes = folder / "seed_nodes.txt"
    control = ["", temperature, ".control", "set num_threads=1", "op", "print all > seed_nodes.txt",
               "quit", ".endc", ".end", ""]
    for options in ATTEMPTS:
        nodes.unlink(missing_ok=True)
        deck = compose(header, schematic_netlist(folder), circuit + "\n".join(control), options)
        if simulate(folder, f"{name}_seed", deck) and nodes.is_file():
            break
    else:
        raise RunError(f"{name}: no operating point of the schematic circuit to seed from")
    pairs = []
    for line in nodes.read_text().splitlines():
        match = NODE.match(line)
        if match:
            pairs.append((match.group(1), match.group(2)))
    nodes.unlink()
    return nodeset(pairs)


def ascii_raw(path):
    """The vectors of an ASCII raw file by name, one array each."""
    lines = pathlib.Path(path).read_text().splitlines()
    try:
        names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:lines.index("Values:")]]
        values = [float(line.split()[1] if not line.startswith("\t") else line.split()[0])
                  for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (ValueError, IndexError):
        raise RunError(f"{path} is not an ASCII raw file of real vectors") from None
    if not names or not values or len(values) % len(names):
        raise RunError(f"{path} holds {len(values)} values for {len(names)} vectors")
    table = [values[index::len(names)] for index in range(len(names))]
    return {name: np.array(column) for name, column in zip(names, table)}


def transient_nodesets(folder, name, header, netlist, body):
    """Nodesets from the state that the circuit itself settles in after its supply ramps up.

    This is the state the chip powers up into, so the operating point that follows is the live
    one and not a false point that the alive window would also accept.
    """
    # settle imports this module, so it is loaded only when asked for
    import settle

    circuit, temperature = split_body(body)
    raw = folder / "settle.raw"
    for step, ramp in settle.ATTEMPTS:
        control = ["", temperature, ".control", "set num_threads=1", f"tran {step} {settle.STOP * 1e6:g}u",
                   "set filetype=ascii", "write settle.raw all", "quit", ".endc", ".end", ""]
        raw.unlink(missing_ok=True)
        try:
            ramped = settle.ramped(settle.circuit_of(circuit), ramp)
        except settle.SettleError as error:
            raise RunError(f"{name}: {error}") from None
        deck = compose(header, netlist, ramped + "\n".join(control), "")
        if simulate(folder, f"{name}_settle", deck) and raw.is_file():
            break
    else:
        raise RunError(f"{name}: the settling transient failed")

    vectors = ascii_raw(raw)
    raw.unlink()
    return nodeset((node[2:-1] if node.startswith("v(") else node, f"{values[-1]:.15e}")
                   for node, values in vectors.items())


def run(folder, name, header, netlist, body, check=None):
    """Run a deck body, retrying a failed operating point; returns ngspice's output.

    check, if given, is called on the output and raises RunError when the run
    settled somewhere other than the live state, which also calls for a retry.
    With extracted blocks in the netlist, the runs start from nodesets: first those of the
    schematic circuit, then those of a settling transient.
    """
    folder = pathlib.Path(folder)
    if extracted(netlist):
        plans = [(schematic_nodesets, ATTEMPTS[:1]), (transient_nodesets, ATTEMPTS),
                 (schematic_nodesets, ATTEMPTS[1:])]
    else:
        plans = [(None, ATTEMPTS)]
    seeds = {}
    index = 0
    for seeding, option_list in plans:
        seed = ""
        if seeding:
            if seeding not in seeds:
                try:
                    seeds[seeding] = seeding(folder, name, header, netlist, body)
                except RunError as error:
                    print(f"{name}: {error}", file=sys.stderr)
                    seeds[seeding] = None
            seed = seeds[seeding]
            if seed is None:
                continue
        for options in option_list:
            index += 1
            output = simulate(folder, name, compose(header, netlist, seed + body, options))
            how = f"{options or 'configured options'}" + (f", {seeding.__name__.replace('_', ' ')}" if seeding else "")
            if output:
                try:
                    if check:
                        check(output)
                except RunError as error:
                    print(f"{name}: attempt {index} ({how}): {error}", file=sys.stderr)
                    continue
                if index > 1:
                    print(f"{name}: converged with {how}", file=sys.stderr)
                return output
            print(f"{name}: attempt {index} failed ({how})", file=sys.stderr)
    raise RunError(f"{name}: no operating point with any solver setting, see {name}.log")


def strip_title(deck):
    """Drop the title line and the includes of the top level, which compose() adds."""
    lines = deck.splitlines()[1:]
    return "\n".join(line for line in lines if "spice/dulmera.spice" not in line)


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--post", help="benches/post.py kind to run on the results")
    parser.add_argument("--settle", action="store_true",
                        help=f"print the figures only when the deck's {SETTLED} holds in a settling transient")
    return parser.parse_args(argv)


def report(output, post_text, checks=None, labels=()):
    """Print the deck's figures, then the post-processing's output.

    With checks, each figure goes out only when the points in labels held, else as its void line.
    """
    def show(line):
        match = FIGURE.match(line)
        if checks is not None and match:
            checks.figure(match.group(1), match.group(2), labels, "{}")
        else:
            print(line.strip() if match else line, flush=True)

    for line in output.splitlines():
        if FIGURE.match(line) and not line.lstrip().startswith(("v(", "i(")):
            show(line)
    for line in post_text.splitlines():
        show(line)


def settle_checks(folder, header, netlist, name, body):
    """The checks of the deck's operating-point VREF against a settling transient of its circuit."""
    # settle imports this module, so it is loaded only when asked for
    import settle

    checks = settle.Checks(folder, header, netlist)
    label = f"{name} operating point"
    return checks, label, settle.circuit_of(body)


def operating_point(output):
    """The operating-point VREF that a deck printed as its SETTLED figure."""
    return printed(output, (SETTLED,))[SETTLED]


def main():
    args = arguments()

    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: not run by signoff, {missing} unset", file=sys.stderr)
        sys.exit(1)

    figures = []

    def post(output):
        if not args.post:
            return
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), args.post],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise RunError(result.stderr.strip() or "post-processing failed")
        figures.append(result.stdout)

    name = pathlib.Path(args.deck).stem
    try:
        body = strip_title((ROOT / args.deck).read_text())
        checks, labels, test = None, (), post
        if args.settle:
            checks, label, circuit = settle_checks(folder, header, netlist, name, body)
            labels = (label,)
            test = checks.holding(label, circuit, operating_point, post)
        output = run(folder, name, header, netlist, body, test)
        if checks is not None:
            checks.point(labels[0], circuit, operating_point(output))
    except (RunError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    # pass the deck's own figures through, then the post-processed ones
    report(output, "".join(figures[-1:]), checks, labels)
    if checks is not None:
        checks.summary()


if __name__ == "__main__":
    main()
