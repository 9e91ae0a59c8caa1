#!/usr/bin/env python3
"""Start-up cell currents once the core runs."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ngrun  # noqa: E402
import settle  # noqa: E402
from dulmera.measure import MeasureError  # noqa: E402
from post import check_alive  # noqa: E402
from trim import BenchError, environment, fixture  # noqa: E402

MID = (128, 128)

MACRO = """
.control
set num_threads=1
op
let vr1f = v(xdut.xcore.e2) - v(xdut.r1)
print v(vref) vr1f v(vdd) v(xdut.vg) v(xdut.va) v(xdut.x)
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
Vvx x 0 {x}
xstart vdd 0 vg va x startup

.control
set num_threads=1
op
let kick = (abs(i(Vvg)) + abs(i(Vvx))) * 1e9
let standing = -i(Vdd) * 1e9
let base = -i(Vva) * 1e9
print kick standing base
quit
.endc
.end
"""


def main():
    folder, header, netlist, vdd = environment()

    # settle the macro at mid codes
    names = ["v(vref)", "vr1f", "v(vdd)", "v(xdut.vg)", "v(xdut.va)", "v(xdut.x)"]

    checks = settle.Checks(folder, header, netlist)
    label = f"macro at codes ({MID[0]}, {MID[1]})"
    macro = fixture(vdd, *MID)

    def alive(output):
        node = ngrun.printed(output, names)
        try:
            check_alive(node["v(vref)"], node["vr1f"], "macro operating point")
        except MeasureError as error:
            raise ngrun.RunError(str(error)) from None

    # The slow_cold models at -40 degC and 2.3 V gave a false point 16 mV high from the
    # schematic's seed, so the point must also hold in a transient before the run is taken.
    holding = checks.holding(label, macro, lambda output: ngrun.printed(output, names)["v(vref)"], alive)

    print("settling the macro", flush=True)
    node = ngrun.printed(ngrun.run(folder, "macro", header, netlist, macro + MACRO, holding), names)
    print(f"settled: vdd {node['v(vdd)']:.4f} V, vg {node['v(xdut.vg)']:.4f} V, "
          f"va {node['v(xdut.va)']:.4f} V, VREF {node['v(vref)']:.5f} V", flush=True)

    # check the macro's operating point against its settling transient
    checks.point(label, macro, node["v(vref)"])

    # the cell alone at those voltages
    print("running the start-up cell alone", flush=True)
    deck = CELL.format(vdd=repr(node["v(vdd)"]), vg=repr(node["v(xdut.vg)"]), va=repr(node["v(xdut.va)"]),
                      x=repr(node["v(xdut.x)"]))
    cell = ngrun.printed(ngrun.run(folder, "cell", header, netlist, deck), ["kick", "standing", "base"])
    checks.figure("kick_na", cell["kick"], [label], "{:.4g}")
    checks.figure("standing_na", cell["standing"], [label], "{:.4g}")
    checks.figure("va_load_na", cell["base"], [label], "{:.4g}")
    checks.summary()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngrun.RunError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
