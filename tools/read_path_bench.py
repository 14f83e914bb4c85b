#!/usr/bin/env python3
"""Type out the read path bench: control driver, row decoder, wordline drivers, replica and one column, with
the other 15 columns as their gate and wire loads, driven as the sequencer's outputs would drive the macro.

Usage: read_path_bench.py loads EXTRACTED_COLUMN OUT.json
       read_path_bench.py deck LOADS.json OUT.sp    (writes OUT.json beside it, the post script's schedule)
"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402

WORDS, BITS = 16, 16
WORD = 15              # farthest row
PERIOD = 10.0          # ns
HIGH = 4.0             # ns, the shortest CLK high time
FIRST_EDGE = 5.0       # ns, first CLK rise
LAG = 0.2              # ns, CLK edge to the sequencer's outputs
EDGE = 0.05            # ns, source edges
SETTLE = 3.0           # ns, address and data change this long before CLK rises
RESET_AFTER = 1.0      # ns, a reset drops WLEN_IN and WDEN_IN this long after they rose
IDLE_ADDRESS = 0       # address between accesses, so every access steps all four bits
# kind, stored or written value, margin read, write cut short by a reset
ACCESSES = [("r", 0, False, False), ("w", 1, False, False), ("r", 1, False, False), ("w", 0, False, False),
            ("r", 0, True, False), ("w", 1, False, False), ("r", 1, True, False), ("w", 0, False, True)]
LINES = ["PRE_N", "ISO", "ISO_B", "SAE", "WDEN"] + [f"WL{row}" for row in range(WORDS)]
VECTORS = ["wlen_in", "WLEN", f"WL{WORD}", "WL0", "xrep.rbl", "TRIP", "SAE", "ISO", "WDEN", "PRE_N",
           "xk.bl", "xk.blb", "dout"]
SUPPLIES = ["vdd", "vdd_pre", "vdd_sa", "vdd_ctrl", "vdd_dec", "vdd_rpre"]
CURRENTS = [f"i({name})" for name in SUPPLIES]


def loads_from(netlist_path):
    column, extracted = model_bench.column_netlist(Path(netlist_path).read_text())
    if not extracted:
        raise SystemExit(f"{netlist_path}: not an extracted column")
    loads = model_bench.wire_loads(column)
    missing = [line for line in LINES if line not in loads]
    if missing:
        raise SystemExit(f"{netlist_path}: no wire on {', '.join(missing)}")
    return {line: round(loads[line] * 1e15, 4) for line in LINES}


def macro_wires():
    """brv_macro's own wire loads outside the columns, on the nets that this bench has."""
    text = (ROOT / "spice" / "brv_macro.spice").read_text()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 5 and words[0].startswith("XC_") and words[3] == "cparasitic":
            lines.append(f"XCM_{words[0][3:]} {words[1]} 0 cparasitic {words[4]}")
    if not any(line.split()[1] == "TRIP" for line in lines):
        raise SystemExit("spice/brv_macro.spice: no wire load on TRIP")
    return lines


def schedule():
    accesses = []
    for index, (kind, value, margin, reset) in enumerate(ACCESSES):
        edge = FIRST_EDGE + index * PERIOD
        accesses.append({"kind": kind, "value": value, "margin": margin, "reset": reset,
                         "clock_ns": edge, "open_ns": edge + LAG, "close_ns": edge + HIGH + LAG,
                         "cut_ns": edge + LAG + RESET_AFTER if reset else None})
    return accesses


def pwl(name, points):
    """A source from (time ns, level 0 or 1) steps with EDGE ns ramps, and its kit buffer."""
    text = ["0 0"] if points[0][1] == 0 else ["0 {vdd}"]
    level = points[0][1]
    for when, new in points[1:]:
        if new == level:
            continue
        text += [f"{when:.3f}n {'{vdd}' if level else 0}", f"{when + EDGE:.3f}n {'{vdd}' if new else 0}"]
        level = new
    return [f"v_{name} {name}_src 0 pwl({' '.join(text)})", f"x_{name} {name} {name}_src vbench 0 sg13g2_buf_2"]


