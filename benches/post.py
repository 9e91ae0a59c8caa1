#!/usr/bin/env python3
"""Bench figures from ngspice data files."""
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dulmera import measure  # noqa: E402

import ngrun  # noqa: E402

# alive window of the core
VREF_MIN = 0.4
VREF_MAX = 0.6
# least drop across R1's fixed part, about 10% of the live PTAT current
VR1F_MIN = 4e-3

# PTAT share of the branch current at mid codes (0.41 of 1.1 uA), and the room
# left for temperature, corners and mismatch around the codes' nominal VREF
PTAT_SHARE = 0.37
TRIM_MARGIN = 0.15

# instances of the top level, for the noise table
BLOCKS = {"xcore": "ptat_core", "xcurv": "curvature", "xgain": "gain_stage", "xstart": "startup",
          "xrail": "gate_rail", "xslope": "slope_ladder", "xvalue": "value_ladder", "xcout": "cout"}
NOISE_ROWS = 12

# stop time of both start-up transients
TRAN_STOP = 150e-6

# how long the ramp deck runs past its ramp
AFTER_RAMP = 150e-6

# restart deck: the supply is back at 0 V at 210 us, and the deck runs 300 us past
# the start of the return ramp; the first start must have settled by 200 us
POWER_DOWN_END = 210e-6
POWER_DOWN_START = 200e-6
RESTART_RUN_ON = 300e-6

# slow supply ramp and the end of its run
SLOW_RAMP = 1e-3
SLOW_STOP = SLOW_RAMP + AFTER_RAMP


def check_complete(time, stop):
    if time[-1] < stop * 0.999:
        raise measure.MeasureError(f"transient stopped early at {time[-1] * 1e6:.2f} us")


def check_alive(vref, vr1f, where, window=(VREF_MIN, VREF_MAX)):
    """Every point of vref and vr1f (scalars or arrays) must lie in the live window.

    vr1f is the drop across R1's fixed part (e2 to r1), so it reads the PTAT
    branch current from nets alone, which survive extraction.
    """
    vref = np.atleast_1d(vref)
    vr1f = np.atleast_1d(vr1f)
    low, high = window
    if vref.min() < low or vref.max() > high:
        raise measure.MeasureError(f"{where}: core not alive, VREF from {vref.min():.4f} "
                                   f"to {vref.max():.4f} V")
    if vr1f.min() < VR1F_MIN:
        raise measure.MeasureError(f"{where}: core not alive, R1's fixed part drops "
                                   f"{vr1f.min() * 1e3:.2f} mV")


def printed_alive(window=(VREF_MIN, VREF_MAX), where="operating point"):
    """A retry test for ngrun.run: the printed vref and vr1f must lie in the live window."""
    def check(output):
        found = ngrun.printed(output, ("vref", "vr1f"))
        try:
            check_alive(found["vref"], found["vr1f"], where, window)
        except measure.MeasureError as error:
            raise ngrun.RunError(str(error)) from None
    return check


def trim_range(design):
    """VREF at the lowest and highest code pairs, widened for temperature and corners."""
    r1, r4 = design.r1_ohm, design.r4_ohm

    def vref(slope, value):
        return design.target_v * r4[value] / r4[128] * (PTAT_SHARE * r1[128] / r1[slope] + 1 - PTAT_SHARE)

    return vref(255, 0) * (1 - TRIM_MARGIN), vref(0, 255) * (1 + TRIM_MARGIN)


def transient(folder, name, where, stop=TRAN_STOP):
    """A finished start-up transient that ends with a live core."""
    data = measure.read_wrdata(folder / name)
    check_complete(data["time"], stop)
    check_alive(data["v(vref)"][-1], data["vr1f"][-1], where)
    return data["time"], data["v(vref)"], data


