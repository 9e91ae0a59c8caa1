"""Production trim procedure."""

from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

CODES = 256
TEMPS_C = (27.0, 125.0)
TNF_PER_K = 1.5e-4
# dVBE is proportional to T * (1 + TNF * (T - T0)), T0 = 27 degC.
P_RATIO = (125.0 + 273.15) / (27.0 + 273.15) * (1.0 + TNF_PER_K * (125.0 - 27.0))
READINGS_HEADER = ["temp_c", "slope_code", "value_code", "vref_v"]
DESIGN_KEYS = ("target_v", "p_ratio", "ratio_tolerance", "residual",
               "r1_ohm", "r4_ohm", "vref_min_v", "vref_max_v")


class TrimError(ValueError):
    """The readings or the design do not allow a trim."""


class Reading(NamedTuple):
    temp_c: float
    slope_code: int
    value_code: int
    vref_v: float | None


@dataclass(frozen=True)
class TrimResult:
    slope_code: int
    value_code: int
    p27: float
    c27: float
    p125: float
    c125: float
    predicted_vref27: float
    predicted_slope: float


@dataclass(kw_only=True)
class TrimDesign:
    """Design constants of the trim; r1_ohm and r4_ohm hold 256 resistances each."""

    r1_ohm: np.ndarray
    r4_ohm: np.ndarray
    target_v: float = 0.5
    p_ratio: float = P_RATIO
    ratio_tolerance: float = 0.015
    residual: float = 0.0
    vref_min_v: float = 0.35
    vref_max_v: float = 0.65

    def __post_init__(self):
        self.r1_ohm = _table("r1_ohm", self.r1_ohm)
        self.r4_ohm = _table("r4_ohm", self.r4_ohm)
        for name in ("target_v", "p_ratio", "ratio_tolerance", "residual",
                     "vref_min_v", "vref_max_v"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise TrimError(f"design: {name} must be a finite number, got {value!r}")
            setattr(self, name, float(value))
        if self.p_ratio <= 0:
            raise TrimError(f"design: p_ratio must be positive, got {self.p_ratio}")
        if not 0 < self.ratio_tolerance < 1:
            raise TrimError(f"design: ratio_tolerance must lie in (0, 1), got {self.ratio_tolerance}")
        if not 0 <= self.vref_min_v < self.target_v < self.vref_max_v:
            raise TrimError("design: need 0 <= vref_min_v < target_v < vref_max_v, got "
                            f"{self.vref_min_v}, {self.target_v}, {self.vref_max_v}")

    @classmethod
    def from_json(cls, path) -> TrimDesign:
        """Load a design from a JSON file holding every key of DESIGN_KEYS.

        A "generated" field, which names what wrote the file, is ignored.
        """
        try:
            data = json.loads(Path(path).read_text())
        except OSError as err:
            raise TrimError(f"cannot read design file {path}: {err.strerror}") from None
        except json.JSONDecodeError as err:
            raise TrimError(f"design file {path} is not JSON: {err}") from None
        if not isinstance(data, dict):
            raise TrimError(f"design file {path} must hold a JSON object")
        data.pop("generated", None)
        missing = [key for key in DESIGN_KEYS if key not in data]
        if missing:
            raise TrimError(f"design file {path} lacks {', '.join(missing)}")
        unknown = sorted(set(data) - set(DESIGN_KEYS))
        if unknown:
            raise TrimError(f"design file {path} has unknown keys {', '.join(unknown)}")
        return cls(**data)


def _table(name, values) -> np.ndarray:
    try:
        table = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise TrimError(f"design: {name} must be a list of numbers") from None
    if table.shape != (CODES,):
        raise TrimError(f"design: {name} must hold {CODES} values, got shape {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise TrimError(f"design: {name} must hold positive finite resistances")
    if np.any(np.diff(table) <= 0):
        raise TrimError(f"design: {name} must increase strictly with code")
    return table


def read_readings(path) -> list[Reading]:
    """Read a tester's CSV: header temp_c,slope_code,value_code,vref_v, one reading a row.

    An empty vref_v field is kept as a missing reading (None), which trim() rejects.
    """
    try:
        lines = Path(path).read_text(encoding="utf-8-sig").splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise TrimError(f"cannot read readings file {path}: {err}") from None
    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows or [f.strip() for f in rows[0][1].split(",")] != READINGS_HEADER:
        raise TrimError(f"{path}: first line must be {','.join(READINGS_HEADER)}")
    readings = []
    for number, line in rows[1:]:
        fields = [f.strip() for f in line.split(",")]
        if len(fields) != len(READINGS_HEADER):
            raise TrimError(f"{path}:{number}: garbled row, expected {len(READINGS_HEADER)} "
                            f"columns, got {len(fields)}: {line!r}")
        try:
            readings.append(Reading(float(fields[0]), int(fields[1]), int(fields[2]),
                                    float(fields[3]) if fields[3] else None))
        except ValueError:
            raise TrimError(f"{path}:{number}: garbled row, not a number: {line!r}") from None
    return readings


def split(design: TrimDesign, pair_a, vref_a, pair_b, vref_b):
    """p and c of VREF = R4 (p / R1 + c) from VREF at two code pairs; VREF may be arrays."""
    (sa, va), (sb, vb) = pair_a, pair_b
    ga, gb = 1.0 / design.r1_ohm[sa], 1.0 / design.r1_ohm[sb]
    ya = np.asarray(vref_a) / design.r4_ohm[va]
    yb = np.asarray(vref_b) / design.r4_ohm[vb]
    p = (ya - yb) / (ga - gb)
    return p, ya - p * ga


def trim(design: TrimDesign, readings) -> TrimResult:
    """Slope and value codes from four readings: two code pairs, each at 27 and 125 degC."""
    pairs = _collect(design, readings)
    (sa, va), (sb, vb) = sorted(pairs)
    ga, gb = 1.0 / design.r1_ohm[sa], 1.0 / design.r1_ohm[sb]
    if ga == gb:
        raise TrimError(f"the two code pairs need different R1, both have slope code {sa}")
    p, c = {}, {}
    for temp in TEMPS_C:
        p[temp], c[temp] = split(design, (sa, va), pairs[(sa, va)][temp], (sb, vb), pairs[(sb, vb)][temp])
    p27, p125, c27, c125 = p[27.0], p[125.0], c[27.0], c[125.0]
    if not p27 > 0:
        raise TrimError(f"p(27) = {p27:.4g} V must be positive: the PTAT share has the wrong "
                        "sign, check the code pairs and readings")
    # A single-pair swap moves this ratio in proportion to that pair's own 27 to
    # 125 degC change, so it slips through only on a pair that is already nearly
    # flat, where it also barely moves the answer.
    ratio = p125 / p27
    if abs(ratio / design.p_ratio - 1.0) > design.ratio_tolerance:
        raise TrimError(f"p(125)/p(27) = {ratio:.4f} is outside {design.p_ratio:.4f} "
                        f"+- {design.ratio_tolerance:.1%}: readings swapped between 27 and "
                        "125 degC, or not from this design")
    dp, dc = p125 - p27, c125 - c27

    def slope(r1):
        return (dp / r1 + dc) / (p27 / r1 + c27)

    # slope(1/g) = residual is linear in g = 1/R1.
    den = dp - design.residual * p27
    g = (design.residual * c27 - dc) / den if den != 0 else math.nan
    if not g > 0:
        raise TrimError("slope trim out of range: no positive R1 gives the residual slope "
                        f"{design.residual:g}; the die is out of trim range")
    s = _nearest_code(design.r1_ohm, 1.0 / g,
                      lambda r1: abs(slope(r1) - design.residual), "slope")
    k27 = p27 / design.r1_ohm[s] + c27
    if not k27 > 0:
        raise TrimError(f"value trim out of range: VREF at 27 degC is not positive at slope code {s}")
    v = _nearest_code(design.r4_ohm, design.target_v / k27,
                      lambda r4: abs(r4 * k27 - design.target_v), "value")
    return TrimResult(s, v, float(p27), float(c27), float(p125), float(c125),
                      float(design.r4_ohm[v] * k27), float(slope(design.r1_ohm[s])))


def _collect(design, readings) -> dict:
    """Check the readings; return {(slope_code, value_code): {27.0: V, 125.0: V}}."""
    seen = {}
    for reading in readings:
        temp, s, v, vref = reading
        where = f"reading at {temp} degC, codes (s={s}, v={v})"
        if vref is None or (isinstance(vref, float) and math.isnan(vref)):
            raise TrimError(f"missing reading: {where} has no value")
        try:
            temp, vref = float(temp), float(vref)
        except (TypeError, ValueError):
            raise TrimError(f"{where}: temperature and value must be numbers") from None
        if math.isnan(vref):
            raise TrimError(f"missing reading: {where} has no value")
        if temp not in TEMPS_C:
            raise TrimError(f"{where}: temperature must be 27 or 125 degC")
        for name, code in (("slope", s), ("value", v)):
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
                    or not 0 <= code < CODES:
                raise TrimError(f"{where}: {name} code must be an integer 0..{CODES - 1}")
        if not design.vref_min_v <= vref <= design.vref_max_v:
            raise TrimError(f"implausible reading: {where} is {vref:g} V, outside "
                            f"{design.vref_min_v:g} to {design.vref_max_v:g} V")
        key = (temp, int(s), int(v))
        if key in seen:
            raise TrimError(f"duplicate reading: {where} appears twice")
        seen[key] = vref
    pairs = sorted({(s, v) for _, s, v in seen})
    if len(pairs) != 2:
        raise TrimError(f"need readings at exactly two code pairs, got {len(pairs)}: {pairs}")
    table = {}
    for s, v in pairs:
        for temp in TEMPS_C:
            if (temp, s, v) not in seen:
                raise TrimError(f"missing reading: codes (s={s}, v={v}) at {temp:g} degC")
        table[(s, v)] = {temp: seen[(temp, s, v)] for temp in TEMPS_C}
    return table


def _nearest_code(table, x, error, what) -> int:
    """The code next to resistance x with the smaller error; raise if it is off the table.

    Beyond either end a virtual code (-1 or 256) one end step further stands as the other
    neighbour: a die nearer to it than to the end code is out of trim range.
    """
    n = len(table)
    below, above = 2 * table[0] - table[1], 2 * table[-1] - table[-2]
    if not below <= x <= above:
        raise TrimError(f"{what} trim out of range: the die needs {x:.6g} ohm, the ladder "
                        f"spans {table[0]:.6g} to {table[-1]:.6g} ohm")
    k = int(np.searchsorted(table, x))
    values = np.concatenate(([below], table, [above]))
    low, high = k - 1, k
    code = low if error(values[low + 1]) <= error(values[high + 1]) else high
    if not 0 <= code < n:
        raise TrimError(f"{what} trim out of range: the die needs {x:.6g} ohm, which would "
                        f"clamp to code {min(max(code, 0), n - 1)}")
    return code
