"""Command line for testers and benches."""

from __future__ import annotations

import argparse
import sys

import numpy as np

from . import measure
from .measure import MeasureError
from .trim import TrimDesign, TrimError, read_readings, trim


def _trim(args):
    result = trim(TrimDesign.from_json(args.design), read_readings(args.readings))
    return [("slope_code", result.slope_code), ("value_code", result.value_code)]


def _vector(path, name):
    """(scale, vector) of one wrdata file; the vector is found by name, case aside."""
    data = measure.read_wrdata(path)
    scale = next(iter(data.values()))
    if name not in data:
        matches = [key for key in data if key.lower() == name.lower()]
        if len(matches) != 1:
            raise MeasureError(f"{path}: no vector {name}; it holds {', '.join(data)}")
        name = matches[0]
    return scale, data[name]


def _tc(args):
    pieces = [_vector(path, args.vec) for path in args.files]
    temp = np.concatenate([scale for scale, _ in pieces])
    vref = np.concatenate([vector for _, vector in pieces])
    return [("tc_ppm", measure.box_tc_ppm(temp, vref))]


def _settle(args):
    t, v = _vector(args.file, args.vec)
    return [("settle_us", measure.settle_time(t, v, args.start, band=args.band) * 1e6)]


def _average(args):
    t, y = _vector(args.file, args.vec)
    return [(args.name, measure.average(t, y, args.t_from, args.t_to) * args.scale)]


def _pm(args):
    freq, loop = _vector(args.file, args.vec)
    if not np.iscomplexobj(loop):
        raise MeasureError(f"{args.file}: {args.vec} is real, the loop gain must be complex")
    return [("pm_deg", measure.phase_margin_deg(freq, loop)),
            ("ugf_hz", measure.unity_gain_hz(freq, loop))]


def _gain(args):
    freq, h = _vector(args.file, args.vec)
    gain = measure.gain_db_at(freq, h, args.freq)
    return [(args.name, -gain if args.negate else gain)]


def _noise(args):
    freq, density = _vector(args.file, args.vec)
    return [(args.name, measure.noise_rms(freq, density, args.f_lo, args.f_hi) * args.scale)]


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m dulmera", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("trim", help="slope and value codes from four readings")
    command.add_argument("--design", required=True, help="design JSON file")
    command.add_argument("--readings", required=True, help="CSV: temp_c,slope_code,value_code,vref_v")
    command.set_defaults(run=_trim)

    kinds = commands.add_parser("measure", help="a figure from ngspice wrdata files").add_subparsers(
        dest="kind", required=True)

    def kind(name, run, help):
        sub = kinds.add_parser(name, help=help)
        if name != "tc":
            sub.add_argument("file")
        sub.add_argument("--vec", required=True, help="vector name, e.g. v(vref)")
        sub.set_defaults(run=run)
        return sub

    sub = kind("tc", _tc, "box TC in ppm/degC over a temperature sweep: tc_ppm")
    sub.add_argument("files", nargs="+")
    sub = kind("settle", _settle, "time to stay within the band of the final value: settle_us")
    sub.add_argument("--start", type=float, required=True, help="seconds")
    sub.add_argument("--band", type=float, default=0.01, help="fraction of the final value")
    sub = kind("average", _average, "time-weighted mean over a window, times --scale")
    sub.add_argument("--from", dest="t_from", type=float, required=True, help="seconds")
    sub.add_argument("--to", dest="t_to", type=float, required=True, help="seconds")
    sub.add_argument("--scale", type=float, default=1.0)
    sub.add_argument("--name", default="average")
    kind("pm", _pm, "phase margin and unity-gain frequency of a complex loop gain")
    sub = kind("gain", _gain, "gain in dB at one frequency")
    sub.add_argument("--freq", type=float, required=True, help="Hz")
    sub.add_argument("--negate", action="store_true", help="print -gain, e.g. PSRR")
    sub.add_argument("--name", default="gain_db")
    sub = kind("noise", _noise, "rms over a band of a noise density in V/sqrt(Hz), times --scale")
    sub.add_argument("--from", dest="f_lo", type=float, required=True, help="Hz")
    sub.add_argument("--to", dest="f_hi", type=float, required=True, help="Hz")
    sub.add_argument("--scale", type=float, default=1e6)
    sub.add_argument("--name", default="vn_uvrms")
    return parser


def _negative_values(argv):
    """Join `--scale -1e6` into `--scale=-1e6`: argparse takes -1e6 for an option."""
    joined = []
    for token in argv:
        if joined and joined[-1].startswith("--") and "=" not in joined[-1] \
                and token.startswith("-") and _is_number(token):
            joined[-1] += "=" + token
        else:
            joined.append(token)
    return joined


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    args = _parser().parse_args(_negative_values(argv))
    try:
        figures = args.run(args)
    except (TrimError, MeasureError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