def stimulus(accesses):
    signals = {name: [(0.0, 0)] for name in ("pre_n_in", "wlen_in", "wden_in", "sense_arm_in", "margin_in", "d0_in")}
    address = [(0.0, IDLE_ADDRESS)]
    for access in accesses:
        setup = access["clock_ns"] - SETTLE
        address.append((setup, WORD))
        address.append((access["close_ns"] + 1.0, IDLE_ADDRESS))
        signals["margin_in"].append((setup, int(access["margin"])))
        if access["kind"] == "w":
            signals["d0_in"].append((setup, access["value"]))
        pulses = ["pre_n_in", "wlen_in"] + (["wden_in"] if access["kind"] == "w" else ["sense_arm_in"])
        for name in pulses:
            close = access["cut_ns"] if access["reset"] and name != "pre_n_in" else access["close_ns"]
            signals[name] += [(access["open_ns"], 1), (close, 0)]
    for bit in range(4):
        signals[f"a{bit}_in"] = [(when, value >> bit & 1) for when, value in address]
    return signals


def deck(loads):
    accesses = schedule()
    signals = stimulus(accesses)
    stop = accesses[-1]["clock_ns"] + PERIOD
    data = " ".join(f"D{bit}" for bit in range(BITS))
    lines = ["read path: control driver, decoder, wordline drivers, replica and one column",
             "* generated by tools/read_path_bench.py from benches/read_path_loads.json; edit the generator, not this file",
             "", "* supplies, one a block as in brv_macro with the replica's precharge apart, and the bench's own for the",
             "* input buffers"]
    lines += [f"{name} {name.upper()} 0 {{vdd}}" for name in SUPPLIES] + ["vbench vbench 0 {vdd}"]
    lines += ["", "* the sequencer's outputs, each through a kit buffer"]
    for name, points in signals.items():
        lines += pwl(name, points)
    lines += ["v_low low_src 0 0", "x_low low low_src vbench 0 sg13g2_buf_2"]
    lines += ["", "* the macro's periphery, as tools/macro_netlist.py connects it",
              "XCTRL pre_n_in wlen_in wden_in sense_arm_in margin_in a0_in a1_in a2_in a3_in d0_in " + " ".join(["low"] * (BITS - 1)),
              f"+ TRIP PRE_N ISO ISO_B SAE WDEN A0 A1 A2 A3 WLEN ARM_B MARGIN {data} VDD_CTRL 0 brv_ctrl_driver",
              f"XDEC A0 A1 A2 A3 WLEN ARM_B {' '.join(f'SEL{row}' for row in range(WORDS))} RSEL VDD_DEC 0 brv_row_decoder"]
    lines += [f"XWLD{row} SEL{row} WLEN WL{row} VDD_DEC 0 brv_wl_driver" for row in range(WORDS)]
    lines += ["XREP RSEL WLEN MARGIN PRE_N TRIP VDD VDD_RPRE VDD_DEC 0 brv_replica"]
    lines += macro_wires()
    lines += ["", "* column 0, the extracted column under sign-off",
              f"XK {' '.join(f'WL{row}' for row in range(WORDS))} PRE_N ISO ISO_B SAE WDEN D0 dout VDD VDD_PRE VDD_SA 0 brv_column",
              "x_load load dout vbench 0 sg13g2_buf_1", ""]
    lines += model_bench.column_loads({line: value * 1e-15 for line, value in loads.items()})
    lines += ["", "* every cell of column 0 holds 0, dout starts at 1"]
    for row in range(WORDS):
        lines.append(f".ic v(xk.xcell{row}_a)=0 v(xk.xcell{row}_b)={{vdd}}")
    lines += [".ic v(xk.xsa_q)={vdd} v(xk.xsa_qb)=0", "",
              f".save {' '.join(f'v({name})' for name in VECTORS)} {' '.join(CURRENTS)}",
              f".tran 10p {stop:.1f}n", ".control", "run",
              f"wrdata read_path.txt {' '.join(f'v({name})' for name in VECTORS)} {' '.join(CURRENTS)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", {"generated_by": "tools/read_path_bench.py", "vectors": VECTORS + CURRENTS,
                                     "word": WORD, "clock_lead_ns": LAG, "period_ns": PERIOD, "accesses": accesses}


def main(argv):
    if len(argv) != 4 or argv[1] not in ("loads", "deck"):
        raise SystemExit(__doc__)
    out = Path(argv[3])
    if argv[1] == "loads":
        out.write_text(json.dumps({"generated_by": "tools/read_path_bench.py", "source": f"brv_column extracted by signoff ({argv[2]})",
                                   "wire_ff": loads_from(argv[2])}, indent=1) + "\n")
        return
    text, plan = deck(json.loads(Path(argv[2]).read_text())["wire_ff"])
    out.write_text(text)
    out.with_suffix(".json").write_text(json.dumps(plan, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv)
