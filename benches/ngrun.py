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


def compose(header, netlist, body, options):
    """A runnable deck: models, cells, top level, then the bench body."""
    lines = [
        "* Dulmera bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'dulmera.spice'}",
    ]
    if options:
        lines.append(options)
    lines.append(body.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def run(folder, name, header, netlist, body, check=None):
    """Run a deck body, retrying a failed operating point; returns ngspice's output.

    check, if given, is called on the output and raises RunError when the run
    settled somewhere other than the live state, which also calls for a retry.
    """
    folder = pathlib.Path(folder)
    for index, options in enumerate(ATTEMPTS):
        path = folder / f"{name}.sp"
        path.write_text(compose(header, netlist, body, options))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(output)
        if result.returncode == 0 and not FAILED.search(output):
            try:
                if check:
                    check(output)
            except RunError as error:
                print(f"{name}: attempt {index + 1}: {error}", file=sys.stderr)
                continue
            if index:
                print(f"{name}: converged with '{options}'", file=sys.stderr)
            return output
        print(f"{name}: attempt {index + 1} failed ({options or 'configured options'})", file=sys.stderr)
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
