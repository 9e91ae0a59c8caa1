from schgen import Cell
from common import chain, mirror_unit


def cell():
    c = Cell("ptat_core",
             [("vdd", "inout"), ("vss", "inout"), ("vg", "in"), ("va", "inout"),
              ("vb", "inout"), ("vc", "inout"), ("r1", "inout"), ("vout", "out")],
             "Dulmera PTAT core: Q1 2 units, Q2 16 units, mirrors MA MB MC MD")

    # branch mirrors, two units each, one for MC
    for index in range(2):
        mirror_unit(c, f"MA{index}", "va", "vg", "vdd", "long L for matching, 1.1 uA per branch in two units")
        mirror_unit(c, f"MB{index}", "vb", "vg", "vdd", "same unit as MA")
        mirror_unit(c, f"MD{index}", "vout", "vg", "vdd", "output copy of the branch current")
    mirror_unit(c, "MC0", "vc", "vg", "vdd", "half branch current for Q3")

    # Q1: two units, Q2: sixteen units over R1
    for index in range(2):
        c.npn(f"Q1_{index}", c="va", b="va", e="vss", why="2 units so the 10% IS draw averages")
    for index in range(16):
        c.npn(f"Q2_{index}", c="vb", b="vb", e="e2", why="16 units, ratio 8 to Q1")

    # R1 fixed part, R2A, R2B
    chain(c, "R1F", "e2", "r1", 2, "R1 fixed part, 97 kOhm, puts the lowest TC at mid code", length=94.2)
    chain(c, "R2A", "va", "vss", 20, "VBE/R2 sets the CTAT share, 0.94 MOhm")
    chain(c, "R2B", "vb", "vss", 20, "matched to R2A")

    # estimated wire loads
    c.wire("CWG", "vg", "vss", "20f", why="mirror gate line, about 200 um")
    c.wire("CWA", "va", "vss", "10f", why="about 100 um")
    c.wire("CWB", "vb", "vss", "10f", why="about 100 um")
    c.wire("CWO", "vout", "vss", "10f", why="to the value ladder, about 100 um")
    return c
