# Slope trim ladder
from schgen import Cell

BITS = 8

# unit resistor: eight LSBs, 3 um wide
UNIT_WIDTH = 3
UNIT_LENGTH = 23.59

# bit switches, 10 um fingers
# The two upper bits get longer, narrower switches because their off leakage
# at ff and 125 degC, across the largest segments, is what breaks monotonicity.
SWITCHES = [(1000, 0.45, "about 4 Ohm at ss, 125 degC, 2.3 V")] * 6 + [
    (700, 0.6, "about 8 Ohm, L 0.6 um cuts leakage across 16.5 kOhm threefold"),
    (350, 0.6, "about 16 Ohm, narrow so its leakage across 33 kOhm stays near 0.3 LSB"),
]


def code_input(cell, bit, pin, gate):
    # pass device and half-latch, output between vss and vsw
    node = f"in{bit}"
    cell.nmos(f"MI{bit}", node, "vsw", pin, "vss", 1, 0.45,
              "gate at vsw holds the pin's 3.6 V off the latch")
    cell.nmos(f"MD{bit}", gate, node, "vss", "vss", 2, 0.45,
              "strong pull-down sets a low trip for the passed high")
    cell.pmos(f"MU{bit}", gate, node, "vsw", "vsw", 0.45, 2,
              "weak pull-up, charges the switch gate in a few us")
    cell.pmos(f"MK{bit}", node, gate, "vsw", "vsw", 0.45, 4,
              "keeper, loses to the pass device at any corner")


def binary_segments(cell, top, pins, unit, switches, wire_spine):
    # LSB segment at vss, MSB at top, each shorted while its bit is 0
    unit_width, unit_length, unit_why = unit
    for bit in range(BITS):
        low = "vss" if bit == 0 else f"seg{bit}"
        high = top if bit == BITS - 1 else f"seg{bit + 1}"
        gate = f"gate{bit}"

        # segment from unit resistors
        if bit < 3:
            count = 8 >> bit
            for index in range(count):
                cell.rppd(f"R{bit}_{index + 1}", high, low, unit_width, unit_length,
                          f"{count} units in parallel, {unit_why}")
        else:
            count = 1 << (bit - 3)
            node = high
            for index in range(count):
                below = low if index == count - 1 else f"seg{bit}_{index + 1}"
                cell.rppd(f"R{bit}_{index + 1}", node, below, unit_width, unit_length,
                          f"{count} units in series, {unit_why}")
                node = below

        # shorting switch and its driver
        width, length, why = switches[bit]
        fingers = width // 10
        cell.nmos(f"MS{bit}", high, gate, low, "vss", width, length, why, ng=fingers)
        code_input(cell, bit, pins[bit], gate)

        # spine and gate line loads
        if high != top:
            cell.wire(f"CS{bit + 1}", high, "vss", wire_spine, "spine tap to its switch, about 100 um")
        gate_length = round(1.3 * fingers + 50)
        cell.wire(f"CG{bit}", gate, "vss", f"{gate_length / 10:g}f",
                  f"gate line, about {gate_length} um")


def cell():
    pins = [f"s{bit}" for bit in range(BITS)]
    # vdd connects to nothing inside, the port only keeps the common pin list
    c = Cell("slope_ladder",
             [("vss", "inout"), ("vsw", "in"), ("vdd", "inout"), ("r1", "inout")]
             + [(pin, "in") for pin in pins],
             "slope_ladder: 0 to 66 kOhm under the fixed 99 kOhm of R1, LSB 258 Ohm")

    binary_segments(c, "r1", pins, (UNIT_WIDTH, UNIT_LENGTH, "2064 Ohm each"),
                    SWITCHES, "10f")

    # route loads
    c.wire("CW1", "r1", "vss", "30f", "about 300 um to the core")
    c.wire("CW2", "vsw", "vss", "30f", "about 300 um along the drivers")
    return c
