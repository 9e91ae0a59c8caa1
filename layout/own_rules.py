#!/usr/bin/env python3
# Latch-up and wide-metal spacing rules

import argparse
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

# GDS numbers of the kit's layer table
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# every block has devices and Metal1 wiring, so a GDS without either is no block layout
REQUIRED = ("Activ", "Metal1")

# the kit's angle check skips these layers, so any angle is accepted on them
ANY_ANGLE = ("IND", "DigiSub")

LU_B_MAX = 20.0
LU_B_STEP = 0.05
OCTAGON = 1

Spacing = namedtuple("Spacing", "name layer space width run exclude")
SPACING_RULES = [
    Spacing("M1.e", "Metal1", 0.22, 0.3, 1.0, None),
    Spacing("M1.f", "Metal1", 0.6, 10.0, 10.0, None),
]
for number in range(2, 6):
    SPACING_RULES += [
        Spacing(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0, None),
        Spacing(f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0, None),
    ]
SPACING_RULES.append(Spacing("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, "IND"))

# spaces are looked for up to this multiple of the rule's limit
SEARCH_FACTOR = 10

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def load(path, top_name):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise InputError(f"cannot open {path}: {error.strerror}")
    if head != GDS_HEADER:
        raise InputError(f"{path} is not a GDS file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"klayout cannot read {path}: {str(error).splitlines()[0]}")

    # pick the top cell
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise InputError(f"{path} has no cell {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise InputError(f"{path} has {len(tops)} top cells ({names}), choose one with --top")
    return layout, tops[0]


def read_layer(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()

    # refuse shapes that would drop out of a region unnoticed
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_simple_polygon() or shape.is_path():
            problem = "zero-area shape" if shape.polygon.area() == 0 else None
        else:
            problem = None if shape.is_text() else "unsupported shape"
        if problem:
            where = point(shapes.trans() * shape.bbox(), layout.dbu)
            raise InputError(f"{problem} on {name} at {where}")
        shapes.next()

    region = db.Region(cell.begin_shapes_rec(index))
    if name not in ANY_ANGLE:
        odd_edges = region.edges().with_angle(db.Edges.OrthoDiagonalEdges, True)
        if not odd_edges.is_empty():
            where = point(odd_edges.bbox(), layout.dbu)
            raise InputError(f"edge at neither 0, 45 nor 90 degrees on {name} near {where}")
    return region


def point(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


def check_lu_b(layers, extent, dbu):
    # derive N+ FET Activ and substrate ties as the kit deck does, ties with a contact
    digisub = layers["DigiSub"]
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = extent - layers["PWell.block"] - layers["NWell"] - digisub_gap
    activ = layers["Activ"]
    nact_fet = (activ - (layers["pSD"] + layers["nSD.block"])) & pwell
    if nact_fet.is_empty():
        return "no N+ Activ outside NWell", True
    ptap = (activ & layers["pSD"]) & pwell
    ties = ptap.overlapping(layers["Cont"])
    if ties.is_empty():
        raise InputError("N+ Activ outside NWell but no substrate tie (P+ Activ with Cont)")

    # The deck grows the ties in forty octagonal 0.5 um steps. One octagonal sizing per
    # trial gives the same octagon within 0.03 um and lets the size be bisected in 0.05 um steps.
    step = round(LU_B_STEP / dbu)

    def uncovered(steps):
        return nact_fet - ties.sized(steps * step, OCTAGON)

    passed = uncovered(round(LU_B_MAX / LU_B_STEP)).is_empty()
    low, high = 0, round(LU_B_MAX / LU_B_STEP)
    while not uncovered(high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    where = point(uncovered(low).bbox(), dbu)
    verdict = "pass" if passed else "fail"
    return (f"worst {high * LU_B_STEP:.2f} um (max {LU_B_MAX:g}) {verdict} at {where}, "
            "octagonal distance as the kit deck sizes ties"), passed


def check_spacing(layers, rule, dbu):
    metal = layers[rule.layer]
    source = metal - layers[rule.exclude] if rule.exclude else metal
    half = round(rule.width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return "no wide line", True

    # judge at the limit exactly, then search farther for the figure
    run = round((rule.run + 0.001) / dbu)

    # The deck's metal-to-wide separation misses two wide lines side by side, because
    # their coincident edges shield each other, so wide lines are also spaced alone.
    def pairs(distance):
        limit = round(distance / dbu)
        return (metal.separation_check(wide, limit, False, db.Metrics.Euclidian, None, run, None)
                + wide.space_check(limit, False, db.Metrics.Euclidian, None, run, None))

    violations = pairs(rule.space)
    found = violations if not violations.is_empty() else pairs(rule.space * SEARCH_FACTOR)
    passed = violations.is_empty()
    if found.is_empty():
        return f"no space under {rule.space * SEARCH_FACTOR:g} um (min {rule.space:g}) pass", True
    worst = min(found.each(), key=lambda pair: pair.distance())
    verdict = "pass" if passed else "fail"
    return (f"worst {worst.distance() * dbu:.3f} um (min {rule.space:g}) {verdict} "
            f"at {point(worst.bbox(), dbu)}"), passed


def check_file(path, top_name):
    layout, cell = load(path, top_name)
    layers = {name: read_layer(layout, cell, name) for name in LAYERS}
    missing = [name for name in REQUIRED if layers[name].is_empty()]
    if missing:
        raise InputError(f"{path} has no shapes on {', '.join(missing)}")

    dbu = layout.dbu
    extent = db.Region(cell.bbox())
    results = [("LU.b",) + check_lu_b(layers, extent, dbu)]
    for rule in SPACING_RULES:
        results.append((rule.name,) + check_spacing(layers, rule, dbu))
    return results


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules.")
    parser.add_argument("gds", nargs="+", type=Path, help="GDS layout")
    parser.add_argument("--top", help="top cell, needed when a file has several")
    args = parser.parse_args()

    all_passed = True
    for path in args.gds:
        label = args.top or path.stem
        print(f"own_rules: checking {path}", flush=True)
        try:
            results = check_file(path, args.top)
        except InputError as error:
            print(f"{label} ERROR {error}", flush=True)
            all_passed = False
            continue
        for name, text, passed in results:
            print(f"{label} {name} {text}", flush=True)
            all_passed = all_passed and passed

    print("OWN RULES PASS" if all_passed else "OWN RULES FAIL")
    return 0 if all_passed else 1


if __name__ == "__main__":
    sys.exit(main())
