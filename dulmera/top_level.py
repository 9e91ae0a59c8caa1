"""Top level rewired for benches."""

from __future__ import annotations

import re
from pathlib import Path

TOP_LEVEL = Path(__file__).resolve().parent.parent / "spice" / "dulmera.spice"

SUBCKT = re.compile(r"^\.subckt\s", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


class TopLevelError(ValueError):
    """A top level that the requested rewiring does not fit."""


def logical_lines(text):
    """Netlist lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def instance_parts(line):
    """(name, nodes, cell) of an instance line, parameters left out."""
    tokens = [token for token in line.split() if "=" not in token]
    return tokens[0], tokens[1:-1], tokens[-1]


def only_instance(lines, cell, span, where):
    """Index of the one instance line of cell among lines[span]."""
    found = [index for index in span
             if lines[index][:1].lower() == "x" and instance_parts(lines[index])[2].lower() == cell.lower()]
    if len(found) != 1:
        raise TopLevelError(f"expected one instance of {cell} in {where}, found {len(found)}")
    return found[0]


def rewire_instance(text, cell, new_cell, nodes):
    """A bench netlist whose one instance of cell becomes new_cell, with nodes added last."""
    lines = logical_lines(text)
    index = only_instance(lines, cell, range(len(lines)), "the bench")
    tokens = lines[index].split()
    position = max(number for number, token in enumerate(tokens) if "=" not in token)
    tokens[position:position + 1] = [*nodes, new_cell]
    lines[index] = " ".join(tokens)
    return "\n".join(lines) + "\n"


def split_node(text, cell, node, new_node, name):
    """The top level as subcircuit name, with one pin of the instance of cell moved.

    The instance of cell has its node renamed to new_node, and both nodes are added
    as the last two ports, so the bench can place a source or a break between them.
    """
    lines = logical_lines(text)

    # one subcircuit and its end
    heads = [index for index, line in enumerate(lines) if SUBCKT.match(line)]
    ends = [index for index, line in enumerate(lines) if ENDS.match(line)]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise TopLevelError(f"expected one .subckt and one .ends, found {len(heads)} and {len(ends)}")
    head, end = heads[0], ends[0]
    _, top, *ports = lines[head].split()
    if name.lower() == top.lower():
        raise TopLevelError(f"the rewired subcircuit must not keep the name {top}")

    # exactly one instance of the cell
    body = range(head + 1, end)
    index = only_instance(lines, cell, body, top)
    instance, nodes, _ = instance_parts(lines[index])

    # the node once on that instance, the new node nowhere yet
    lowered = [item.lower() for item in nodes]
    if lowered.count(node.lower()) != 1:
        raise TopLevelError(f"{instance} connects {node} {lowered.count(node.lower())} times, expected once")
    used = {port.lower() for port in ports}
    for position in body:
        if position != index and lines[position].strip()[:1] not in ("", "*"):
            used |= {token.lower() for token in lines[position].split()[1:] if "=" not in token}
    if node.lower() not in used:
        raise TopLevelError(f"{node} reaches nothing but {instance}, so there is no loop to break")
    if new_node.lower() in used | set(lowered):
        raise TopLevelError(f"{new_node} is already a node of {top}")

    # rename the pin and bring both nodes out
    tokens = lines[index].split()
    position = 1 + lowered.index(node.lower())
    tokens[position] = new_node
    lines[index] = " ".join(tokens)
    lines[head] = " ".join([".subckt", name, *ports, node, new_node])
    lines[end] = f".ends {name}"
    return "\n".join(lines[head:end + 1]) + "\n"


def read_split(cell, node, new_node, name, path=TOP_LEVEL):
    """split_node on the top level file."""
    return split_node(Path(path).read_text(), cell, node, new_node, name)
