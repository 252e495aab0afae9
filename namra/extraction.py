#!/usr/bin/env python3
"""Reduced extraction of namra_array: Magic's flat C-only netlist with the couplings that no access drives grounded.

usage: extraction.py MAGIC_NETLIST REDUCED_NETLIST

Every device, the port order and the node names stay as Magic wrote them. A coupling capacitor stays
where one of these holds:

- both of its nets are word lines, bit lines or supplies, since every glitch of an unaddressed word
  line and every disturbance of a precharged RBL by a switching WBL or a neighbouring RBL comes
  through these;
- it joins n1 and n2 of one cell, which sets how fast the cell flips;
- it joins a cell node to the WWL or RWL of its own row, which a write or a read of that row drives
  against the cell.

The rest join a cell node to another cell, to a word line of another row, or to a bit line. The
other cells hold still while a row is written, and an accessed cell's bit line reaches its node
through MN1 or MN2 anyway. What is lost is the small kick of a bit line's edge into the held cells of
its column: in Magic's extraction of the array these capacitors are at most 24% of the wire
capacitance on one cell node (0.62 of 2.63 fF). Each goes to VSS on both sides at its full value, so every net keeps all
of its capacitance, and the grounded parts of a net merge with its own capacitor to VSS.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from namra.read_fit import spice_number  # noqa: E402

SUBCKT = re.compile(r"^\.subckt\s+namra_array\b(.*?)^\.ends", re.I | re.M | re.S)
CELL_NODE = re.compile(r"xr(\d+)c(\d+)_(n[12])")
LINE = re.compile(r"(WWL|RWL|WBL|RBL)(\d+)")
WORD_LINES = ("WWL", "RWL")
SUPPLIES = ("VDD", "VSS")
GROUND = "VSS"
PORTS = 66


def parse(text):
    """Ports, device lines and capacitors (name, net, net, farads) of namra_array."""
    match = SUBCKT.search(text)
    if not match:
        raise ValueError("the netlist has no namra_array")
    lines = match.group(1).splitlines()
    ports = lines[0].split()
    if len(ports) != PORTS:
        raise ValueError(f"namra_array has {len(ports)} ports, expected {PORTS}")
    devices, capacitors = [], []
    for line in lines[1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Xx" and len(fields) >= 6:
            devices.append(line)
        elif fields[0][0] in "Cc" and len(fields) == 4:
            capacitors.append((fields[0], fields[1], fields[2], spice_number(fields[3])))
        else:
            raise ValueError(f"cannot read {line!r} in namra_array")
    if not devices or not capacitors:
        raise ValueError("namra_array has no devices or no capacitors, so it is not an extraction")
    return ports, devices, capacitors


def node(name, ports):
    """('cell', row, column), ('line', kind, index) or ('supply', name)."""
    cell = CELL_NODE.fullmatch(name)
    if cell:
        return "cell", int(cell.group(1)), int(cell.group(2))
    if name not in ports:
        raise ValueError(f"unknown node {name} in namra_array")
    line = LINE.fullmatch(name)
    if line:
        return "line", line.group(1), int(line.group(2))
    if name in SUPPLIES:
        return ("supply", name)
    raise ValueError(f"port {name} of namra_array is neither a line nor a supply")


def kept(a, b, ports):
    """True for a coupling that an access feels, as the module's rule says."""
    first, second = node(a, ports), node(b, ports)
    if first[0] != "cell" and second[0] != "cell":
        return True
    if first[0] == "cell" and second[0] == "cell":
        return first == second
    cell, other = (first, second) if first[0] == "cell" else (second, first)
    if other[0] == "supply":
        return True
    return other[1] in WORD_LINES and other[2] == cell[1]


def reduce(text):
    """The reduced netlist and the count of capacitors kept as they were, grounded, and written."""
    ports, devices, capacitors = parse(text)
    coupled, grounded = [], defaultdict(float)
    order = []
    lumped = 0
    for name, a, b, farads in capacitors:
        if a == b:
            raise ValueError(f"capacitor {name} joins {a} to itself")
        if GROUND in (a, b):
            net = b if a == GROUND else a
            node(net, ports)
            if net not in grounded:
                order.append(net)
            grounded[net] += farads
        elif kept(a, b, ports):
            coupled.append(f"{name} {a} {b} {farads:.6g}")
        else:
            lumped += 1
            for net in (a, b):
                if net not in grounded:
                    order.append(net)
                grounded[net] += farads
    out = ["* namra_array, Magic's extraction reduced by namra/extraction.py (generated, not committed)",
           ".subckt namra_array " + " ".join(ports)]
    out += devices
    out += coupled
    out += [f"Cg{index} {net} {GROUND} {grounded[net]:.6g}" for index, net in enumerate(order)]
    out.append(".ends namra_array")
    counts = {"capacitors": len(capacitors), "lumped": lumped, "coupled": len(coupled),
              "written": len(coupled) + len(order)}
    return "\n".join(out) + "\n", counts


def net_capacitance(text):
    """Capacitance on each net of namra_array in farads, a coupling counted on both of its nets."""
    _, _, capacitors = parse(text)
    total = defaultdict(float)
    for _, a, b, farads in capacitors:
        for net in {a, b}:
            total[net] += farads
    return dict(total)


def kept_fractions(magic, reduced):
    """Each net's capacitance in the reduced netlist over that in Magic's."""
    before, after = net_capacitance(magic), net_capacitance(reduced)
    missing = sorted(set(before) - set(after))
    if missing:
        raise ValueError(f"nets without a capacitor in the reduced netlist: {missing[:5]}")
    return {net: after[net] / before[net] for net in before if before[net] > 0}


def total_capacitance(text):
    return sum(farads for _, _, _, farads in parse(text)[2])


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: extraction.py MAGIC_NETLIST REDUCED_NETLIST")
    magic = Path(argv[0]).read_text()
    reduced, counts = reduce(magic)
    fractions = kept_fractions(magic, reduced)
    worst = min(fractions, key=fractions.get)
    total = total_capacitance(reduced) / total_capacitance(magic)
    if fractions[worst] < 0.5 or total < 0.5:
        raise SystemExit(f"{worst} keeps {fractions[worst]:.3f} of its capacitance, the total {total:.3f}; at least 0.5")
    if parse(reduced)[1] != parse(magic)[1]:
        raise SystemExit("the reduced netlist lost or changed a device")
    path = Path(argv[1])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(reduced)
    print(f"{path}: {counts['capacitors']} capacitors in, {counts['lumped']} couplings grounded, "
          f"{counts['coupled']} kept, {counts['written']} written; total {total:.3f} of Magic's capacitance "
          f"(couplings grounded count on both nets), worst net {worst} at {fractions[worst]:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
