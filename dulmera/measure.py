"""Bench measurements."""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made or decided from its input."""


def _array(name, values, kind=float) -> np.ndarray:
    try:
        array = np.asarray(values)
        if kind is float and np.iscomplexobj(array):
            raise MeasureError(f"{name} must be real")
        array = array.astype(kind)
    except (TypeError, ValueError) as err:
        if isinstance(err, MeasureError):
            raise
        raise MeasureError(f"{name} must hold numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _arrays(min_points, *named) -> list[np.ndarray]:
    """Check (name, values, kind) triples: equal lengths of at least min_points."""
    arrays = [_array(name, values, kind) for name, values, kind in named]
    if len({a.size for a in arrays}) != 1:
        sizes = ", ".join(f"{n} {a.size}" for (n, _, _), a in zip(named, arrays))
        raise MeasureError(f"lengths differ: {sizes}")
    if arrays[0].size < min_points:
        raise MeasureError(f"need at least {min_points} points, got {arrays[0].size}")
    return arrays


def _number(name, value) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} must be finite, got {value}")
    return value


def _time_grid(name, t):
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{name} must not decrease")
    if t[-1] <= t[0]:
        raise MeasureError(f"{name} spans no time")


def _frequency_grid(freq):
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and increasing")


def box_tc_ppm(temp_c, vref_v, t_ref=27.0) -> float:
    """Box TC in ppm/degC: (max - min) / (VREF at t_ref * (Tmax - Tmin)) * 1e6."""
    temp, vref = _arrays(3, ("temp_c", temp_c, float), ("vref_v", vref_v, float))
    t_ref = _number("t_ref", t_ref)
    order = np.argsort(temp, kind="stable")
    temp, vref = temp[order], vref[order]
    span = temp[-1] - temp[0]
    if span < 1.0:
        raise MeasureError(f"temperature span {span:g} degC is below 1 degC")
    if not temp[0] <= t_ref <= temp[-1]:
        raise MeasureError(f"t_ref {t_ref:g} degC lies outside {temp[0]:g} to {temp[-1]:g} degC")
    # A sweep run outward in two pieces reads t_ref twice: average repeated temperatures.
    unique, index = np.unique(temp, return_inverse=True)
    mean = np.bincount(index, weights=vref) / np.bincount(index)
    at_ref = abs(float(np.interp(t_ref, unique, mean)))
    if at_ref == 0:
        raise MeasureError(f"VREF at {t_ref:g} degC is zero")
    return float((vref.max() - vref.min()) / (at_ref * span) * 1e6)


def settle_time(t, v, t_start, band=0.01, final=None) -> float:
    """Seconds from t_start until v stays within +-band*|final| of final (default: last value)."""
    t, v = _arrays(2, ("t", t, float), ("v", v, float))
    _time_grid("t", t)
    t_start, band = _number("t_start", t_start), _number("band", band)
    final = v[-1] if final is None else _number("final", final)
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"t_start {t_start:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    tol = band * abs(final)
    if not tol > 0:
        raise MeasureError(f"band {band:g} of final value {final:g} is no band")
    outside = np.abs(v - final) > tol
    if outside.all():
        raise MeasureError(f"never within {band:g} of the final value {final:g}")
    tail = t >= t[-1] - 0.05 * (t[-1] - t[0])
    if outside[tail].any():
        raise MeasureError("not settled: the last 5% of the record leaves the band")
    if not outside.any():
        return 0.0
    i = int(np.nonzero(outside)[0][-1])
    if t[i + 1] <= t_start:
        return 0.0
    edge = final + math.copysign(tol, v[i] - final)
    crossing = t[i] + (edge - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
    return float(max(crossing - t_start, 0.0))


def overshoot_pct(t, v, t_from=None) -> float:
    """Largest excess of v over its final (last) value from t_from on, in percent of that value."""
    t, v = _arrays(2, ("t", t, float), ("v", v, float))
    _time_grid("t", t)
    final = v[-1]
    if not final > 0:
        raise MeasureError(f"final value {final:g} is not positive")
    start = t[0] if t_from is None else _number("t_from", t_from)
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"t_from {start:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    peak = v[t >= start].max()
    return float((peak / final - 1.0) * 100.0)


def branch_dip_pct(t, i) -> float:
    """Largest fall of i back below the highest level it had reached, after it first passes half
    its final (last) value, in percent of that value.

    Levels above the final value count as the final value, so settling down from an overshoot is
    no dip, while a start that climbs, falls back and climbs again is.
    """
    t, i = _arrays(2, ("t", t, float), ("i", i, float))
    _time_grid("t", t)
    final = i[-1]
    if not final > 0:
        raise MeasureError(f"final value {final:g} is not positive")
    above = np.nonzero(i >= 0.5 * final)[0]
    after = i[above[0]:]
    reached = np.minimum(np.maximum.accumulate(after), final)
    return float((reached - after).max() / final * 100.0)


def average(t, y, t_from, t_to) -> float:
    """Time-weighted mean of y over [t_from, t_to] on a non-uniform grid (trapezoid)."""
    t, y = _arrays(2, ("t", t, float), ("y", y, float))
    _time_grid("t", t)
    t_from, t_to = _number("t_from", t_from), _number("t_to", t_to)
    if not t_from < t_to:
        raise MeasureError(f"window start {t_from:g} s must come before its end {t_to:g} s")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError(f"window {t_from:g} to {t_to:g} s leaves the record {t[0]:g} to {t[-1]:g} s")
    inside = (t > t_from) & (t < t_to)
    grid = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, y)], y[inside], [np.interp(t_to, t, y)]))
    return float(np.trapezoid(values, grid) / (t_to - t_from))


def _unity_crossing(freq, loop):
    """(unity-gain frequency, phase in degrees there) at |L|'s first fall through 1.

    The phase is unwrapped from the lowest frequency; one above 0 is taken a turn down.
    """
    freq, loop = _arrays(2, ("freq", freq, float), ("loop", loop, complex))
    _frequency_grid(freq)
    mag = np.abs(loop)
    if mag[0] <= 1:
        raise MeasureError(f"|L| starts at {mag[0]:.6g}, not above 1")
    below = np.nonzero(mag < 1)[0]
    if below.size == 0:
        raise MeasureError("|L| never falls below 1")
    j = int(below[0])
    i = j - 1
    if mag[j] == 0:
        raise MeasureError(f"|L| is zero at {freq[j]:g} Hz")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"L is not positive at {freq[0]:g} Hz (phase {phase[0]:.1f} deg): "
                           "check its sign, or start the sweep lower")
    a, b = math.log(mag[i]), math.log(mag[j])
    frac = a / (a - b)
    ugf = math.exp(math.log(freq[i]) + frac * math.log(freq[j] / freq[i]))
    crossing = float(phase[i] + frac * (phase[j] - phase[i]))

    # A phase that has risen by the crossing comes from a right-half-plane pole.
    # Taken one turn down, it gives the negative margin that such a loop has.
    if crossing > 0:
        crossing -= 360.0
    return ugf, crossing


def phase_margin_deg(freq, loop) -> float:
    """Phase margin, 180 + phase(L) in degrees where |L| first falls through 1."""
    return 180.0 + _unity_crossing(freq, loop)[1]


def unity_gain_hz(freq, loop) -> float:
    """Frequency in Hz where |L| first falls through 1, interpolated in log frequency."""
    return _unity_crossing(freq, loop)[0]


def gain_db_at(freq, h, f0) -> float:
    """20*log10(|h|) at f0, interpolated in log frequency on |h| in dB."""
    freq, h = _arrays(1, ("freq", freq, float), ("h", h, complex))
    _frequency_grid(freq)
    f0 = _number("f0", f0)
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"f0 {f0:g} Hz lies outside {freq[0]:g} to {freq[-1]:g} Hz")
    with np.errstate(divide="ignore"):
        db = 20.0 * np.log10(np.abs(h))
    if freq.size == 1:
        gain = db[0]
    else:
        gain = np.interp(math.log(f0), np.log(freq), db)
    if not math.isfinite(gain):
        raise MeasureError(f"|h| is zero next to {f0:g} Hz")
    return float(gain)


def noise_rms(freq, density, f_lo, f_hi) -> float:
    """V rms of a density in V/sqrt(Hz) over [f_lo, f_hi], density log-interpolated."""
    freq, density = _arrays(2, ("freq", freq, float), ("density", density, float))
    _frequency_grid(freq)
    f_lo, f_hi = _number("f_lo", f_lo), _number("f_hi", f_hi)
    if not f_lo < f_hi:
        raise MeasureError(f"band start {f_lo:g} Hz must lie below its end {f_hi:g} Hz")
    if f_lo < freq[0] or f_hi > freq[-1]:
        raise MeasureError(f"band {f_lo:g} to {f_hi:g} Hz leaves the data {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(density <= 0):
        raise MeasureError("noise density must be positive")
    inner = freq[(freq > f_lo) & (freq < f_hi)]
    fine = np.union1d(np.geomspace(f_lo, f_hi, 4001), inner)
    power = np.exp(np.interp(np.log(fine), np.log(freq), 2.0 * np.log(density)))
    return float(math.sqrt(np.trapezoid(power, fine)))


def read_wrdata(path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice wrdata file (wr_singlescale, wr_vecnames); the scale comes first.

    A name written twice in a row is a complex vector (real, then imaginary column).
    Blocks that repeat the header are joined.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from None
    header, rows = None, []
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens:
            continue
        values = [_parse(token) for token in tokens]
        if all(value is None for value in values):
            if header is None:
                header = tokens
            elif tokens != header:
                raise MeasureError(f"{path}:{number}: a block's header differs from the first one")
            continue
        if header is None:
            raise MeasureError(f"{path}:{number}: data before the names line (set wr_vecnames)")
        if len(values) != len(header):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, the header has {len(header)}")
        if any(value is None or not math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
        rows.append(values)
    if header is None or not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)
    vectors = {}
    column = 0
    while column < len(header):
        name = header[column]
        if name in vectors:
            raise MeasureError(f"{path}: vector {name} appears twice (set wr_singlescale)")
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return vectors


def _parse(token):
    try:
        return float(token)
    except ValueError:
        return None


def noise_contributions(lines) -> tuple[float, dict[str, float]]:
    """Total output noise (V rms) and each device's share of its power (V^2).

    lines are ngspice's `print all` of the integrated noise plot (noise2) of a
    .noise run with a summary interval. A device's power is the sum of its
    sources' squares: the device-level entries of compiled (OSDI) models hold
    no rms value, so only the sources are read, and they must add up to the
    total.
    """
    entry = re.compile(r"^\s*onoise_total(?:_(.+?))?\s*=\s*(\S+)\s*$")
    total, values = None, {}
    for line in lines:
        match = entry.match(line)
        if not match:
            continue
        value = _parse(match.group(2))
        if value is None or not math.isfinite(value) or value < 0:
            raise MeasureError(f"not a noise value in {line.strip()!r}")
        if match.group(1) is None:
            if total is not None:
                raise MeasureError("onoise_total appears twice")
            total = value
        else:
            values.setdefault(match.group(1), []).append(value)
    if total is None or not total > 0:
        raise MeasureError("no positive onoise_total in the noise summary")
    if not values:
        raise MeasureError("no noise sources in the summary (give .noise a summary interval)")

    names = set(values)
    devices = {name for name in names
               if any(other.startswith((name + "_", name + " ")) for other in names)}
    powers = {}
    for name in names - devices:
        owners = [device for device in devices if name.startswith((device + "_", device + " "))]
        owner = max(owners, key=len) if owners else name
        key = _instance_path(owner)
        powers[key] = powers.get(key, 0.0) + sum(value * value for value in values[name])
    if abs(sum(powers.values()) / total ** 2 - 1) > 0.01:
        raise MeasureError(f"the sources add up to {math.sqrt(sum(powers.values())):.4g} V rms, "
                           f"not to the total {total:.4g} V rms")
    return total, powers


def _instance_path(device):
    """xdut.xgain.xm1 from ngspice's n.xdut.xgain.xm1.nsg13_hv_pmos; native names as they are."""
    parts = device.split(".")
    if len(parts) >= 3 and len(parts[0]) == 1:
        return ".".join(parts[1:-1])
    return device
