#!/usr/bin/env python3
"""Type out a Yosys JSON gate netlist of kit standard cells as a SPICE subcircuit.

Usage: gate_netlist.py NETLIST_JSON KIT_SPICE SUBCKT_NAME OUT [PLACED_DEF]

Bus bits become NAME0, NAME1, ... The ports are in natural order of these names (ADDR2 before ADDR10),
then VDD and VSS, so that a testbench can write the instance without reading the netlist.

A routed design's Verilog leaves out its physical-only cells (fill and decap). Given the DEF, every
component that the netlist lacks is typed out on the supplies too, as the kit's SPICE holds it: decaps
with their devices, fill cells as the kit's empty subcircuits. The kit has no tap cells, and antenna
diodes are in the Verilog, since they connect to a net.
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


def physical_cells(path):
    """Master of every component of a DEF, by instance name, unescaped."""
    text = Path(path).read_text()
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not section:
        raise SystemExit(f"{path}: no COMPONENTS section")
    return {name.replace("\\", ""): master for name, master in re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(1), re.M)}


def supply_only(module, components, pins):
    """Components that the netlist lacks; each must be a kit cell with supply pins alone."""
    listed = {name.replace("\\", "") for name in module["cells"]}
    extra = []
    for name, master in sorted(components.items(), key=lambda item: natural(item[0])):
        if name in listed:
            continue
        if master not in pins:
            raise SystemExit(f"component {name} is {master}, which the kit's SPICE does not hold")
        if any(pin not in SUPPLIES for pin in pins[master]):
            raise SystemExit(f"component {name} ({master}) has signal pins but is missing from the netlist")
        extra.append(master)
    return extra


def netlist(module, pins, subckt, physical=(), outputs=None):
    outputs = outputs or {}
    names, ports, shorts = {}, [], []
    for port, entry in module["ports"].items():
        if entry["direction"] not in ("input", "output"):
            raise SystemExit(f"port {port} is {entry['direction']}")
        for index, bit in enumerate(entry["bits"]):
            if isinstance(bit, str):
                raise SystemExit(f"port {port} is tied to constant {bit}; map constants to tie cells")
            name = spice_name(port if len(entry["bits"]) == 1 else f"{port}{index}")
            ports.append(name)
            if bit in names:
                # a routed net can reach two output pins; the second one hangs on a 0 V source
                shorts.append(f"V{name} {name} {names[bit]} 0")
                continue
            names[bit] = name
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
            if pin not in cell["connections"] and pin in outputs.get(kind, ()):
                # the clock tree's dummy loads are buffers whose outputs go nowhere
                nodes.append(f"open{number}_{pin}")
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
    lines += shorts
    for number, kind in enumerate(physical):
        lines.append(f"XP{number} {' '.join(pins[kind])} {kind}")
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
    if len(argv) not in (5, 6):
        raise SystemExit(__doc__)
    design = json.loads(Path(argv[1]).read_text())
    modules = [module for module in design["modules"].values() if not module.get("attributes", {}).get("blackbox")]
    if len(modules) != 1:
        raise SystemExit(f"{argv[1]}: expected one flattened module, found {len(modules)}")
    pins = kit_pins(argv[2])
    physical = supply_only(modules[0], physical_cells(argv[5]), pins) if len(argv) == 6 else []
    outputs = {name: {port for port, entry in cell.get("ports", {}).items() if entry["direction"] == "output"}
               for name, cell in design["modules"].items() if cell.get("attributes", {}).get("blackbox")}
    text = netlist(modules[0], pins, argv[3], physical, outputs)
    Path(argv[4]).write_text(f"* {argv[3]}, kit cells typed out from {argv[1]} by tools/gate_netlist.py\n" + text)


if __name__ == "__main__":
    main(sys.argv)
