#!/usr/bin/env python3
"""Type out a Yosys JSON gate netlist of kit standard cells as a SPICE subcircuit.

Usage: gate_netlist.py NETLIST_JSON KIT_SPICE SUBCKT_NAME OUT

Bus bits become NAME0, NAME1, ... The ports are in natural order of these names (ADDR2 before ADDR10),
then VDD and VSS, so that a testbench can write the instance without reading the netlist.
"""

import json
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


def kit_pins(path):
    """Pin order of every .subckt in the kit's SPICE."""
    pins = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise SystemExit(f"{path}: no .subckt lines")
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "", name.replace("[", "").replace("]", ""))


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def bit_names(names, entries):
    for name, entry in entries:
        for index, bit in enumerate(entry["bits"]):
            if not isinstance(bit, str):
                names.setdefault(bit, spice_name(name if len(entry["bits"]) == 1 else f"{name}{index}"))


def netlist(module, pins, subckt):
    names, ports = {}, []
    for port, entry in module["ports"].items():
        if entry["direction"] not in ("input", "output"):
            raise SystemExit(f"port {port} is {entry['direction']}")
        for index, bit in enumerate(entry["bits"]):
            if isinstance(bit, str):
                raise SystemExit(f"port {port} is tied to constant {bit}; map constants to tie cells")
            name = spice_name(port if len(entry["bits"]) == 1 else f"{port}{index}")
            if bit in names:
                raise SystemExit(f"ports {names[bit]} and {name} share one net; buffer them apart")
            names[bit] = name
            ports.append(name)
    ports.sort(key=natural)
    # names of the RTL before those of flattened submodule pins (gate.CLK)
    public = [(name, entry) for name, entry in module["netnames"].items() if not entry.get("hide_name")]
    bit_names(names, sorted(public, key=lambda item: ("." in item[0], natural(item[0]))))

    lines = [f".subckt {subckt} {' '.join(ports)} {' '.join(SUPPLIES)}"]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items(), key=lambda item: natural(item[0]))):
        kind = cell["type"]
        if kind not in pins:
            raise SystemExit(f"cell {instance} is {kind}, which the kit's SPICE does not hold")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            if pin not in cell["connections"]:
                raise SystemExit(f"cell {instance} ({kind}) leaves pin {pin} open")
            bits = cell["connections"][pin]
            if len(bits) != 1 or isinstance(bits[0], str):
                raise SystemExit(f"cell {instance} ({kind}) pin {pin} is {bits}; map constants to tie cells")
            nodes.append(names.setdefault(bits[0], f"n{bits[0]}"))
        extra = set(cell["connections"]) - set(pins[kind])
        if extra:
            raise SystemExit(f"cell {instance} ({kind}) has pins {sorted(extra)} that the kit's SPICE lacks")
        lines.append(f"XU{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {subckt}")
    undriven(module)
    return "\n".join(lines) + "\n"


def undriven(module):
    """Refuse a cell input that no cell output or input port drives, since SPICE would leave it floating."""
    driven = {bit for entry in module["ports"].values() if entry["direction"] == "input" for bit in entry["bits"]}
    inputs = []
    for instance, cell in module["cells"].items():
        directions = cell.get("port_directions")
        if not directions:
            raise SystemExit(f"cell {instance} ({cell['type']}) has no pin directions; read the Liberty with -lib")
        for pin, bits in cell["connections"].items():
            if directions.get(pin) == "output":
                driven.update(bits)
            else:
                inputs += [(instance, pin, bit) for bit in bits]
    for instance, pin, bit in inputs:
        if bit not in driven:
            raise SystemExit(f"cell {instance} pin {pin} is on a net that nothing drives")


def main(argv):
    if len(argv) != 5:
        raise SystemExit(__doc__)
    design = json.loads(Path(argv[1]).read_text())
    modules = [module for module in design["modules"].values() if not module.get("attributes", {}).get("blackbox")]
    if len(modules) != 1:
        raise SystemExit(f"{argv[1]}: expected one flattened module, found {len(modules)}")
    text = netlist(modules[0], kit_pins(argv[2]), argv[3])
    Path(argv[4]).write_text(f"* {argv[3]}, kit cells typed out from {argv[1]} by tools/gate_netlist.py\n" + text)


if __name__ == "__main__":
    main(sys.argv)
