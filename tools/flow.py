#!/usr/bin/env python3
"""The sequencer through the kit's stock OpenROAD flow, and its report.

Usage: flow.py build WORK_DIR        runs OpenROAD-flow-scripts on flow/config.mk into WORK_DIR
       flow.py report WORK_DIR OUT   prints route_violations, setup_slack_ns, hold_slack_ns and addr_q_lead_ns

The report times the routed design with its extracted parasitics one Liberty corner at a time, with the
project's constraints (flow/brv_sequencer.sdc, 5 % derate). addr_q_lead_ns is the earliest WLEN rise through
its delay cell less the latest ADDR_Q change, at the worse corner: the decoder must see the address before the
enable.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "brv_sequencer"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return Path(home)


def build(work):
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"BREVANE_ROOT={ROOT}", f"WORK_HOME={work}", "NUM_CORES=2"]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped (exit {result.returncode}); see {work / 'make.log'}")


def results(work):
    folder = work / "results" / "ihp-sg13g2" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        if not (folder / name).is_file():
            raise FlowError(f"{folder / name} is missing: run flow.py build first")
    return folder


def route_violations(work):
    report = work / "reports" / "ihp-sg13g2" / DESIGN / "base" / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    # the detailed router writes one block a marker, each opened by its type
    return sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))


def timing(work, corner, out):
    folder = results(work)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / CORNERS[corner]
    if not library.is_file():
        raise FlowError(f"{library} is missing")
    script = out / f"timing_{corner}.tcl"
    script.write_text("\n".join([
        f"read_liberty {library}",
        f"read_db {folder / '6_final.odb'}",
        f"read_sdc {ROOT / 'flow' / 'brv_sequencer.sdc'}",
        f"read_spef {folder / '6_final.spef'}",
        "set_propagated_clock [all_clocks]",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "exit"]) + "\n")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out / f"timing_{corner}.log").write_text(log)
    if result.returncode != 0:
        raise FlowError(f"openroad at the {corner} corner exited {result.returncode}; see timing_{corner}.log")
    figures = {}
    for name, kind in (("setup_slack", "max"), ("hold_slack", "min")):
        found = re.findall(rf"^worst slack {kind} {NUMBER}$", log, re.M)
        if len(found) != 1:
            raise FlowError(f"{corner}: no worst {kind} slack in the timing report")
        figures[name] = float(found[0])
    return figures, log


def arrival(log, port, corner):
    """The data arrival time of the path that report_checks printed to the port."""
    block = re.search(rf"Endpoint: {re.escape(port)}.*?{NUMBER}\s+data arrival time", log, re.S)
    if not block:
        raise FlowError(f"{corner}: no path to {port} in the timing report")
    return float(block.group(1))


def paths(work, corner, out):
    folder = results(work)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / CORNERS[corner]
    script = out / f"paths_{corner}.tcl"
    lines = [f"read_liberty {library}", f"read_db {folder / '6_final.odb'}",
             f"read_sdc {ROOT / 'flow' / 'brv_sequencer.sdc'}", f"read_spef {folder / '6_final.spef'}",
             "set_propagated_clock [all_clocks]"]
    lines += [f"report_checks -path_delay max -to [get_ports {{ADDR_Q[{bit}]}}] -digits 4" for bit in range(4)]
    # WLEN opens only through the delay cell on phase[0]; its other terms rise while phase[0] holds it low
    lines += ["report_checks -path_delay min -through [get_pins wordline_delay/X] -rise_to [get_ports WLEN] -digits 4", "exit"]
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out / f"paths_{corner}.log").write_text(log)
    if result.returncode != 0:
        raise FlowError(f"openroad at the {corner} corner exited {result.returncode}; see paths_{corner}.log")
    return addr_q_lead(log, corner)


def addr_q_lead(log, corner):
    latest = max(arrival(log, f"ADDR_Q[{bit}]", corner) for bit in range(4))
    return arrival(log, "WLEN", corner) - latest


def report(work, out):
    out.mkdir(parents=True, exist_ok=True)
    figures = {"route_violations": route_violations(work)}
    leads = []
    for corner in CORNERS:
        found, _ = timing(work, corner, out)
        figures[f"setup_slack_{corner}_ns"] = found["setup_slack"]
        figures[f"hold_slack_{corner}_ns"] = found["hold_slack"]
        leads.append(paths(work, corner, out))
    figures["setup_slack_ns"] = figures["setup_slack_slow_ns"]
    figures["hold_slack_ns"] = figures["hold_slack_fast_ns"]
    figures["addr_q_lead_ns"] = min(leads)
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "build":
            build(Path(argv[2]).resolve())
        elif len(argv) == 4 and argv[1] == "report":
            report(Path(argv[2]).resolve(), Path(argv[3]).resolve())
        else:
            raise SystemExit(__doc__)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
