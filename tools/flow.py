#!/usr/bin/env python3
"""The sequencer through the kit's stock OpenROAD flow, and its report.

Usage: flow.py build WORK_DIR        runs OpenROAD-flow-scripts on flow/config.mk into WORK_DIR
       flow.py report WORK_DIR OUT   prints route_violations, the slacks, addr_q_lead_ns and the pins' timing

The report times the routed design with its extracted parasitics one Liberty corner at a time, with the
project's constraints (flow/brv_sequencer.sdc, 5 % derate), once with CLK high for 40 % of the period and
once for 60 %. setup_slack_ns, hold_slack_ns and pulse_width_slack_ns are the worst of the four sessions. addr_q_lead_ns
is the earliest WLEN rise at R less the latest ADDR_Q change before it, through the open address latches, at
the worse corner: the decoder must see the address before the enable. addr_q_reopen_ns is the earliest
ADDR_Q change after F, when the latches reopen through their delay cells, less the latest WLEN fall.
reset_lead_ns is the earliest ADDR_Q change that RST_N makes less the latest WLEN fall that it makes. Each
pin's setup (before R) and hold (after R) is the SDC's budget less the worst slack of the pin's paths.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "brv_sequencer"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
DUTIES = (40, 60)
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

# input pins by group
PINS = {"cen": "CEN", "we": "WE", "margin": "MARGIN", "addr": "ADDR[*]", "din": "DIN[*]", "rst_n": "RST_N"}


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


def liberty(corner):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / CORNERS[corner]
    if not library.is_file():
        raise FlowError(f"{library} is missing")
    return library


def session(work, corner, duty, out, name, body):
    """One openroad session on the routed design at one corner and duty cycle; returns its log."""
    folder = results(work)
    script = out / f"{name}.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty(corner)}",
        f"read_db {folder / '6_final.odb'}",
        f"set ::env(BRV_DUTY) {duty}",
        f"read_sdc {ROOT / 'flow' / 'brv_sequencer.sdc'}",
        f"read_spef {folder / '6_final.spef'}",
        "set_propagated_clock [all_clocks]",
        *body,
        "exit"]) + "\n")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise FlowError(f"openroad exited {result.returncode}; see {name}.log")
    return log


def pin_lines():
    """Tcl that prints each pin group's worst slack of either kind, and the budgets that the SDC gives."""
    lines = ['puts "budget $request_setup_ns $request_hold_ns"']
    for name, ports in PINS.items():
        for kind in ("max", "min"):
            lines += [f"set worst none",
                      f"foreach path [find_timing_paths -from [get_ports {{{ports}}}] -path_delay {kind} -group_path_count 1] {{",
                      "  set slack [get_property $path slack]",
                      '  if {$worst == "none" || $slack < $worst} { set worst $slack }',
                      "}",
                      f'puts "pin {name} {kind} $worst"']
    return lines


def slacks(log, where):
    figures = {}
    for name, kind in (("setup_slack", "max"), ("hold_slack", "min")):
        found = re.findall(rf"^worst slack {kind} {NUMBER}$", log, re.M)
        if len(found) != 1:
            raise FlowError(f"{where}: no worst {kind} slack in the timing report")
        figures[name] = float(found[0])
    return figures


def pin_times(log, where):
    """Setup and hold of every pin group: the SDC's budget less the worst slack of its paths."""
    budgets = re.findall(rf"^budget {NUMBER} {NUMBER}$", log, re.M)
    if len(budgets) != 1:
        raise FlowError(f"{where}: the SDC gave no pin budgets")
    times = {}
    for name in PINS:
        for check, budget in (("max", budgets[0][0]), ("min", budgets[0][1])):
            found = re.findall(rf"^pin {name} {check} {NUMBER}$", log, re.M)
            if len(found) != 1:
                raise FlowError(f"{where}: no {check} path from the {name} pins")
            times[f"{'setup' if check == 'max' else 'hold'}_{name}_ns"] = float(budget) - float(found[0])
    return times


def pulse_width(log, where):
    """The worst slack of the clock pins' minimum pulse widths."""
    found = re.findall(rf"^\S+ \((?:high|low)\)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((?:MET|VIOLATED)\)$", log, re.M)
    if not found:
        raise FlowError(f"{where}: no pulse width check in the timing report")
    return min(float(slack) for _, _, slack in found)


def timing(work, corner, duty, out):
    name = f"timing_{corner}_{duty}"
    log = session(work, corner, duty, out, name,
                  ["report_worst_slack -max -digits 4", "report_worst_slack -min -digits 4",
                   "report_check_types -min_pulse_width -digits 4", *pin_lines()])
    figures = slacks(log, name)
    figures["pulse_width_slack"] = pulse_width(log, name)
    return figures, pin_times(log, name)


def arrival(log, port, corner):
    """The data arrival time of the path that report_checks printed to the port."""
    block = re.search(rf"Endpoint: {re.escape(port)} .*?{NUMBER}\s+data arrival time", log, re.S)
    if not block:
        raise FlowError(f"{corner}: no path to {port} in the timing report")
    return float(block.group(1))


