#!/usr/bin/env python3
"""ngspice runs with fallback solver settings for the operating point."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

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


def defined_cells(netlist):
    """Subcircuit names that a netlist file and the files it includes define."""
    netlist = pathlib.Path(netlist)
    text = netlist.read_text()
    names = {name.lower() for name in SUBCKT.findall(text)}
    for path in INCLUDE.findall(text):
        names |= {name.lower() for name in SUBCKT.findall((netlist.parent / path).read_text())}
    return names


def schematic_includes(netlist):
    """Includes of the schematic netlists of the cells that the configured netlist leaves out.

    A block's own configuration lists that block alone, extracted, so the other cells come
    from their schematics.
    """
    defined = defined_cells(netlist)
    lines = []
    for cell in CELLS:
        if cell in defined:
            continue
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            raise RunError(f"no schematic netlist of {cell}, run make netlists")
        lines.append(f".include {path}")
    return lines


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
    lines = []
    for cell in CELLS:
        schematic = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not schematic.is_file():
            raise RunError(f"no schematic netlist of {cell}, run make netlists")
        lines.append(f".include {schematic}")
    path.write_text("\n".join(lines) + "\n")
    return path


def extracted(netlist):
    """Whether the configured netlist holds a cell other than its schematic."""
    netlist = pathlib.Path(netlist)
    schematics = {(ROOT / "build" / "netlist" / f"{cell}.spice").resolve() for cell in CELLS}
    text = netlist.read_text()
    if SUBCKT.search(text):
        return True
    return any((netlist.parent / path).resolve() not in schematics for path in INCLUDE.findall(text))


def schematic_nodesets(folder, name, header, body):
    """Nodesets from the operating point of the same circuit built from the schematics.

    The extracted blocks' netlists often fail the direct Newton solve and then settle, through
    gmin stepping, on points that break Kirchhoff's current law at high-impedance nodes (the
    ladders' switch gates). Seeded with the schematic's node voltages they converge at once.
    Names of the schematic's inner nodes of a drawn block are unknown to the extracted netlist,
    and ngspice passes over them.
    """
    circuit, control_part = (re.split(r"^\.control", body, maxsplit=1, flags=re.IGNORECASE | re.MULTILINE)
                             + [""])[:2]
    schematic = schematic_netlist(folder)
    path = folder / f"{name}_seed.sp"
    nodes = folder / "seed_nodes.txt"

    # seed at the first point of a temperature sweep, else at the corner's temperature
    sweep = re.search(r"^\s*dc\s+temp\s+(\S+)", control_part, re.IGNORECASE | re.MULTILINE)
    temperatures = [f".temp {sweep.group(1)}"] if sweep else ["", ".temp 27"]
    for temperature in temperatures:
        control = ["", temperature, ".control", "set num_threads=1", "op", "print all > seed_nodes.txt",
                   "quit", ".endc", ".end", ""]
        for options in ATTEMPTS:
            nodes.unlink(missing_ok=True)
            path.write_text(compose(header, schematic, circuit + "\n".join(control), options))
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
            output = result.stdout + result.stderr
            (folder / f"{name}_seed.log").write_text(output)
            if result.returncode == 0 and not FAILED.search(output) and nodes.is_file():
                break
        else:
            continue
        break
    else:
        raise RunError(f"{name}: the schematic circuit has no operating point to seed from")

    # device-internal nodes and branch currents cannot be set
    sets = []
    for line in nodes.read_text().splitlines():
        match = NODE.match(line)
        if match and "#" not in match.group(1) and "branch" not in match.group(1):
            sets.append(f"+ v({match.group(1)})={match.group(2)}")
    nodes.unlink()
    if not sets:
        raise RunError(f"{name}: the schematic's operating point printed no node voltages")
    return ".nodeset\n" + "\n".join(sets) + "\n"


def run(folder, name, header, netlist, body, check=None):
    """Run a deck body, retrying a failed operating point; returns ngspice's output.

    check, if given, is called on the output and raises RunError when the run
    settled somewhere other than the live state, which also calls for a retry.
    """
    folder = pathlib.Path(folder)
    seeds = [""]
    if extracted(netlist):
        try:
            seeds.insert(0, schematic_nodesets(folder, name, header, body))
        except RunError as error:
            print(f"{name}: {error}", file=sys.stderr)
    attempts = [(seed, options) for seed in seeds for options in ATTEMPTS]
    for index, (seed, options) in enumerate(attempts):
        path = folder / f"{name}.sp"
        path.write_text(compose(header, netlist, seed + body, options))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(output)
        how = f"{options or 'configured options'}{', seeded from the schematic' if seed else ''}"
        if result.returncode == 0 and not FAILED.search(output):
            try:
                if check:
                    check(output)
            except RunError as error:
                print(f"{name}: attempt {index + 1} ({how}): {error}", file=sys.stderr)
                continue
            if index:
                print(f"{name}: converged with {how}", file=sys.stderr)
            return output
        print(f"{name}: attempt {index + 1} failed ({how})", file=sys.stderr)
    raise RunError(f"{name}: no operating point with any solver setting, see {name}.log")


def strip_title(deck):
    """Drop the title line and the includes of the top level, which compose() adds."""
    lines = deck.splitlines()[1:]
    return "\n".join(line for line in lines if "spice/dulmera.spice" not in line)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--post", help="benches/post.py kind to run on the results")
    args = parser.parse_args()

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
        output = run(folder, name, header, netlist, strip_title((ROOT / args.deck).read_text()), post)
    except (RunError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    # pass the deck's own figures through, then the post-processed ones
    for line in output.splitlines():
        if FIGURE.match(line) and not line.lstrip().startswith(("v(", "i(")):
            print(line.strip())
    print("".join(figures[-1:]), end="")


if __name__ == "__main__":
    main()
