# Value trim ladder
from schgen import Cell
from gen.slope_ladder import BITS, binary_segments

# unit resistor: eight LSBs, 3 um wide
UNIT_WIDTH = 3
UNIT_LENGTH = 32.66

# fixed part of R4
FIXED_COUNT = 8
FIXED_WIDTH = 2
FIXED_LENGTH = 398.7

# bit switches, 10 um fingers, longer and narrower on the upper bits as in the slope ladder
SWITCHES = [(360, 0.45, "about 11 Ohm at ss, 125 degC, 2.3 V")] * 6 + [
    (200, 0.6, "about 28 Ohm, L 0.6 um for low leakage across 22.8 kOhm"),
    (100, 0.6, "about 56 Ohm, L 0.6 um for low leakage across 45.6 kOhm"),
]


def cell():
    pins = [f"v{bit}" for bit in range(BITS)]
    # vdd connects to nothing inside, the port only keeps the common pin list
    c = Cell("value_ladder",
             [("vss", "inout"), ("vsw", "in"), ("vdd", "inout"), ("vref", "inout")]
             + [(pin, "in") for pin in pins],
             "value_ladder: R4 from 410 to 500 kOhm, LSB 356 Ohm")

    # fixed part from vref down to the segments
    node = "vref"
    for index in range(FIXED_COUNT):
        below = "top" if index == FIXED_COUNT - 1 else f"fixed{index + 1}"
        c.rppd(f"RF{index + 1}", node, below, FIXED_WIDTH, FIXED_LENGTH,
               "8 in series, 409.5 kOhm so R4 is 455 kOhm at code 128")
        node = below

    # segments at the bottom keep the switch sources near vss
    binary_segments(c, "top", pins, (UNIT_WIDTH, UNIT_LENGTH, "2848 Ohm each"),
                    SWITCHES, "10f")

    # route loads
    c.wire("CW1", "top", "vss", "10f", "fixed part to the segments, about 100 um")
    c.wire("CW2", "vref", "vss", "30f", "about 300 um to the core")
    c.wire("CW3", "vsw", "vss", "30f", "about 300 um along the drivers")
    return c
