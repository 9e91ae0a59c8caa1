#!/usr/bin/env python3
"""Start-up cell currents once the core runs."""
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ngrun  # noqa: E402
from dulmera.measure import MeasureError  # noqa: E402
from post import check_alive  # noqa: E402
from trim import fixture  # noqa: E402

MID = (128, 128)
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")

MACRO = """
.control
set num_threads=1
op
let vr1f = v(xdut.xcore.e2) - v(xdut.r1)
print v(vref) vr1f v(vdd) v(xdut.vg) v(xdut.va)
quit
.endc
.end
"""

# The cell alone, its ports held at the macro's settled voltages; the
# sources' currents are the port currents, which survive extraction.
CELL = """
Vdd vdd 0 {vdd}
Vvg vg 0 {vg}
Vva va 0 {va}
xstart vdd 0 vg va startup

.control
set num_threads=1
op
let kick = -i(Vvg) * 1e9
let standing = -i(Vdd) * 1e9
let base = -i(Vva) * 1e9
print kick standing base
quit
.endc
.end
"""


class BenchError(Exception):
    pass


def values(output, names):
    """The named values that ngspice printed, each exactly once."""
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).lower() in names:
            if match.group(1).lower() in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("ngspice printed no " + ", ".join(missing))
    return found


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # settle the macro at mid codes
    names = ["v(vref)", "vr1f", "v(vdd)", "v(xdut.vg)", "v(xdut.va)"]

    def alive(output):
        node = values(output, names)
        try:
            check_alive(node["v(vref)"], node["vr1f"], "macro operating point")
        except MeasureError as error:
            raise ngrun.RunError(str(error)) from None

    print("settling the macro", flush=True)
    node = values(ngrun.run(folder, "macro", header, netlist, fixture(vdd, *MID) + MACRO, alive), names)
    print(f"settled: vdd {node['v(vdd)']:.4f} V, vg {node['v(xdut.vg)']:.4f} V, "
          f"va {node['v(xdut.va)']:.4f} V, VREF {node['v(vref)']:.5f} V", flush=True)

    # the cell alone at those voltages
    print("running the start-up cell alone", flush=True)
    deck = CELL.format(vdd=repr(node["v(vdd)"]), vg=repr(node["v(xdut.vg)"]), va=repr(node["v(xdut.va)"]))
    cell = values(ngrun.run(folder, "cell", header, netlist, deck), ["kick", "standing", "base"])
    print(f"kick_na = {cell['kick']:.4g}")
    print(f"standing_na = {cell['standing']:.4g}")
    print(f"va_load_na = {cell['base']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngrun.RunError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
