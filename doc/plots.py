#!/usr/bin/env python3
"""Datasheet plots from a sign-off run."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dulmera import measure  # noqa: E402

RUN = ROOT / "build" / "signoff" / "dulmera" / "spec"


def sweep(folder, tag):
    temps, vrefs = [], []
    for half in ("hot", "cold"):
        data = measure.read_wrdata(folder / f"{tag}_{half}.txt")
        temps.append(next(iter(data.values())))
        vrefs.append(data["v(vref)"])
    temps = np.concatenate(temps)
    order = np.argsort(temps)
    return temps[order], np.concatenate(vrefs)[order]


def vref_temperature():
    folder = RUN / "trim" / "tt"
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for tag, label in (("2v3", "trimmed, 2.3 V"), ("3v3", "trimmed, 3.3 V"), ("3v6", "trimmed, 3.6 V"),
                       ("mid", "mid-scale codes, 3.3 V")):
        temps, vrefs = sweep(folder, tag)
        axes.plot(temps, vrefs * 1e3, marker=".", label=label)
    axes.set_xlabel("temperature (degC)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF against temperature, tt, schematic (trim bench)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "vref_temperature.png", dpi=100)
    print("wrote doc/vref_temperature.png")


def startup():
    data = measure.read_wrdata(RUN / "startup" / "tt" / "startup.txt")
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(data["time"] * 1e6, data["v(vref)"], label="vref")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VREF (V)")
    axes.set_title("Start-up from a 10 us supply ramp to 3.3 V, tt, schematic")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "startup.png", dpi=100)
    print("wrote doc/startup.png")


if __name__ == "__main__":
    vref_temperature()
    startup()
