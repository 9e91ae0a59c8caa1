#!/usr/bin/env python3
"""Largest terminal voltages of every MOS in the macro."""
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ngrun  # noqa: E402
import trim as bench  # noqa: E402

# kit rating of the hv devices, gate to source or drain and drain to source
RATING_V = 3.3

# macro pins, which the bench's fixture names as the macro does
PINS = {"vdd", "vref"} | {f"slope{bit}" for bit in range(8)} | {f"value{bit}" for bit in range(8)}


def subcircuits(netlist_paths):
    """Ports and MOS instances (name, drain, gate, source) of each cell."""
    cells = {}
    for path in netlist_paths:
        current = None
        for line in pathlib.Path(path).read_text().splitlines():
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                current = fields[1]
                cells[current] = {"ports": fields[2:], "mos": []}
            elif fields[0].lower() == ".ends":
                current = None
            elif current and fields[0].upper().startswith("X") and "sg13_hv_" in line:
                cells[current]["mos"].append((fields[0], fields[1], fields[2], fields[3]))
    return cells


def top_instances():
    """Instance name, ports and cell of each block in the top level."""
    instances = []
    text = (ROOT / "spice" / "dulmera.spice").read_text()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and not fields[-1].startswith(("m=", "C=")):
            instances.append((fields[0], fields[1:-1], fields[-1]))
    return instances


def voltages(output):
    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return values


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    defined = ngrun.defined_cells(netlist)
    cells = subcircuits([netlist, *ngrun.included(netlist)] +
                        [ngrun.schematic(cell) for cell in ngrun.CELLS if cell not in defined])

    worst = []
    for slope, value in ((0, 0), (255, 255)):
        name = f"stress_{slope}_{value}"
        output = ngrun.run(folder, name, header, netlist,
                           bench.fixture(vdd, slope, value) + "\n.control\nop\nprint all\nquit\n.endc\n.end\n")
        node = voltages(output)
        for instance, ports, cell in top_instances():
            local = dict(zip(cells[cell]["ports"], ports))
            for device, drain, gate, source in cells[cell]["mos"]:
                def volts(net):
                    top = local.get(net)
                    if top == "vss":
                        return 0.0
                    if top in PINS:
                        return node[top]
                    return node[f"xdut.{top}" if top else f"xdut.{instance}.{net}"]
                vd, vg, vs = volts(drain), volts(gate), volts(source)
                for label, stress in (("VGS", vg - vs), ("VGD", vg - vd), ("VDS", vd - vs)):
                    worst.append((abs(stress), f"{instance}.{device}", label, slope, value))

    worst.sort(reverse=True)
    for stress, device, label, slope, value in worst[:5]:
        print(f"{device:28s} |{label}| = {stress:.3f} V at codes ({slope}, {value})")
    print(f"stress_max_v = {worst[0][0]:.4f}")
    print(f"stress_ok = {int(worst[0][0] <= RATING_V)}")


if __name__ == "__main__":
    main()