def startup(folder):
    time, vref, data = transient(folder, "startup.txt", "end of the start-up run")

    # idle current over the last 50 us
    idd = measure.average(time, data["isup"], time[-1] - 50e-6, time[-1])
    settle = measure.settle_time(time, vref, 0.0, band=0.01)
    print(f"settle_us = {settle * 1e6:.4g}")
    print(f"overshoot_pct = {measure.overshoot_pct(time, vref):.4g}")
    print(f"branch_dip_pct = {measure.branch_dip_pct(time, data['vr1f']):.4g}")
    print(f"idd_ua = {idd * 1e6:.5g}")
    print(f"vref_v = {vref[-1]:.6g}")


def static(folder):
    time, vref, data = transient(folder, "static.txt", "end of the static start-up run")
    print(f"settle_static_us = {measure.settle_time(time, vref, time[0], band=0.01) * 1e6:.4g}")
    print(f"overshoot_pct = {measure.overshoot_pct(time, vref):.4g}")
    print(f"branch_dip_pct = {measure.branch_dip_pct(time, data['vr1f']):.4g}")


def ramp(folder):
    try:
        length = float(os.environ["SIGNOFF_RAMP"])
    except (KeyError, ValueError):
        raise measure.MeasureError("the ramp time SIGNOFF_RAMP is unset or not a number in seconds") from None
    time, vref, data = transient(folder, "ramp.txt", f"end of the {length * 1e6:g} us ramp run", length + AFTER_RAMP)
    settle = measure.settle_time(time, vref, length, band=0.01)
    print(f"settle_after_ramp_us = {settle * 1e6:.4g}")
    print(f"overshoot_pct = {measure.overshoot_pct(time, vref):.4g}")
    print(f"branch_dip_pct = {measure.branch_dip_pct(time, data['vr1f']):.4g}")


def restart(folder):
    try:
        off = float(os.environ["SIGNOFF_OFF"])
    except (KeyError, ValueError):
        raise measure.MeasureError("the power-down time SIGNOFF_OFF is unset or not a number in seconds") from None
    back = POWER_DOWN_END + off
    time, vref, data = transient(folder, "restart.txt", f"end of the restart after {off * 1e6:g} us at 0 V",
                                 back + RESTART_RUN_ON)
    # the first start must have settled before the supply goes down
    first = time <= POWER_DOWN_START
    check_alive(vref[first][-1], data["vr1f"][first][-1], "end of the first start, before the power-down")
    print(f"first_settle_us = {measure.settle_time(time[first], vref[first], 0.0, band=0.01) * 1e6:.4g}")

    # judge the restart on its own part of the record
    after = time >= back
    time, vref = time[after], vref[after]
    print(f"restart_settle_us = {measure.settle_time(time, vref, back, band=0.01) * 1e6:.4g}")
    print(f"restart_overshoot_pct = {measure.overshoot_pct(time, vref):.4g}")


def noise(folder):
    text = (folder / "noise_summary.txt").read_text().splitlines()
    total, powers = measure.noise_contributions(text)
    blocks = {}
    for device, power in powers.items():
        parts = device.split(".")
        block = BLOCKS.get(parts[1], "other") if parts[0] == "xdut" and len(parts) > 2 else "bench"
        blocks[block] = blocks.get(block, 0.0) + power

    # largest devices, then the blocks
    print(f"output noise {total * 1e6:.2f} uVrms, 0.1 to 10 Hz; share of its power:")
    for device, power in sorted(powers.items(), key=lambda item: -item[1])[:NOISE_ROWS]:
        print(f"  {device:32s} {power / total ** 2 * 100:6.2f} %")
    for block, power in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"  block {block:26s} {power / total ** 2 * 100:6.2f} %")
    print(f"noise_gain_stage_pct = {blocks.get('gain_stage', 0.0) / total ** 2 * 100:.4g}")
    print(f"noise_core_pct = {blocks.get('ptat_core', 0.0) / total ** 2 * 100:.4g}")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    kinds = {"startup": startup, "static": static, "noise": noise, "ramp": ramp, "restart": restart}
    try:
        kinds[sys.argv[1]](folder)
    except (measure.MeasureError, KeyError, IndexError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
