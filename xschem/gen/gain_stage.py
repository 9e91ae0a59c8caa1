from schgen import Cell
from common import mirror_unit


def cell():
    c = Cell("gain_stage",
             [("vdd", "inout"), ("vss", "inout"), ("va", "in"), ("vb", "in"), ("vg", "inout")],
             "Dulmera gain stage: PMOS-input 5T OTA, M6 and M7 level shift, Cc")

    # tail on the mirror gate line
    mirror_unit(c, "MT", "tail", "vg", "vdd", "one mirror unit, 0.55 uA tail")

    # input pair and mirror load
    c.pmos("M1", d="n1", g="va", s="tail", b="tail", w=10, l=5,
           why="50 um2 for offset under 0.8 mV, bulk tied to source for headroom")
    c.pmos("M2", d="x", g="vb", s="tail", b="tail", w=10, l=5, why="matched to M1")
    c.nmos("M3", d="n1", g="n1", s="vss", b="vss", w=2, l=10, why="low gm load, long L for offset")
    c.nmos("M4", d="x", g="n1", s="vss", b="vss", w=2, l=10, why="matched to M3")

    # level shift onto the mirror gate
    c.nmos("M6", d="vg", g="x", s="vss", b="vss", w=4, l=10, why="same density as M3, so x sits at Vgs3")
    c.pmos("M7", d="vg", g="vg", s="vdd", b="vdd", w=1, l=10,
           why="no degeneration, so gm7 near gm6 and the tail loop stays under 1")
    c.cmim("CC", top="x", bottom="vg", w=36.5, l=36.5, why="about 2 pF Miller capacitor")

    c.wire("CWT", "tail", "vss", "5f", why="short")
    c.wire("CWX", "x", "vss", "5f", why="short")
    return c
