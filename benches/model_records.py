#!/usr/bin/env python3
"""Records through the model: the whole code map and the trim yield."""
import argparse
import csv
import pathlib
import re
import subprocess
import sys

import numpy as np
from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from dulmera import measure, trim  # noqa: E402

import model  # noqa: E402
import ngrun  # noqa: E402
import trim as bench  # noqa: E402

SUPPLY = 3.3
CHUNK = 4096
DIES = 2000
SEED = 1
SWEEP_TEMPS = np.concatenate([np.arange(27.0, 125.001, 7.0), np.arange(27.0, -40.001, -6.7)])


class RecordError(Exception):
    pass


def read_card(path):
    text = pathlib.Path(path).read_text()
    params = {name: float(value) for name, value in re.findall(r"^\+ (\w+)=(\S+)$", text, re.MULTILINE)}
    if not params.get("r4_fixed"):
        raise RecordError(f"{path} is not a fitted model card")
    return params


def card(name, params):
    return f".model {name} {model.MODULE}\n" + "\n".join(f"+ {key}={value:.10g}" for key, value in sorted(params.items()))


def pins(slope, value):
    return " ".join("hi" if (slope >> bit) & 1 else "lo" for bit in range(8)) + " " + \
        " ".join("hi" if (value >> bit) & 1 else "lo" for bit in range(8))


def run(folder, name, cards, instances, control):
    """One ngspice run of many model instances; returns the ASCII raw files it wrote, read."""
    lines = [f"* Dulmera model records, {name}", f"Vdd vdd 0 {SUPPLY}", f"Vhi hi 0 {SUPPLY}", "Vlo lo 0 0", *cards]
    lines += [f"N{label} vdd 0 out_{label} {pins(*codes)} {card_name}" for label, codes, card_name in instances]
    lines += [".control", f"pre_osdi {model.OSDI}", "set num_threads=1", "set filetype=ascii", *control,
              "quit", ".endc", ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"Error|aborted|Timestep too small", result.stdout + result.stderr):
        raise RecordError(f"{name}: ngspice failed, see {folder / name}.log")


def read_raw(path):
    try:
        return ngrun.ascii_raw(path)
    except ngrun.RunError as error:
        raise RecordError(str(error)) from None


def output(data, label):
    key = f"v(out_{label})".lower()
    if key not in data:
        raise RecordError(f"no vector {key} in the run")
    return data[key]


# the code map

def code_map(folder, params):
    maps = {27.0: np.zeros((256, 256)), 125.0: np.zeros((256, 256))}
    cards = [card(model.CARD, params)]
    for start in range(0, 65536, CHUNK):
        codes = [(code >> 8, code & 255) for code in range(start, start + CHUNK)]
        name = f"map_{start // CHUNK:02d}"
        run(folder, name, cards, [(f"{s}_{v}", (s, v), model.CARD) for s, v in codes],
            ["op", f"write {name}_27.raw", "option temp=125", "op", f"write {name}_125.raw"])
        for temp in maps:
            data = read_raw(folder / f"{name}_{temp:.0f}.raw")
            for s, v in codes:
                maps[temp][s, v] = output(data, f"{s}_{v}")[0]
        print(f"map: slope codes {codes[0][0]} to {codes[-1][0]} done", flush=True)
    return maps


def map_readings(maps):
    return [trim.Reading(temp, s, v, float(maps[temp][s, v]))
            for s, v in (bench.PAIR_A, bench.PAIR_B) for temp in trim.TEMPS_C]


def box_tc(folder, params, codes):
    """Box TC at 3.3 V of each code pair, from the model's temperature sweeps."""
    codes = list(dict.fromkeys(codes))
    run(folder, "box", [card(model.CARD, params)], [(f"{s}_{v}", (s, v), model.CARD) for s, v in codes],
        [bench.HOT_SWEEP, "write box_hot.raw", bench.COLD_SWEEP, "write box_cold.raw"])
    hot, cold = read_raw(folder / "box_hot.raw"), read_raw(folder / "box_cold.raw")
    temps = np.concatenate([hot["temp-sweep"], cold["temp-sweep"]])
    return {(s, v): measure.box_tc_ppm(temps, np.concatenate([output(hot, f"{s}_{v}"), output(cold, f"{s}_{v}")]))
            for s, v in codes}


