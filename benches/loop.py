#!/usr/bin/env python3
"""Gain-stage loop at the trim code corners, double injection."""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ngrun  # noqa: E402
import settle  # noqa: E402
from dulmera import measure, top_level, trim  # noqa: E402
from post import printed_alive, trim_range  # noqa: E402
from trim import BenchError, environment, fixture  # noqa: E402

PAIRS = ((128, 128), (0, 0), (0, 255), (255, 0), (255, 255))
DESIGN = ROOT / "dulmera" / "design.json"
CELL = "dulmera_loop"
SWEEP = "ac dec 20 1m 100meg"

INJECTION = """
* double injection between the gain stage output (vgs) and the mirror gates (vg); Cc stays closed
Vinj vg vgs dc 0 ac 1
Iinj 0 vg dc 0 ac 0
"""


def control(name):
    """An operating point, then the voltage and the current injection."""
    return "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "op",
        "let vr1f = v(xdut.xcore.e2) - v(xdut.r1)",
        "let vref = v(vref)",
        "print vref vr1f",
        "",
        "* voltage injection",
        SWEEP,
        "let tv = -v(vgs) / v(vg)",
        f"wrdata {name}_v.txt tv",
        "",
        "* current injection",
        "alter Vinj acmag=0",
        "alter Iinj acmag=1",
        SWEEP,
        "let ti = i(Vinj) / (1 - i(Vinj))",
        f"wrdata {name}_i.txt ti",
        "quit", ".endc", ".end", ""])


def loop_gain(folder, name):
    """Middlebrook's combination of the voltage and current injections."""
    voltage = measure.read_wrdata(folder / f"{name}_v.txt")
    current = measure.read_wrdata(folder / f"{name}_i.txt")
    frequency = np.real(voltage["frequency"])
    if not np.array_equal(frequency, np.real(current["frequency"])):
        raise measure.MeasureError(f"{name}: the two injections' frequencies differ")
    tv, ti = voltage["tv"], current["ti"]
    return frequency, (tv * ti - 1) / (tv + ti + 2)


def figures(folder, name):
    """Phase margin, unity-gain frequency and low-frequency gain in dB."""
    frequency, gain = loop_gain(folder, name)
    return (measure.phase_margin_deg(frequency, gain), measure.unity_gain_hz(frequency, gain),
            20 * np.log10(abs(gain[0])))


def settled(window, folder, name):
    """A retry test: a live core, and a loop gain that gives a margin.

    A false operating point can pass the alive window with the gain stage off its
    working point, where the loop gain comes out negative at low frequency. The data
    files of a rejected attempt are removed, so that a later attempt cannot reuse them.
    """
    alive = printed_alive(window)

    def check(output):
        try:
            alive(output)
            figures(folder, name)
        except (ngrun.RunError, measure.MeasureError) as error:
            remove_data(folder, name)
            raise ngrun.RunError(str(error)) from None
    return check


def remove_data(folder, name):
    for side in ("v", "i"):
        (folder / f"{name}_{side}.txt").unlink(missing_ok=True)


def code_pairs(argv):
    """The code pairs to run: every pair, or the mid-scale pair alone with --mid."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mid", action="store_true", help="run the mid-scale codes (128, 128) alone")
    return PAIRS[:1] if parser.parse_args(argv).mid else PAIRS


def main():
    pairs = code_pairs(sys.argv[1:])
    folder, header, netlist, vdd = environment()

    # break the top level as it stands at the gain stage's output
    broken = top_level.read_split("gain_stage", "vg", "vgs", CELL)
    window = trim_range(trim.TrimDesign.from_json(DESIGN))

    checks = settle.Checks(folder, header, netlist)
    labels = []
    worst = None
    for slope, value in pairs:
        name = f"loop_{slope}_{value}"
        print(f"codes ({slope}, {value})", flush=True)
        remove_data(folder, name)
        circuit = "\n".join([broken, fixture(vdd, slope, value, CELL, ("vg", "vgs")), INJECTION])
        label = f"codes ({slope}, {value})"
        holding = checks.holding(label, circuit, lambda output: ngrun.printed(output, ("vref",))["vref"],
                                 settled(window, folder, name))

        def retry_test(output, holding=holding, name=name):
            try:
                holding(output)
            except ngrun.RunError:
                remove_data(folder, name)
                raise

        output = ngrun.run(folder, name, header, netlist, circuit + "\n" + control(name), retry_test)

        vref = ngrun.printed(output, ("vref",))["vref"]
        pm, ugf, dc_gain = figures(folder, name)

        # check the pair's operating point against its settling transient
        checks.point(label, circuit, vref)
        labels.append(label)
        checks.figure(f"pm_{slope}_{value}_deg", pm, [label], "{:.4g}")
        checks.figure(f"ugf_{slope}_{value}_khz", ugf / 1e3, [label], "{:.4g}")
        checks.figure(f"dc_gain_{slope}_{value}_db", dc_gain, [label], "{:.4g}")
        checks.figure(f"vref_{slope}_{value}_v", vref, [label], "{:.5f}")
        if worst is None or pm < worst[0]:
            worst = (pm, ugf, dc_gain, slope, value)

    # report the worst pair, void unless every pair's point held
    pm, ugf, dc_gain, slope, value = worst
    print(f"worst phase margin at codes ({slope}, {value})")
    checks.figure("pm_deg", pm, labels, "{:.4g}")
    checks.figure("ugf_khz", ugf / 1e3, labels, "{:.4g}")
    checks.figure("dc_gain_db", dc_gain, labels, "{:.4g}")
    checks.summary()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngrun.RunError, trim.TrimError, top_level.TopLevelError,
            measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
