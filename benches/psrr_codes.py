#!/usr/bin/env python3
"""Supply rejection at the extreme trim code pairs."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ngrun  # noqa: E402
from dulmera import trim  # noqa: E402
from dulmera.measure import MeasureError  # noqa: E402
from post import check_alive  # noqa: E402
from trim import BenchError, environment, fixture  # noqa: E402

PAIRS = ((0, 255), (255, 0))
DESIGN = ROOT / "dulmera" / "design.json"
# PTAT share of the branch current at mid codes (0.41 of 1.1 uA), and the room
# left for temperature, corners and mismatch around the codes' nominal VREF
PTAT_SHARE = 0.37
MARGIN = 0.15

NAMES = ("vref", "vr1f", "psrr")

# The supply gets the ac stimulus; the alive check reads the operating point.
CONTROL = """
.control
set num_threads=1
op
let vr1f = v(xdut.xcore.e2) - v(xdut.r1)
let vref = v(vref)
print vref vr1f
ac dec 20 1 1meg
meas ac gain100 find vdb(vref) at=100
let psrr = -gain100
print psrr
quit
.endc
.end
"""


def trim_range(design):
    """VREF at the lowest and highest code pairs, widened for temperature and corners."""
    r1, r4 = design.r1_ohm, design.r4_ohm

    def vref(slope, value):
        return design.target_v * r4[value] / r4[128] * (PTAT_SHARE * r1[128] / r1[slope] + 1 - PTAT_SHARE)

    return vref(255, 0) * (1 - MARGIN), vref(0, 255) * (1 + MARGIN)


def main():
    folder, header, netlist, vdd = environment()

    # These codes move VREF by up to 25%, so the live window spans the whole trim range.
    design = trim.TrimDesign.from_json(DESIGN)
    window = trim_range(design)

    def alive(output):
        found = ngrun.printed(output, NAMES)
        try:
            check_alive(found["vref"], found["vr1f"], "operating point", window)
        except MeasureError as error:
            raise ngrun.RunError(str(error)) from None

    worst = None
    for slope, value in PAIRS:
        print(f"codes ({slope}, {value})", flush=True)
        deck = fixture(vdd, slope, value)
        supply = f"Vsup vsup 0 {vdd}\n"
        if supply not in deck:
            raise ngrun.RunError("the fixture's supply line has changed")
        deck = deck.replace(supply, f"Vsup vsup 0 dc {vdd} ac 1\n")
        output = ngrun.run(folder, f"psrr_{slope}_{value}", header, netlist, deck + CONTROL, alive)
        found = ngrun.printed(output, NAMES)
        print(f"psrr_{slope}_{value}_db = {found['psrr']:.4f}")
        print(f"vref_{slope}_{value}_v = {found['vref']:.5f}")
        worst = found["psrr"] if worst is None else min(worst, found["psrr"])
    print(f"psrr_worst_db = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngrun.RunError, trim.TrimError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