def map_record(folder, params, design, lines):
    maps = code_map(folder, params)
    chosen = trim.trim(design, map_readings(maps))
    s_pick, v_pick = chosen.slope_code, chosen.value_code

    # best code on the map by the procedure's own aims: the residual slope, then 0.500 V at 27 degC
    slope = maps[125.0] / maps[27.0] - 1
    s_best = int(np.argmin(abs(slope[:, 128] - design.residual)))
    v_best = int(np.argmin(abs(maps[27.0][s_best, :] - design.target_v)))

    # least box TC among the slope codes near the pick, each at its own best value code
    near = [(s, int(np.argmin(abs(maps[27.0][s, :] - design.target_v)))) for s in range(s_pick - 4, s_pick + 5)
            if 0 <= s < 256]
    tcs = box_tc(folder, params, near + [(s_pick, v_pick)])
    s_tc, v_tc = min(near, key=lambda pair: tcs[pair])

    lines += ["Code map, model at tt, 3.3 V, 256 x 256 codes at 27 and 125 degC", "",
              "| Choice | Slope | Value | VREF at 27 degC (V) | Slope 27 to 125 degC | Box TC (ppm/degC) |",
              "|---|---|---|---|---|---|"]
    for what, (s, v) in (("procedure, from four readings", (s_pick, v_pick)),
                         ("map, residual slope then 0.500 V", (s_best, v_best)),
                         ("map, least box TC within 4 slope codes", (s_tc, v_tc))):
        tc = tcs.get((s, v))
        lines.append(f"| {what} | {s} | {v} | {maps[27.0][s, v]:.6f} | {slope[s, v]:+.3e} | "
                     + (f"{tc:.2f}" if tc is not None else "not swept") + " |")
    lines += ["", f"Map range: VREF at 27 degC {maps[27.0].min():.4f} to {maps[27.0].max():.4f} V; "
              f"slope {slope.min():+.3e} to {slope.max():+.3e}; designed residual {design.residual:+.3e}.",
              f"Largest value step at slope {s_pick}: "
              f"{np.max(np.diff(maps[27.0][s_pick, :])) * 1e3:.3f} mV; smallest "
              f"{np.min(np.diff(maps[27.0][s_pick, :])) * 1e3:.3f} mV.", ""]


# the trim yield

def untrimmed_sigmas(values_csv):
    found = {}
    with open(values_csv, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] in ("vref_untrimmed_sigma", "tc_untrimmed_sigma"):
                found[row["row"]] = float(row["value"])
    if len(found) != 2:
        raise RecordError(f"{values_csv} lacks vref_untrimmed_sigma or tc_untrimmed_sigma")
    return found["vref_untrimmed_sigma"], found["tc_untrimmed_sigma"]


def die(params, ratio_error, mirror_error):
    """A die whose Q1 to Q2 saturation current ratio and MD's ratio are off by the given errors."""
    return params | {"area_ratio": params["area_ratio"] * np.exp(ratio_error),
                     "mirror_d": params["mirror_d"] * (1 + mirror_error)}


def twin_spread(params, ratio_errors, mirror_errors):
    """Untrimmed VREF at 27 degC and box TC at mid-scale of each die, by the model's equations."""
    vrefs, tcs = [], []
    for ratio_error, mirror_error in zip(ratio_errors, mirror_errors):
        curve = model.vref_model(die(params, ratio_error, mirror_error), SWEEP_TEMPS, SUPPLY, *bench.MID)
        vrefs.append(curve[0])
        tcs.append(measure.box_tc_ppm(SWEEP_TEMPS, curve))
    return np.std(vrefs, ddof=1), np.std(tcs, ddof=1)


def calibrate(params, sigma_v, sigma_tc, ratio_unit, mirror_unit):
    """Spreads of the saturation current ratio and of MD's ratio that give the measured untrimmed sigmas.

    The kit draws an IS error for each npn13G2 instance, which scales delta VBE and so sets the TC
    spread; MD's ratio then adds whatever VREF spread is left. Both are solved on the dies' own draws.
    """
    def tc_gap(log_sigma):
        return twin_spread(params, ratio_unit * np.exp(log_sigma), mirror_unit * 0)[1] - sigma_tc
    sigma_ratio = float(np.exp(optimize.brentq(tc_gap, np.log(1e-3), np.log(0.5), xtol=1e-3)))

    def vref_gap(sigma):
        return twin_spread(params, ratio_unit * sigma_ratio, mirror_unit * sigma)[0] - sigma_v
    if vref_gap(0.0) >= 0:
        return sigma_ratio, 0.0
    return sigma_ratio, float(optimize.brentq(vref_gap, 0.0, 0.1, xtol=1e-5))


