"""Gate lengths of the thick-oxide MOS."""
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "device_lengths"
sys.path.insert(0, str(ROOT / "benches"))

from device_stress import StressError, parse_netlists  # noqa: E402

# shortest gate at which the kit rates 3.3 V of gate voltage, in metres
MINIMUM_M = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)

# a length written without a unit is read in metres, and must lie in this range
PLAIN_RANGE_M = (10e-9, 1e-3)


def length_m(text):
    """A length as written in a netlist, in metres, or None when it cannot be read."""
    match = NUMBER.match(text)
    if not match:
        return None
    value = float(match.group(1))
    if match.group(2):
        return value * SCALES[match.group(2).lower()]
    low, high = PLAIN_RANGE_M
    return value if low <= value <= high else None


def check_lengths(paths):
    """The number of thick-oxide MOS found, and a line for each one that is short or unreadable."""
    count, problems = 0, []
    for path in paths:
        try:
            cells = parse_netlists([path])
        except StressError as error:
            problems.append(str(error))
            continue
        for cell in cells.values():
            for device in cell.devices:
                if device.model not in MINIMUM_M:
                    continue
                count += 1
                text = device.params.get("l")
                length = None if text is None else length_m(text)
                if length is None:
                    problems.append(f"{device.where}: {device.name} has no readable length (l={text})")
                elif length < MINIMUM_M[device.model] * (1 - 1e-9):
                    problems.append(f"{device.where}: {device.name} {device.model} is {length * 1e6:.3g} um long, "
                                    f"below {MINIMUM_M[device.model] * 1e6:g} um")
    return count, problems


def built_netlists():
    return sorted((ROOT / "build" / "netlist").glob("*.spice")) + \
        sorted((ROOT / "build" / "extracted").glob("*.own.spice"))


@pytest.mark.parametrize("text, metres", [("0.6u", 0.6e-6), ("10u", 10e-6), ("5e-07", 5e-7), ("0.45U", 0.45e-6),
                                          ("600n", 600e-9), ("1.5e-6", 1.5e-6), (".5u", 0.5e-6)])
def test_length_units(text, metres):
    assert length_m(text) == pytest.approx(metres, rel=1e-12)


@pytest.mark.parametrize("text", ["0.6xu", "u", "0.45", "2", "{l}", "0.6um", ""])
def test_length_refused(text):
    assert length_m(text) is None


def test_good_lengths_pass():
    count, problems = check_lengths([CASES / "good.spice"])
    print(f"{count} devices, {problems}")
    assert count == 4
    assert problems == []


@pytest.mark.parametrize("case, device", [("short_nmos.spice", "xmi"), ("short_pmos.spice", "x0"),
                                          ("garbled_length.spice", "xmn"), ("microns.spice", "x0"),
                                          ("no_length.spice", "xmn")])
def test_bad_lengths_fail(case, device):
    count, problems = check_lengths([CASES / case])
    print(problems)
    assert count >= 1
    assert len(problems) == 1
    assert f" {device} " in problems[0]


def test_no_device_found():
    count, problems = check_lengths([CASES / "no_device.spice"])
    assert count == 0
    assert problems == []


def test_built_netlists():
    paths = built_netlists()
    assert paths, "no built netlists, run make netlists"
    for path in paths:
        count, problems = check_lengths([path])
        print(f"{path.relative_to(ROOT)}: {count} thick-oxide MOS, {len(problems)} problems")
    count, problems = check_lengths(paths)
    assert count > 0, "no thick-oxide MOS found in the built netlists"
    assert problems == [], "\n".join(problems)
