#!/usr/bin/env python3
"""Bench figures from ngspice data files."""
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dulmera import measure  # noqa: E402

# alive window of the core
VREF_MIN = 0.4
VREF_MAX = 0.6
# least drop across R1's fixed part, about 10% of the live PTAT current
VR1F_MIN = 4e-3

# stop time of both start-up transients
TRAN_STOP = 150e-6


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


def transient(folder, name, where):
    """A finished start-up transient that ends with a live core."""
    data = measure.read_wrdata(folder / name)
    check_complete(data["time"], TRAN_STOP)
    check_alive(data["v(vref)"][-1], data["vr1f"][-1], where)
    return data["time"], data["v(vref)"], data


def startup(folder):
    time, vref, data = transient(folder, "startup.txt", "end of the start-up run")

    # idle current over the last 50 us
    idd = measure.average(time, data["isup"], time[-1] - 50e-6, time[-1])
    settle = measure.settle_time(time, vref, 0.0, band=0.01)
    print(f"settle_us = {settle * 1e6:.4g}")
    print(f"idd_ua = {idd * 1e6:.5g}")
    print(f"vref_v = {vref[-1]:.6g}")


def static(folder):
    time, vref, _ = transient(folder, "static.txt", "end of the static start-up run")
    print(f"settle_static_us = {measure.settle_time(time, vref, time[0], band=0.01) * 1e6:.4g}")


def loop(folder):
    data = measure.read_wrdata(folder / "loop.txt")
    check_alive(float(np.real(data["vref"][0])), float(np.real(data["vr1f"][0])), "loop operating point")
    frequency = np.real(data["frequency"])
    gain = data["loopgain"]
    print(f"pm_deg = {measure.phase_margin_deg(frequency, gain):.4g}")
    print(f"ugf_khz = {measure.unity_gain_hz(frequency, gain) / 1e3:.4g}")
    print(f"dc_gain_db = {20 * np.log10(abs(gain[0])):.4g}")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    kinds = {"startup": startup, "static": static, "loop": loop}
    try:
        kinds[sys.argv[1]](folder)
    except (measure.MeasureError, KeyError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