def yield_record(folder, params, design, values_csv, lines):
    sigma_v, sigma_tc = untrimmed_sigmas(values_csv)
    rng = np.random.default_rng(SEED)
    ratio_unit, mirror_unit = rng.standard_normal(DIES), rng.standard_normal(DIES)
    sigma_ratio, sigma_mirror = calibrate(params, sigma_v, sigma_tc, ratio_unit, mirror_unit)
    ratio_errors, mirror_errors = ratio_unit * sigma_ratio, mirror_unit * sigma_mirror
    check_v, check_tc = twin_spread(params, ratio_errors, mirror_errors)
    print(f"yield: IS ratio sigma {sigma_ratio * 100:.2f} %, MD ratio sigma {sigma_mirror * 100:.3f} %", flush=True)
    dies = [die(params, ratio_error, mirror_error) for ratio_error, mirror_error in zip(ratio_errors, mirror_errors)]
    batch = 500

    # tester readings of every die
    readings = {}
    for start in range(0, DIES, batch):
        name = f"readings_{start // batch}"
        cards = [card(f"die{index}", dies[index]) for index in range(start, start + batch)]
        instances = [(f"{index}_{s}_{v}", (s, v), f"die{index}") for index in range(start, start + batch)
                     for s, v in (bench.PAIR_A, bench.PAIR_B)]
        run(folder, name, cards, instances, ["op", f"write {name}_27.raw", "option temp=125", "op",
                                             f"write {name}_125.raw"])
        data = {temp: read_raw(folder / f"{name}_{temp:.0f}.raw") for temp in (27, 125)}
        for index in range(start, start + batch):
            readings[index] = [trim.Reading(float(temp), s, v, float(output(data[temp], f"{index}_{s}_{v}")[0]))
                               for s, v in (bench.PAIR_A, bench.PAIR_B) for temp in (27, 125)]
        print(f"yield: readings of dies {start} to {start + batch - 1}", flush=True)

    # the procedure on each die
    codes, rejected = {}, {}
    for index in range(DIES):
        try:
            result = trim.trim(design, readings[index])
            codes[index] = (result.slope_code, result.value_code)
        except trim.TrimError as error:
            rejected[index] = str(error)

    # trimmed sweeps of the dies that the procedure trimmed
    trimmed = sorted(codes)
    errors, tcs = {}, {}
    for start in range(0, len(trimmed), batch):
        group = trimmed[start:start + batch]
        name = f"trimmed_{start // batch}"
        run(folder, name, [card(f"die{index}", dies[index]) for index in group],
            [(f"{index}", codes[index], f"die{index}") for index in group],
            [bench.HOT_SWEEP, f"write {name}_hot.raw", bench.COLD_SWEEP, f"write {name}_cold.raw"])
        hot, cold = read_raw(folder / f"{name}_hot.raw"), read_raw(folder / f"{name}_cold.raw")
        temps = np.concatenate([hot["temp-sweep"], cold["temp-sweep"]])
        for index in group:
            curve = np.concatenate([output(hot, str(index)), output(cold, str(index))])
            errors[index] = (curve[0] / design.target_v - 1) * 100
            tcs[index] = measure.box_tc_ppm(temps, curve)
        print(f"yield: trimmed sweeps of {start + len(group)} dies", flush=True)

    good = [index for index in trimmed if abs(errors[index]) <= 0.3 and tcs[index] <= 25]
    ranges = [index for index, why in rejected.items() if "out of range" in why]
    other = len(rejected) - len(ranges)
    error_values = np.array([errors[index] for index in trimmed])
    tc_values = np.array([tcs[index] for index in trimmed])
    lines += [f"Trim yield, model at tt, 3.3 V, {DIES} dies, seed {SEED}", "",
              f"Spread drawn: untrimmed VREF sigma {check_v * 1e3:.2f} mV and box TC sigma {check_tc:.1f} ppm/degC "
              f"at mid-scale (the mismatch run measured {sigma_v * 1e3:.2f} mV and {sigma_tc:.1f} ppm/degC), "
              f"from an error of Q1 to Q2's saturation current ratio of sigma {sigma_ratio * 100:.2f} % and an "
              f"MD ratio error of sigma {sigma_mirror * 100:.3f} %.", "",
              "| Result | Dies | Share |", "|---|---|---|",
              f"| trimmed within +-0.3 % and 25 ppm/degC | {len(good)} | {len(good) / DIES:.2%} |",
              f"| trimmed, outside those limits | {len(trimmed) - len(good)} | {(len(trimmed) - len(good)) / DIES:.2%} |",
              f"| rejected, outside the trim ranges | {len(ranges)} | {len(ranges) / DIES:.2%} |",
              f"| rejected, other reason | {other} | {other / DIES:.2%} |", ""]
    if trimmed:
        lines += [f"Trimmed dies: VREF error at 27 degC {error_values.min():+.3f} to {error_values.max():+.3f} %, "
                  f"box TC median {np.median(tc_values):.2f}, 99th percentile {np.percentile(tc_values, 99):.2f}, "
                  f"worst {tc_values.max():.2f} ppm/degC.", ""]
    for index, why in sorted(rejected.items())[:5]:
        lines.append(f"- die {index}: {why}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("card", help="fitted model card of the tt corner (dulmera_fit.mod of a model bench run)")
    parser.add_argument("values", help="values.csv of a sign-off run, for the untrimmed sigmas")
    parser.add_argument("folder", help="work folder for the runs and the report")
    args = parser.parse_args()

    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = read_card(args.card)
    design = trim.TrimDesign.from_json(bench.DESIGN)
    lines = []
    map_record(folder, params, design, lines)
    yield_record(folder, params, design, args.values, lines)
    (folder / "model_records.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (RecordError, trim.TrimError, measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
