from schgen import Cell


def cell():
    c = Cell("startup", [("vdd", "inout"), ("vss", "inout"), ("vg", "inout"), ("va", "in")],
             "Dulmera start-up: kick on vg until Q1 carries its share")

    # reference share of the branch current, compared with a copy of Q1
    c.pmos("MS1", d="sr", g="vg", s="vdd", b="vdd", w=0.15, l=30, why="about 40 nA, so QS wins once Q1 carries 10%")
    c.pmos("MSD", d="s", g="s", s="sr", b="vdd", w=1, l=1, why="diode drop keeps MS1 under 3.3 V drain to source at 3.6 V")
    c.npn("QS", c="s", b="va", e="vss", why="one unit, carries half of Q1")

    # weak pull-up, so s starts high with no current anywhere
    c.pmos("MLD", d="lk0", g="lk0", s="vdd", b="vdd", w=1, l=1,
           why="diode drop keeps the first leaker under 3.3 V gate to source at 3.6 V")
    for index in range(32):
        top = f"lk{index}"
        bottom = "s" if index == 31 else f"lk{index + 1}"
        c.pmos(f"ML{index}", d=bottom, g="vss", s=top, b="vdd", w=0.15, l=50,
               why="always-on leaker, 32 x 50 um long, about 15 nA" if index == 0 else "leaker")

    # kick: pulls vg down while s is high
    c.nmos("MK", d="vg", g="s", s="vss", b="vss", w=0.3, l=10,
           why="under 1 uA of kick, gentle enough for the HBT model at -40 degC")

    c.wire("CWS", "s", "vss", "3f", why="short")
    return c
