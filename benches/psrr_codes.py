#!/usr/bin/env python3
"""Supply rejection at the extreme trim code pairs."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ngrun  # noqa: E402
import settle  # noqa: E402
from dulmera import trim  # noqa: E402
from post import printed_alive, trim_range  # noqa: E402
from trim import BenchError, environment, fixture  # noqa: E402

PAIRS = ((0, 255), (255, 0))
DESIGN = ROOT / "dulmera" / "design.json"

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


def main():
    folder, header, netlist, vdd = environment()

    # These codes move VREF by up to 25%, so the live window spans the whole trim range.
    window = trim_range(trim.TrimDesign.from_json(DESIGN))
    alive = printed_alive(window)

    checks = settle.Checks(folder, header, netlist)
    labels = []
    worst = None
    for slope, value in PAIRS:
        print(f"codes ({slope}, {value})", flush=True)

        # code pins at 1 ripple with the supply, as they would from the supply pin
        deck = fixture(vdd, slope, value, ripple=True)
        label = f"codes ({slope}, {value})"
        holding = checks.holding(label, deck, lambda output: ngrun.printed(output, ("vref",))["vref"], alive)
        output = ngrun.run(folder, f"psrr_{slope}_{value}", header, netlist, deck + CONTROL, holding)
        found = ngrun.printed(output, NAMES)

        # check the pair's operating point against its settling transient
        checks.point(label, deck, found["vref"])
        labels.append(label)
        checks.figure(f"psrr_{slope}_{value}_db", found["psrr"], [label])
        checks.figure(f"vref_{slope}_{value}_v", found["vref"], [label], "{:.5f}")
        worst = found["psrr"] if worst is None else min(worst, found["psrr"])

    # report the worst pair, void unless both points held
    checks.figure("psrr_worst_db", worst, labels)
    checks.summary()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngrun.RunError, trim.TrimError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
