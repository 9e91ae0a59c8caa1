#!/usr/bin/env python3
"""Closed-loop step at the loop bench's injection point."""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ngrun  # noqa: E402
from dulmera import measure, top_level  # noqa: E402
from post import check_alive, check_complete, printed_alive  # noqa: E402
from trim import BenchError, MID, environment, fixture  # noqa: E402

CELL = "dulmera_loop"
STEP_AT = 20e-6
STEP = 1e-3
STOP = 60e-6

STIMULUS = f"""
* a 1 mV step in series between the gain stage output (vgs) and the mirror gates (vg)
Vinj vg vgs pwl(0 0 {STEP_AT} 0 {STEP_AT + 1e-9} {STEP})
"""

CONTROL = f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vr1f = v(xdut.xcore.e2) - v(xdut.r1)
let vref = v(vref)
print vref vr1f
save v(vgs) v(vg) v(vref) v(xdut.xcore.e2) v(xdut.r1)
tran 2n {STOP}
let vr1f = v(xdut.xcore.e2) - v(xdut.r1)
wrdata step.txt v(vgs) v(vg) v(vref) vr1f
quit
.endc
.end
"""


def crossing(time, wave, level):
    """First time that wave rises through level, interpolated."""
    above = np.nonzero(wave >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise measure.MeasureError(f"the step response does not rise through {level:.4g}")
    index = int(above[0]) - 1
    return time[index] + (level - wave[index]) / (wave[index + 1] - wave[index]) * (time[index + 1] - time[index])


def main():
    folder, header, netlist, vdd = environment()

    broken = top_level.read_split("gain_stage", "vg", "vgs", CELL)
    body = "\n".join([broken, fixture(vdd, *MID, CELL, ("vg", "vgs")), STIMULUS, CONTROL])
    (folder / "step.txt").unlink(missing_ok=True)
    print(f"{STEP * 1e3:g} mV step at {STEP_AT * 1e6:g} us, codes {MID}", flush=True)
    ngrun.run(folder, "loop_step", header, netlist, body, printed_alive())

    data = measure.read_wrdata(folder / "step.txt")
    time, output = data["time"], data["v(vgs)"]
    check_complete(time, STOP)
    check_alive(data["v(vref)"][-1], data["vr1f"][-1], "end of the step run")

    # change of the gain stage output, normalised to a rising edge
    before = float(np.interp(STEP_AT, time, output))
    change = output - before
    final = float(change[-1])
    rising = change / final
    after = time > STEP_AT
    overshoot = max(float(rising[after].max()) - 1, 0.0)
    rise = crossing(time[after], rising[after], 0.9) - crossing(time[after], rising[after], 0.1)
    print(f"step_change_mv = {final * 1e3:.5g}")
    print(f"overshoot_pct = {overshoot * 100:.3g}")
    print(f"rise_us = {rise * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngrun.RunError, top_level.TopLevelError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
