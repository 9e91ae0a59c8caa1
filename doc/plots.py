#!/usr/bin/env python3
"""Datasheet plots from a sign-off run."""
import pathlib
import re
import sys

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dulmera import measure  # noqa: E402

RUN = ROOT / "build" / "signoff" / "dulmera" / "spec"
DOC = ROOT / "doc"

# blocks that signoff/dulmera.toml simulates as extracted layout; every title says so
DRAWN = {"ptat_core", "curvature", "gain_stage", "startup"}
NETLIST = "ptat_core, curvature, gain_stage, startup extracted layout; the rest schematic"

# corners of signoff/dulmera.limits.toml: temperature and supply
CORNERS = {"tt": ("27", "3.3"), "slow_cold": ("-40", "2.3"), "fast_hot": ("125", "3.6")}
# the PSRR row runs every corner at these supplies only (its at = {vdd = [2.3, 3.6]})
PSRR_SUPPLIES = ("2.3", "3.6")
# mismatch samples of the trim rows at tt
SAMPLES = 20


class PlotError(Exception):
    pass


def run_folder(*parts):
    """A run's folder, checked to hold the drawn blocks extracted and the rest as schematics."""
    folder = RUN.joinpath(*parts)
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"missing {cells}: no run of {parts[0]} at {parts[1]}")
    found = set(re.findall(r"^\* (\w+), extracted by the project$", cells.read_text(), re.MULTILINE))
    if found != DRAWN:
        raise PlotError(f"{cells}: extracted blocks are {sorted(found)}, the titles say {sorted(DRAWN)}")
    return folder


def read(path, *names):
    """The named vectors of a wrdata file, the scale first."""
    if not path.is_file():
        raise PlotError(f"missing {path}")
    data = measure.read_wrdata(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise PlotError(f"{path} holds no {', '.join(missing)}")
    return [np.real(next(iter(data.values())))] + [data[name] for name in names]


def sweep(folder, tag):
    """A trim bench sweep, its hot and cold halves joined in temperature order."""
    temps, vrefs = zip(*(read(folder / f"{tag}_{half}.txt", "v(vref)") for half in ("hot", "cold")))
    temps = np.concatenate(temps)
    order = np.argsort(temps)
    return temps[order], np.concatenate(vrefs)[order]


def tag_of(supply):
    return supply.replace(".", "v")


def figure(title, xlabel, ylabel, log=False):
    fig, axes = plt.subplots(figsize=(6, 3.6))
    axes.set_title(f"{title}\n{NETLIST}", fontsize=9)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    if log:
        axes.set_xscale("log")
    axes.grid(True, which="both" if log else "major", alpha=0.3)
    return fig, axes


def save(fig, axes, name):
    if axes.get_legend_handles_labels()[1]:
        axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / name, dpi=100)
    plt.close(fig)
    print(f"wrote doc/{name}")


def vref_temperature():
    folder = run_folder("trim", "tt")
    fig, axes = figure("VREF against temperature, tt (trim bench)", "temperature (degC)", "VREF (mV)")
    for tag, label in (("2v3", "trimmed, 2.3 V"), ("3v3", "trimmed, 3.3 V"), ("3v6", "trimmed, 3.6 V"),
                       ("mid", "mid-scale codes, 3.3 V")):
        temps, vrefs = sweep(folder, tag)
        axes.plot(temps, vrefs * 1e3, marker=".", label=label)
    save(fig, axes, "vref_temperature.png")


def vref_corners():
    fig, axes = figure("Trimmed VREF against temperature, tt, slow_cold, fast_hot",
                       "temperature (degC)", "VREF (mV)")
    for corner, (_, supply) in CORNERS.items():
        temps, vrefs = sweep(run_folder("trim", corner), tag_of(supply))
        axes.plot(temps, vrefs * 1e3, marker=".", label=f"{corner}, trimmed and swept at {supply} V")
    save(fig, axes, "vref_corners.png")


def vref_mismatch():
    supply = CORNERS["tt"][1]
    fig, axes = figure(f"Trimmed VREF at {supply} V, {SAMPLES} mismatch samples, tt",
                       "temperature (degC)", "VREF (mV)")
    for sample in range(1, SAMPLES + 1):
        temps, vrefs = sweep(run_folder("trim", f"tt_sample_{sample}"), tag_of(supply))
        axes.plot(temps, vrefs * 1e3, color="tab:blue", alpha=0.5, linewidth=1,
                  label=f"samples 1 to {SAMPLES}" if sample == 1 else None)
    temps, vrefs = sweep(run_folder("trim", "tt"), tag_of(supply))
    axes.plot(temps, vrefs * 1e3, color="black", linewidth=2, label="tt without mismatch")
    save(fig, axes, "vref_mismatch.png")


def figure_of(folder, name, log="command.log"):
    """A figure that a bench printed as 'name = value' in one of its run's logs."""
    found = re.search(rf"^{name} = (\S+)$", (folder / log).read_text(), re.MULTILINE)
    if not found:
        raise PlotError(f"{folder / log} holds no {name}")
    return float(found.group(1))


