#!/usr/bin/env python3
"""Box TC against slope code at the value code's mid-scale."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402
import trim as bench  # noqa: E402
from dulmera import measure, trim  # noqa: E402

VALUE = 128
CODES = list(range(96, 161, 8)) + list(range(122, 141, 2))


def main():
    folder, header, netlist, vdd = bench.environment()
    codes = sorted(set(CODES))

    # one run per code, each swept from 27 degC outward
    checks = settle.Checks(folder, header, netlist)
    labels = []
    results = []
    for code in codes:
        tag = f"s{code}"
        print(f"slope code {code}", flush=True)
        circuit = bench.fixture(vdd, code, VALUE)
        bench.run_deck(folder, tag, header, netlist, circuit, [bench.SAVE] + bench.sweeps(tag),
                       bench.sweep_check(folder, tag, start=bench.starting(checks, circuit, vdd, (code, VALUE))))
        temps, vrefs = bench.read_sweep(folder, tag)
        results.append((code, measure.box_tc_ppm(temps, vrefs), bench.vref_at(temps, vrefs, 27.0)))

        # check 27 degC and both ends of the sweep against settling transients
        for temp in bench.CHECK_TEMPS:
            label = bench.point_label(temp, vdd, (code, VALUE))
            checks.point(label, circuit, bench.vref_at(temps, vrefs, temp), temp)
            labels.append(label)

    print(f"{'slope code':>10s} {'box TC ppm/degC':>16s} {'VREF 27 degC':>13s}")
    for code, tc, vref in results:
        print(f"{code:10d} {tc:16.2f} {vref:13.5f}")

    # pick the best code, void unless every code's points held
    best = min(results, key=lambda row: row[1])
    checks.figure("best_slope_code", best[0], labels, "{}")
    checks.figure("best_tc_ppm", best[1], labels)
    checks.summary()


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, trim.TrimError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
