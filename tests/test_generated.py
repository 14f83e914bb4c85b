import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent

GENERATED = [
    (["tools/macro_bench.py", "pattern", "tests/cases/zeros87.txt"], "benches/macro_pattern.sp"),
    (["tools/macro_bench.py", "power"], "benches/macro_power.sp"),
    (["tools/macro_bench.py", "access"], "benches/macro_access.sp"),
    (["tools/macro_bench.py", "margin"], "benches/macro_access_margin.sp"),
    (["tools/macro_bench.py", "idle", "tests/cases/zeros87.txt"], "benches/macro_idle.sp"),
    (["tools/macro_bench.py", "cosim"], "benches/sequencer_cosim.sp"),
    (["tools/macro_netlist.py"], "spice/brv_macro.spice"),
    (["tools/leakage_array.py", "tests/cases/zeros87.txt"], "benches/leakage.sp"),
]


@pytest.mark.parametrize("command, committed", GENERATED, ids=[committed for _, committed in GENERATED])
def test_committed_file_is_generated(tmp_path, command, committed):
    out = tmp_path / Path(committed).name
    subprocess.run([sys.executable, *command, str(out)], cwd=ROOT, check=True)
    assert out.read_text() == (ROOT / committed).read_text()
    if committed in ("benches/macro_access.sp", "benches/macro_access_margin.sp", "benches/sequencer_cosim.sp"):
        assert out.with_suffix(".json").read_text() == (ROOT / committed).with_suffix(".json").read_text()


KIT = """* two cells
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def gate_design(ports, cells):
    bits = {}
    for name, direction, nets in ports:
        bits[name] = {"direction": direction, "bits": nets}
    return {"modules": {"sg13g2_inv_1": {"attributes": {"blackbox": 1}, "ports": {}, "cells": {}, "netnames": {}},
                        "top": {"ports": bits, "cells": cells, "netnames": {"state": {"hide_name": 0, "bits": [9]}}}}}


def run_gate_netlist(tmp_path, design):
    (tmp_path / "design.json").write_text(json.dumps(design))
    (tmp_path / "kit.spice").write_text(KIT)
    return subprocess.run([sys.executable, "tools/gate_netlist.py", str(tmp_path / "design.json"), str(tmp_path / "kit.spice"),
                           "top_gates", str(tmp_path / "out.spice")], cwd=ROOT, capture_output=True, text=True)


FLOP = {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": [7], "RESET_B": [3], "Q": [9]},
        "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"}}
INVERTER = {"type": "sg13g2_inv_1", "connections": {"A": [9], "Y": [7]}, "port_directions": {"A": "input", "Y": "output"}}
PORTS = [("A[1]", "input", [5]), ("CLK", "input", [2]), ("RST_N", "input", [3]), ("OUT", "output", [7]),
         ("A[0]", "input", [4]), ("A[10]", "input", [6])]


def test_gate_netlist_orders_pins_as_the_kit(tmp_path):
    result = run_gate_netlist(tmp_path, gate_design(PORTS, {"$flop": FLOP, "$inv": INVERTER}))
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert lines[1] == ".subckt top_gates A0 A1 A10 CLK OUT RST_N VDD VSS"
    assert sorted(lines[2:4]) == ["XU0 state CLK OUT RST_N VDD VSS sg13g2_dfrbpq_1", "XU1 OUT state VDD VSS sg13g2_inv_1"]
    assert lines[4] == ".ends top_gates"


@pytest.mark.parametrize("fault", ["open_pin", "constant", "unknown_cell", "floating_input", "no_directions"])
def test_gate_netlist_refuses_what_spice_cannot_hold(tmp_path, fault):
    flop, ports = json.loads(json.dumps(FLOP)), list(PORTS)
    if fault == "open_pin":
        del flop["connections"]["RESET_B"]
    elif fault == "constant":
        flop["connections"]["RESET_B"] = ["1"]
    elif fault == "unknown_cell":
        flop["type"] = "sg13g2_dfrbp_9"
    elif fault == "floating_input":
        flop["connections"]["D"] = [8]
    else:
        del flop["port_directions"]
    result = run_gate_netlist(tmp_path, gate_design(ports, {"$flop": flop, "$inv": INVERTER}))
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_gate_netlist_ties_ports_on_one_net(tmp_path):
    result = run_gate_netlist(tmp_path, gate_design(PORTS + [("COPY", "output", [7])], {"$flop": FLOP, "$inv": INVERTER}))
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert lines[1] == ".subckt top_gates A0 A1 A10 CLK COPY OUT RST_N VDD VSS"
    assert "VCOPY COPY OUT 0" in lines


KIT_PHYSICAL = KIT + """.subckt sg13g2_decap_4 VDD VSS
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
"""


def placed_def(tmp_path, components):
    text = [f"COMPONENTS {len(components)} ;"] + [f"    - {name} {master} + PLACED ( 0 0 ) N ;" for name, master in components]
    (tmp_path / "placed.def").write_text("\n".join(text + ["END COMPONENTS", ""]))


def run_with_def(tmp_path, components):
    (tmp_path / "design.json").write_text(json.dumps(gate_design(PORTS, {"$flop": FLOP, "$inv": INVERTER})))
    (tmp_path / "kit.spice").write_text(KIT_PHYSICAL)
    placed_def(tmp_path, components)
    return subprocess.run([sys.executable, "tools/gate_netlist.py", str(tmp_path / "design.json"), str(tmp_path / "kit.spice"),
                           "top_gates", str(tmp_path / "out.spice"), str(tmp_path / "placed.def")],
                          cwd=ROOT, capture_output=True, text=True)


def test_gate_netlist_adds_the_physical_cells_of_the_def(tmp_path):
    result = run_with_def(tmp_path, [("$flop", "sg13g2_dfrbpq_1"), ("$inv", "sg13g2_inv_1"), ("FILLER_0_1", "sg13g2_fill_1"),
                                     ("DECAP_0_2", "sg13g2_decap_4")])
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert [line for line in lines if line.startswith("XP")] == ["XP0 VDD VSS sg13g2_decap_4", "XP1 VDD VSS sg13g2_fill_1"]


def test_gate_netlist_refuses_a_placed_cell_with_signal_pins(tmp_path):
    result = run_with_def(tmp_path, [("$flop", "sg13g2_dfrbpq_1"), ("$inv", "sg13g2_inv_1"), ("lost", "sg13g2_inv_1")])
    assert result.returncode != 0
    assert "missing from the netlist" in result.stderr


def test_macro_pattern_wires_the_gates_in_netlist_order(tmp_path):
    sys.path.insert(0, str(ROOT / "tools"))
    try:
        import macro_bench
    finally:
        sys.path.pop(0)
    names = list(macro_bench.GATE_PORTS)
    ports = [(name, "input", [10 + index]) for index, name in enumerate(names)]
    result = run_gate_netlist(tmp_path, gate_design(ports, {}))
    assert result.returncode == 0, result.stderr
    order = (tmp_path / "out.spice").read_text().splitlines()[1].split()[2:-2]
    instance = next(line for line in (ROOT / "benches/macro_pattern.sp").read_text().splitlines() if line.startswith("x_sequencer "))
    assert instance.split()[1:-3] == [macro_bench.GATE_PORTS[name] for name in order]
