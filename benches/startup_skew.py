#!/usr/bin/env python3
"""Start-up bench with an offset in series with the gain stage's vb input."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ngrun  # noqa: E402
import post  # noqa: E402
from dulmera import measure, top_level  # noqa: E402
from trim import BenchError, environment  # noqa: E402

START_UP = ROOT / "benches" / "startup.sp"
CELL = "dulmera_skew"


def main():
    folder, header, netlist, _ = environment()
    try:
        skew = float(os.environ["SIGNOFF_SKEW"])
    except (KeyError, ValueError):
        raise BenchError("no offset given, run with --at skew=VOLTS") from None
    print(f"offset {skew * 1e3:g} mV in series with vb", flush=True)

    # the start-up bench as it stands, on the top level with vb split
    skewed = top_level.read_split("gain_stage", "vb", "vbs", CELL)
    bench = top_level.rewire_instance(ngrun.strip_title(START_UP.read_text()), "dulmera", CELL, ("vb", "vbs"))
    offset = f"\n* offset in series with the gain stage's vb input\nVskew vbs vb {skew:.6g}\n"
    if bench.count("\n.control") != 1:
        raise BenchError(f"{START_UP.name} must hold one .control block")
    circuit, control = bench.split("\n.control")

    (folder / "startup.txt").unlink(missing_ok=True)
    deck = ngrun.compose(header, netlist, skewed + circuit + offset + "\n.control" + control, "")
    if not ngrun.simulate(folder, "startup_skew", deck):
        raise BenchError("the start-up run failed, see startup_skew.log")
    post.startup(folder)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngrun.RunError, top_level.TopLevelError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