def psrr():
    fig, axes = figure("PSRR against frequency, tt, slow_cold, fast_hot, each at its own temperature",
                       "frequency (Hz)", "PSRR (dB)", log=True)
    for (corner, (temp, _)), color in zip(CORNERS.items(), ("tab:blue", "tab:red", "tab:green")):
        for supply, style in zip(PSRR_SUPPLIES, ("-", "--")):
            folder = run_folder("psrr", f"{corner}_temp_{temp}_vdd_{supply}")
            frequency, gain_db = read(folder / "psrr_ac.txt", "vdb(vref)")
            axes.plot(frequency, -gain_db, color=color, linestyle=style,
                      label=f"{corner}, {temp} degC, {supply} V")

    # add the run with the least rejection over the whole sweep
    runs = sorted(path for path in (RUN / "psrr").iterdir() if path.is_dir())
    if not runs:
        raise PlotError(f"no psrr runs under {RUN / 'psrr'}")
    worst = min(runs, key=lambda folder: figure_of(folder, "psrr_worst_db"))
    frequency, gain_db = read(run_folder("psrr", worst.name) / "psrr_ac.txt", "vdb(vref)")
    corner, rest = worst.name.split("_temp_")
    place = f"{corner}, {rest.replace('_vdd_', ' degC, ')} V"
    axes.plot(frequency, -gain_db, color="black", linewidth=2,
              label=f"least: {place}, {figure_of(worst, 'psrr_worst_db'):.1f} dB "
                    f"at {figure_of(worst, 'psrr_worst_hz') / 1e3:.0f} kHz")
    save(fig, axes, "psrr.png")


def noise():
    fig, axes = figure("Output noise density, 0.1 to 10 Hz, tt and fast_hot",
                       "frequency (Hz)", "noise (uV/sqrt(Hz))", log=True)
    axes.set_yscale("log")
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    for corner in ("tt", "fast_hot"):
        folder = run_folder("noise", corner)
        frequency, density = read(folder / "noise_spectrum.txt", "onoise_spectrum")
        total = re.search(r"^vn_uvrms = (\S+)$", (folder / "command.log").read_text(), re.MULTILINE)
        if not total:
            raise PlotError(f"{folder / 'command.log'} holds no vn_uvrms")
        temp, supply = CORNERS[corner]
        axes.plot(frequency, density * 1e6,
                  label=f"{corner}, {temp} degC, {supply} V: {float(total.group(1)):.1f} uVrms")
    save(fig, axes, "noise.png")


def model_agreement():
    fig, axes = figure("Model minus transistors, trimmed VREF (model bench)", "temperature (degC)",
                       "difference (uV)")
    for corner, color in zip(CORNERS, ("tab:blue", "tab:red", "tab:green")):
        folder = run_folder("model", corner)
        log = (folder / "command.log").read_text()
        codes = [re.search(rf"^{name} = (\d+)$", log, re.MULTILINE) for name in ("slope_code", "value_code")]
        if not all(codes):
            raise PlotError(f"{folder / 'command.log'} holds no slope_code or value_code")
        pair = f"s{codes[0].group(1)}v{codes[1].group(1)}"
        for supply, style in zip(("2.3", "3.3", "3.6"), (":", "-", "--")):
            temps, transistors = sweep(folder, f"macro_{tag_of(supply)}_{pair}")
            model_temps, model = sweep(folder, f"model_{tag_of(supply)}_{pair}")
            if not np.allclose(temps, model_temps):
                raise PlotError(f"{folder}: the model and the transistors ran at different temperatures")
            axes.plot(temps, (model - transistors) * 1e6, color=color, linestyle=style,
                      label=f"{corner}, {supply} V")
    axes.axhline(500, color="black", linewidth=1)
    axes.axhline(-500, color="black", linewidth=1)
    save(fig, axes, "model.png")


def startup():
    # the slowest start from a 10 us ramp, among the runs that the ramp bench repeats
    runs = [path for path in (RUN / "startup").iterdir() if path.is_dir() and "_temp_" in path.name]
    if not runs:
        raise PlotError(f"no start-up runs at the temperature and supply ends under {RUN / 'startup'}")
    worst = max(runs, key=lambda folder: figure_of(folder, "settle_us", "post.log"))
    corner, rest = worst.name.split("_temp_")
    title = f"Start-up from supply ramps, {corner}, {rest.replace('_vdd_', ' degC, ')} V"
    fig, axes = figure(title, "time from the start of the ramp (us)", "VREF (V)", log=True)
    time, vref = read(run_folder("startup", worst.name) / "startup.txt", "v(vref)")
    axes.plot(time * 1e6, vref, label="10 us ramp")
    for ramp, label in (("0.0001", "100 us ramp"), ("0.001", "1 ms ramp")):
        folder = run_folder("startup_ramp", f"{corner}_ramp_{ramp}_temp_{rest}")
        time, vref = read(folder / "ramp.txt", "v(vref)")
        axes.plot(time * 1e6, vref, label=label)
    axes.set_xlim(1, 1200)
    save(fig, axes, "startup.png")


if __name__ == "__main__":
    if len(sys.argv) > 2:
        sys.exit(f"usage: {sys.argv[0]} [RUN_ROOT]")
    if len(sys.argv) == 2:
        RUN = pathlib.Path(sys.argv[1]).resolve()
    try:
        for plot in (vref_temperature, vref_corners, vref_mismatch, psrr, noise, model_agreement, startup):
            plot()
    except (PlotError, measure.MeasureError, OSError) as error:
        sys.exit(f"error: {error} (run root {RUN})")
