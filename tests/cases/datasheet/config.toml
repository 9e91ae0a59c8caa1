include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["ptat_core", "curvature", "gate_rail"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "ptat_core"
layout = "build/layout/ptat_core.gds"
extracted = "build/extracted/ptat_core.own.spice"

[[cell]]
name = "curvature"
layout = "build/layout/curvature.gds"
extracted = "build/extracted/curvature.own.spice"

[[spec]]
name = "startup_kick"
figure = "startup_current.kick_na"
max = 1
unit = "nA"

[[spec]]
name = "psrr_code_pairs"
figure = "psrr_codes.psrr_worst_db"
min = 40
unit = "dB"
