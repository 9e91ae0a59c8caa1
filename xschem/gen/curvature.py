from schgen import Cell
from common import chain


def cell():
    c = Cell("curvature", [("vss", "inout"), ("va", "inout"), ("vb", "inout"), ("vc", "inout")],
             "Dulmera T ln T correction: Q3 on a flat current, R3A and R3B")

    for index in range(2):
        c.npn(f"Q3_{index}", c="vc", b="vc", e="vss", why="2 units like Q1, flat current from MC")

    chain(c, "R3A", "va", "vc", 15, "R2/(eta-1), 0.70 MOhm")
    chain(c, "R3B", "vb", "vc", 15, "matched to R3A")

    c.wire("CWC", "vc", "vss", "10f", why="about 100 um")
    return c
