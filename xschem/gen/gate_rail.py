# Switch gate rail
from schgen import Cell


def cell():
    c = Cell("gate_rail",
             [("vdd", "inout"), ("vss", "inout"), ("vg", "in"), ("vsw", "out")],
             "gate_rail: vsw one PMOS VGS below vdd for the trim switches")

    # bias copied from the core mirror gate
    c.pmos("MPB", "nb", "vg", "vdd", "vdd", 0.15, 40, "about 25 nA at tt, ratioed to the core current")
    c.nmos("MN1", "nb", "nb", "vss", "vss", 1, 10, "diode for the sink mirror")

    # rail diode and its sink
    # A mirrored sink keeps vsw a defined MOhm node; a weak-inversion follower
    # left it so soft that the operating point often failed to converge.
    c.nmos("MN2", "vsw", "nb", "vss", "vss", 1, 10, "1:1 sink, vsw under 3.1 V at 3.6 V")
    c.pmos("MP1", "vsw", "vsw", "vdd", "vdd", 2, 1,
           "vsw about 0.6 V below vdd, high enough for the code latches at 2.3 V, under 3.3 V at 3.6 V")

    # route loads
    c.wire("CW1", "vsw", "vss", "50f", "about 500 um to both ladders")
    c.wire("CW2", "vg", "vss", "20f", "about 200 um tap from the core mirror")
    return c
