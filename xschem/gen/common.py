"""Shared sizes of the Dulmera core cells."""

# rppd unit for the ratioed core resistors: 0.5 um wide, 91 um long, about 46.9 kOhm
UNIT_W = 0.5
UNIT_L = 91.0

# mirror unit: hv PMOS with rppd source degeneration, 0.55 uA at tt
MIRROR_W = 2.0
MIRROR_L = 10.0
DEGEN_L = 389.0


def chain(cell, name, top, bottom, units, why, length=UNIT_L):
    """Place a series string of identical rppd units from top to bottom."""
    nodes = [top] + [f"{name.lower()}_{k}" for k in range(1, units)] + [bottom]
    for k in range(units):
        cell.rppd(f"{name}_{k}", p=nodes[k], m=nodes[k + 1], w=UNIT_W, l=length,
                  why=why if k == 0 else "unit")


def mirror_unit(cell, name, drain, gate, vdd, why):
    """Place one degenerated mirror unit: rppd from vdd, then the PMOS."""
    source = f"{name.lower()}_s"
    cell.rppd(f"RS{name[1:]}", p=vdd, m=source, w=UNIT_W, l=DEGEN_L,
              why="0.11 V degeneration, gm*Rs near 3, cuts mismatch and flicker")
    cell.pmos(name, d=drain, g=gate, s=source, b=vdd, w=MIRROR_W, l=MIRROR_L, why=why)