def paths(work, corner, out):
    # WLEN is a gated clock; an output delay makes it an endpoint, so that its edges can be read. Its
    # edges are taken through the AND's CLK input: the enable latch moves only while CLK is low.
    lines = ["set_output_delay 0 -clock clk [get_ports WLEN]",
             'puts "period [get_property [get_clocks clk] period]"']
    lines += [f"report_checks -path_delay max -to [get_ports {{ADDR_Q[{bit}]}}] -digits 4" for bit in range(4)]
    lines += ["report_checks -path_delay min -through [get_pins wordline_and/A] -rise_to [get_ports WLEN] -digits 4"]
    log = session(work, corner, 50, out, f"paths_{corner}", lines)

    # the latches' reopening, timed through the delay cells alone
    lines = ["unset_disable_timing -from B -to X [get_cells address_hold_gate]",
             "set_disable_timing -from A -to X [get_cells address_hold_gate]",
             "set_output_delay 0 -clock clk [get_ports WLEN]",
             "set_output_delay -min 0 -clock clk [get_ports {ADDR_Q[*]}]",
             "report_checks -path_delay max -through [get_pins wordline_and/A] -fall_to [get_ports WLEN] -digits 4"]
    lines += [f"report_checks -path_delay min -from [get_pins {{address_latch[{bit}].latch/GATE_N}}] "
              f"-to [get_ports {{ADDR_Q[{bit}]}}] -digits 4" for bit in range(4)]
    reopen_log = session(work, corner, 50, out, f"reopen_{corner}", lines)

    # the reset's own paths, through the registers' clear arcs
    lines = ["set sta_preset_clear_arcs_enabled 1", "set_output_delay 0 -clock clk [get_ports WLEN]",
             "unset_disable_timing -from B -to X [get_cells address_reset_gate]",
             "set_disable_timing -from A -to X [get_cells address_reset_gate]",
             "set_input_delay 0 -clock clk [get_ports RST_N]",
             "set_output_delay -min 0 -clock clk [get_ports {ADDR_Q[*]}]",
             "report_checks -path_delay max -from [get_ports RST_N] -through [get_pins wordline_and/C] "
             "-fall_to [get_ports WLEN] -digits 4"]
    lines += [f"report_checks -path_delay min -from [get_ports RST_N] -to [get_ports {{ADDR_Q[{bit}]}}] -digits 4"
              for bit in range(4)]
    reset_log = session(work, corner, 50, out, f"reset_{corner}", lines)
    return addr_q_lead(log, corner), addr_q_reopen(reopen_log, corner), reset_lead(reset_log, corner)


def period(log, corner):
    found = re.findall(rf"^period {NUMBER}$", log, re.M)
    if len(found) != 1:
        raise FlowError(f"{corner}: no clock period in the timing report")
    return float(found[0])


def addr_q_lead(log, corner):
    """WLEN rises in the period after the one whose low phase ADDR_Q settles in."""
    latest = max(arrival(log, f"ADDR_Q[{bit}]", corner) for bit in range(4))
    return arrival(log, "WLEN", corner) + period(log, corner) - latest


def since_edge(log, port, corner):
    """A path's arrival after its launching clock edge. A path under a min or max delay exception is
    printed from time zero, with no edge line."""
    block = re.search(rf"Endpoint: {re.escape(port)} (.*?){NUMBER}\s+data arrival time", log, re.S)
    if not block:
        raise FlowError(f"{corner}: no path to {port} in the timing report")
    edges = re.findall(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock clk \((?:rise|fall) edge\)$", block.group(1), re.M)
    return float(block.group(2)) - (float(edges[0][1]) if edges else 0.0)


def addr_q_reopen(log, corner):
    earliest = min(since_edge(log, f"ADDR_Q[{bit}]", corner) for bit in range(4))
    return earliest - since_edge(log, "WLEN", corner)


def reset_lead(log, corner):
    earliest = min(arrival(log, f"ADDR_Q[{bit}]", corner) for bit in range(4))
    return earliest - arrival(log, "WLEN", corner)


def report(work, out):
    out.mkdir(parents=True, exist_ok=True)
    figures = {"route_violations": route_violations(work)}
    pins = {}
    addr_leads, reopens, reset_leads = [], [], []
    for corner in CORNERS:
        found = [timing(work, corner, duty, out) for duty in DUTIES]
        figures[f"setup_slack_{corner}_ns"] = min(slack["setup_slack"] for slack, _ in found)
        figures[f"hold_slack_{corner}_ns"] = min(slack["hold_slack"] for slack, _ in found)
        figures[f"pulse_width_slack_{corner}_ns"] = min(slack["pulse_width_slack"] for slack, _ in found)
        for _, times in found:
            for name, value in times.items():
                pins[name] = max(pins.get(name, value), value)
        addr, reopen, reset = paths(work, corner, out)
        addr_leads.append(addr)
        reopens.append(reopen)
        reset_leads.append(reset)
    figures["setup_slack_ns"] = min(figures[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    figures["hold_slack_ns"] = min(figures[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    figures["pulse_width_slack_ns"] = min(figures[f"pulse_width_slack_{corner}_ns"] for corner in CORNERS)
    figures["addr_q_lead_ns"] = min(addr_leads)
    figures["addr_q_reopen_ns"] = min(reopens)
    figures["reset_lead_ns"] = min(reset_leads)
    figures.update(pins)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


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
