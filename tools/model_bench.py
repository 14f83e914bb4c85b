#!/usr/bin/env python3
"""The model bench: fit brv_macro_model to block simulations at one corner, run it on the sequencer RTL, and
hold its access time against a short transistor access of the whole macro.

A command bench of signoff: it reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD, writes its
decks into SIGNOFF_DIR and prints each fitted parameter and model.access_error_pct as "name = value".

Blocks, each its own run:
  front   the routed sequencer as gates, control driver, row decoder, wordline drivers and replica, one column
          as the netlist gives it and the other 15 columns as their gate and wire loads; five reads, three of
          them in margin mode
  bitline the column alone with the precharge off: a 5 uA pull on BL for 1 ns gives C_BL
  offset  the sense path's offset bench at nominal
  leakage one cell holding 0 and one holding 1, standby bias
  macro   the transistor macro, three reads after reset (the reference the model is held to)
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "python"))

import macro_bench as mb  # noqa: E402
from layout_column import read_sizes  # noqa: E402
from oxide_skew import ERROR, check_startup, deck_body, figures  # noqa: E402
from brevane.access import access_times  # noqa: E402
from brevane.waves import WaveError, crossings, read_wrdata, value_at  # noqa: E402

SENSE_REF_MV = 100.0
INJECT_UA = 5.0
OTHER_COLUMNS = 15
# reads of the front-end run: word, margin mode, stored value of bit 0
FRONT_READS = [(15, 0, 1), (0, 0, 0), (5, 1, 1), (0, 1, 0), (15, 1, 1)]
MACRO_WORDS = {15: 0x5555, 0: 0xAAAA, 5: 0x5555}
MACRO_READS = [15, 0, 5]
CLOCK_DUTY = 0.5       # as benches/model_access.sv
READ_TAIL_NS = 1.5     # after the CLK fall of the last read, for its DOUT
SLOPE_DELAY_NS = 0.25  # wordline at 50 % to the start of the slope fit, at most
FRONT_STEP_PS = 50
LEAD_CUT_NS = mb.PERIOD
CONTROL_LINES = ["PRE_N", "ISO", "ISO_B", "SAE", "WDEN", "WLEN"]
# each fitted parameter of brv_macro_model, by the name the bench prints it under
MODEL_PARAMETERS = {"WORDLINE_NS": "wordline_ns", "REPLICA_NS": "replica_ns", "MARGIN_REPLICA_NS": "margin_replica_ns",
                    "WORDLINE_OFF_NS": "wordline_off_ns", "SAE_NS": "sae_ns",
                    "READ0_UA": "read0_ua", "READ1_UA": "read1_ua", "C_BL_FF": "c_bl_ff", "SENSE_NS": "sense_ns",
                    "TAU_NS": "tau_ns", "OUTPUT0_NS": "output0_ns", "OUTPUT1_NS": "output1_ns",
                    "OFFSET_MEAN_MV": "offset_mean_mv", "LEAK0_PA": "leak0_pa", "LEAK1_PA": "leak1_pa"}


class BenchError(RuntimeError):
    pass


def ngspice(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice exit {result.returncode}: {'; '.join(errors[:3]) or 'see ' + name + '.log'}")
    return dict(figures(result.stdout))


def column_netlist(netlist):
    """The column's subcircuit text, whether it is extracted (flat names x1_n) or the schematic."""
    body = re.search(r"^\.subckt\s+brv_column\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise BenchError("the netlist holds no brv_column")
    return body.group(0), "extracted by Magic" in netlist


def wire_loads(column):
    """Capacitance on each control line and wordline inside one column, summed over every capacitor on it."""
    loads = {}
    for line in column.splitlines():
        words = line.split()
        if len(words) < 4 or words[0][0].upper() != "C":
            continue
        match = re.match(r"([\d.]+(?:e[-+]?\d+)?)([afpn]?)", words[3], re.I)
        if not match:
            raise BenchError(f"unread capacitor: {line}")
        farad = float(match.group(1)) * {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}[match.group(2).lower()]
        for node in words[1:3]:
            loads[node.upper()] = loads.get(node.upper(), 0.0) + farad
    return loads


def gate_lump(name, line, rail, model, width, length, count):
    return f"XL_{name} {rail} {line} {rail} {rail} {model} w={width * count:.3f}u l={length}u ng={count}"


def column_loads(loads):
    """The other 15 columns on the control lines and wordlines: their gates, with channels at the rail that the
    far side of each device sits at in a read, and their wire."""
    cell = read_sizes("brv_bitcell")
    pre = read_sizes("brv_precharge")
    iso = read_sizes("brv_isolation")
    sense = read_sizes("brv_sense_amp")
    lines = ["* the other 15 columns: gates and wire"]
    gates = [("PRE_N", pre, ["XMP_BL", "XMP_BLB", "XMP_EQ"], "VDD"), ("ISO", iso, ["XMP_P", "XMP_N"], "VDD"),
             ("ISO_B", iso, ["XMN_P", "XMN_N"], "VDD"), ("SAE", sense, ["XMN_TAIL"], "0"),
             ("SAE", sense, ["XMP_ROP", "XMP_RON", "XMP_EQ"], "VDD")]
    for line, sizes, devices, rail in gates:
        for device in devices:
            # a renamed or removed device must not leave its line lighter than the column draws it
            if device not in sizes:
                raise BenchError(f"no device {device} on {line} in the column's leaves")
            model, width, length, fingers = sizes[device]
            lines.append(gate_lump(f"{line}_{device}", line, rail, model, width, length, OTHER_COLUMNS * fingers))
    for row in range(mb.WORDS):
        # zeros87 is mostly zeros: pg_a sees node a low, pg_b sees node b high
        for device, rail in (("XPG_A", "0"), ("XPG_B", "VDD")):
            model, width, length, fingers = cell[device]
            lines.append(gate_lump(f"WL{row}_{device}", f"WL{row}", rail, model, width, length, OTHER_COLUMNS * fingers))
    for net in CONTROL_LINES[:-1] + [f"WL{row}" for row in range(mb.WORDS)]:
        lines.append(f"XCW_{net} {net} 0 cparasitic c={OTHER_COLUMNS * loads.get(net, 0.0) * 1e15:.2f}f")
    return lines


def macro_wires():
    """brv_macro's own loads on the lines outside the columns, so the front end sees them as the macro does."""
    text = (ROOT / "spice" / "brv_macro.spice").read_text()
    found = re.findall(r"^XC_(\w+)\s+(\w+)\s+VSS\s+cparasitic\s+c=(\S+)", text, re.M)
    for net in ("WLEN", "TRIP"):
        if not any(wire == net for _, wire, _ in found):
            raise BenchError(f"spice/brv_macro.spice: no wire load on {net}")
    return [f"XCM_{name} {net} 0 cparasitic c={value}" for name, net, value in found]


def node(instance, net, extracted):
    return f"{instance}.{net.replace('.', '_')}" if extracted else f"{instance}.{net}"


def header(environment):
    # the kit's cells come from its own netlist, since the routed sequencer uses whichever ones the flow chose
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not kit.is_file():
        raise BenchError(f"{kit} is missing")
    lines = Path(environment["SIGNOFF_HEADER"]).read_text().rstrip("\n").splitlines()
    return lines + [f".include {Path(environment['SIGNOFF_NETLIST']).resolve()}", f".include {kit}"]


def supply(environment):
    # a deck's own .param vdd comes after the header's, so the corner's is set again last
    return [f".param vdd={environment['SIGNOFF_VDD']}"]


def schedule(accesses):
    """macro_bench's stimulus and clock, started one period later, so that the reset spans one CLK edge
    instead of two; the period, setup and hold are unchanged. Saves about a sixth of each deck's CPU time."""
    signals, opens = mb.stimulus(accesses)
    periods = mb.FIRST_ACCESS + len(accesses) + 1
    signals = {name: later(points, LEAD_CUT_NS) for name, points in signals.items()}
    clock = later(mb.clock(CLOCK_DUTY, periods), LEAD_CUT_NS)
    return signals, clock, [open_ns - LEAD_CUT_NS for open_ns in opens]


def later(points, cut):
    """(ns, level) points seen from cut on: the level at cut, then every change after it."""
    ordered = sorted(points, key=lambda point: point[0])
    level = [value for when, value in ordered if when <= cut]
    if not level:
        raise BenchError(f"a waveform starts after {cut} ns")
    return [(0.0, level[-1])] + [(when - cut, value) for when, value in ordered if when > cut]


def margin_points(signals, reads):
    """MARGIN for each read, changed with that read's address."""
    changes = signals["cen"][1:1 + len(reads)]
    if len(changes) != len(reads):
        raise BenchError("the stimulus holds fewer CEN changes than reads")
    return [(0.0, reads[0][1])] + [(when, margin) for (when, _), (_, margin, _) in zip(changes, reads)]


def front_deck(environment, loads, extracted):
    accesses = [("r", word, None) for word, _, _ in FRONT_READS]
    signals, clock, opens = schedule(accesses)
    signals["margin"] = margin_points(signals, FRONT_READS)
    stop = opens[-1] + mb.PERIOD * CLOCK_DUTY + READ_TAIL_NS
    data = " ".join(f"D{bit}" for bit in range(mb.BITS))
    lines = ["model bench: front end with one column"] + header(environment)
    lines += ["vdd VDD 0 {vdd}", "vdd_seq vdd_seq 0 {vdd}", "vbench vbench 0 {vdd}"]
    lines += mb.pwl("clk", clock)
    for name in mb.INPUTS:
        lines += mb.pwl(name, signals[name])
    lines += [line.replace("$ROOT", str(ROOT)) for line in mb.sequencer_gates()]

    # periphery as brv_macro connects it, on one supply
    lines += [f"XCTRL {' '.join(mb.OUTPUTS)} TRIP",
              f"+ PRE_N ISO ISO_B SAE WDEN A0 A1 A2 A3 WLEN ARM_B MARGIN {data} VDD 0 brv_ctrl_driver",
              f"XDEC A0 A1 A2 A3 WLEN ARM_B {' '.join(f'SEL{row}' for row in range(mb.WORDS))} RSEL VDD 0 brv_row_decoder"]
    lines += [f"XWLD{row} SEL{row} WLEN WL{row} VDD 0 brv_wl_driver" for row in range(mb.WORDS)]
    lines += ["XREP RSEL WLEN MARGIN PRE_N TRIP VDD VDD VDD 0 brv_replica"]
    lines += macro_wires()
    lines += [f"XK {' '.join(f'WL{row}' for row in range(mb.WORDS))} PRE_N ISO ISO_B SAE WDEN D0 dout VDD VDD VDD 0 brv_column",
              "x_load load dout vbench 0 sg13g2_buf_1"]
    lines += column_loads(loads)

    for word, _, value in FRONT_READS:
        lines.append(f".ic v({node('XK', f'xcell{word}.a', extracted)})={'{vdd}' if value else 0} "
                     f"v({node('XK', f'xcell{word}.b', extracted)})={0 if value else '{vdd}'}")
    lines.append(f".ic v({node('XK', 'xsa.q', extracted)})=0 v({node('XK', 'xsa.qb', extracted)})={{vdd}}")
    saved = ["clk", "TRIP", "SAE", "dout", "XK.bl", "XK.blb", node("XK", "xsa.out_p", extracted), node("XK", "xsa.out_n", extracted)]
    saved += sorted({f"WL{word}" for word, _, _ in FRONT_READS})
    lines += [f".save {' '.join(f'v({name})' for name in saved)}", f".tran {FRONT_STEP_PS}p {stop:.3f}n", ".control",
              "run", f"wrdata front.txt {' '.join(f'v({name})' for name in saved)}", ".endc", ".end"]
    return lines, saved, opens


def first_crossing(time, wave, level, rising, start, stop, what):
    found = crossings(time, wave, level, rising, start, stop)
    if not found:
        raise BenchError(f"{what} between {start:.3f} and {stop:.3f} ns is missing")
    return found[0]


def fit_front(folder, saved, opens, vdd, small):
    """Front-end delays, bitline slopes and the sense delay from the front-end run. Times are in ns from the
    CLK edge at the sequencer; the wordline counts from where the split, run back along its slope, is zero."""
    waves = read_wrdata(folder / "front.txt", saved)
    time = waves["time"] * 1e9
    half = vdd / 2
    split = waves["XK.bl"] - waves["XK.blb"]
    out_p, out_n = waves[saved[6]], waves[saved[7]]
    rates = {0: [], 1: []}
    starts, replica, sae, wordline_off, points = [], {0: [], 1: []}, [], [], []
    output = {0: [], 1: []}
    misreads = 0
    previous = None
    for (word, margin, value), open_ns in zip(FRONT_READS, opens):
        # MARGIN_Q reaches the replica's tap on the edge that opens the read, so the first read of a new
        # mode is left out
        changed, previous = previous is not None and margin != previous, margin
        if changed:
            continue
        read = f"read of word {word} at {open_ns} ns"
        end = open_ns + mb.PERIOD * CLOCK_DUTY
        edge = first_crossing(time, waves["clk"], half, True, open_ns - 0.1, open_ns + 0.5, f"{read}: the CLK edge")
        rise = first_crossing(time, waves[f"WL{word}"], half, True, edge, end, f"{read}: the wordline rise")
        trip = first_crossing(time, waves["TRIP"], half, True, edge, end, f"{read}: the replica trip")
        sense = first_crossing(time, waves["SAE"], half, True, edge, end, f"{read}: the SAE rise")
        fall = first_crossing(time, waves[f"WL{word}"], half, False, rise, end, f"{read}: the wordline fall")
        dout = crossings(time, waves["dout"], half, bool(value), sense, end + READ_TAIL_NS)
        if not rise < trip < sense:
            raise BenchError(f"{read}: the wordline, the replica trip and SAE are out of order")
        latch = crossings(time, out_p, half, False, sense, end) + crossings(time, out_n, half, False, sense, end)
        if not latch:
            raise BenchError(f"{read}: the latch never decided")

        sign = 1 if value else -1
        at_sense = sign * value_at(time, split, sense)
        if at_sense <= 0:
            raise BenchError(f"{read}: the split at SAE has the wrong sign")
        # a read that the latch gets wrong still gives its bitline's slope, but no sense or output delay
        if dout:
            points.append((at_sense * 1e3, min(latch) - sense))
            output[value].append(dout[0] - min(latch))
        else:
            misreads += 1

        # the slope from the wordline well on to the trip, ahead of the wordline's fall
        first = rise + min(SLOPE_DELAY_NS, (trip - rise) / 2)
        low, high = sign * value_at(time, split, first), sign * value_at(time, split, trip)
        if high <= low:
            raise BenchError(f"{read}: the split does not grow")
        rate = (high - low) / (trip - first)
        rates[value].append(rate)
        start = first - low / rate
        starts.append(start - edge)
        replica[margin].append(trip - start)
        sae.append(sense - trip)
        wordline_off.append(fall - trip)
    if not rates[0] or not rates[1] or not replica[0] or not replica[1]:
        raise BenchError("the front-end run holds no fitted read of each stored value and of each mode")
    if not output[0] or not output[1]:
        raise BenchError("the front-end run holds no right read of each stored value, so no output delay")

    # the offset run's read of a 100 mV split, a 1 after a stored 0, adds a point below the reads' splits
    points.append((SENSE_REF_MV, small - float(np.mean(output[1]))))
    splits = np.array([p[0] for p in points])
    delays = np.array([p[1] for p in points])
    spread = np.log(SENSE_REF_MV / splits)
    if np.ptp(spread) < 0.1:
        raise BenchError(f"the sense delay is fitted over splits of {splits.min():.0f} to {splits.max():.0f} mV only")
    tau, intercept = np.polyfit(spread, delays, 1)
    return {"wordline_ns": float(np.mean(starts)), "replica_ns": float(np.mean(replica[0])),
            "margin_replica_ns": float(np.mean(replica[1])), "sae_ns": float(np.mean(sae)),
            "wordline_off_ns": float(np.mean(wordline_off)), "rate0_v_per_ns": float(np.mean(rates[0])),
            "rate1_v_per_ns": float(np.mean(rates[1])), "sense_ns": float(intercept), "tau_ns": float(tau),
            "output0_ns": float(np.mean(output[0])), "output1_ns": float(np.mean(output[1])), "front_misreads": misreads}


def bitline_deck(environment):
    lines = ["model bench: bitline capacitance"] + header(environment)
    lines += ["vdd VDD 0 {vdd}", "vhigh high_src 0 {vdd}", "vlow low_src 0 0",
              "x_high high high_src VDD 0 sg13g2_buf_2", "x_low low low_src VDD 0 sg13g2_buf_2",
              f"XK {' '.join(['low'] * mb.WORDS)} high low high low low low dout VDD VDD VDD 0 brv_column",
              "x_load load dout VDD 0 sg13g2_buf_1",
              f"i_pull XK.bl 0 pwl(0 0 0.5n 0 0.51n {INJECT_UA}u 1.51n {INJECT_UA}u 1.52n 0)",
              ".ic v(XK.bl)={vdd} v(XK.blb)={vdd}", ".tran 10p 2n", ".control", "run",
              "meas tran start find v(XK.bl) at=0.5n", "meas tran finish find v(XK.bl) at=1.6n",
              f"let c_bl_ff = {INJECT_UA} * 1e-6 * 1.01e-9 / (start - finish) * 1e15",
              'echo "c_bl_ff = $&c_bl_ff"', ".endc", ".end"]
    return lines


def offset_deck(environment, extracted):
    body = deck_body(ROOT / "benches" / "sense_offset.sp", ROOT)
    if extracted:
        body = [re.sub(r"\bxcol\.xsa\.(\w+)", r"xcol.xsa_\1", line) for line in body]
    return ["model bench: sense offset at nominal"] + header(environment) + body + supply(environment) + [".end"]


def leakage_deck(environment):
    lines = ["model bench: standby leakage of one bit"] + header(environment)
    lines += ["vcell0 vcell0 0 {vdd}", "vbl0 bl0 0 {vdd}", "vblb0 blb0 0 {vdd}",
              "vcell1 vcell1 0 {vdd}", "vbl1 bl1 0 {vdd}", "vblb1 blb1 0 {vdd}", "vwl wl 0 0",
              "X0 bl0 blb0 wl vcell0 0 brv_bitcell", "X1 bl1 blb1 wl vcell1 0 brv_bitcell",
              ".ic v(X0.a)=0 v(X0.b)={vdd} v(X1.a)={vdd} v(X1.b)=0", ".tran 0.1n 20n", ".control", "run"]
    for value in (0, 1):
        lines += [f"let total{value} = i(vcell{value}) + i(vbl{value}) + i(vblb{value})",
                  f"meas tran mean{value} avg total{value} from=10n to=20n",
                  f"let leak{value}_pa = -mean{value} * 1e12", f'echo "leak{value}_pa = $&leak{value}_pa"']
    return lines + [".endc", ".end"]


def macro_deck(environment):
    accesses = [("r", word, None) for word in MACRO_READS]
    signals, clock, opens = schedule(accesses)
    saved = ["vdd", "clk", "xmacro.sae"] + [f"dout{bit}" for bit in range(mb.BITS)]
    control = [f"wrdata macro.txt {' '.join(f'v({name})' for name in saved)}"]
    # the access check samples DOUT 0.3 ns before the next edge
    stop = opens[-1] + mb.PERIOD - 0.25
    text = mb.deck("model bench: transistor access", signals, clock, MACRO_WORDS, control,
                   stop, saved)
    body = [line.replace("$ROOT", str(ROOT)) for line in text.splitlines()[1:]]
    # the column comes from the sign-off netlist, extracted or not
    body = [line for line in body if not line.startswith(".include") or "brv_column" not in line]
    body = [line for line in body if line.strip().lower() != ".end"]
    return ["model bench: transistor access"] + header(environment) + body + supply(environment) + [".end"], saved, opens


def macro_access(folder, saved, opens, vdd):
    """The transistor macro's access time, and the bits that its reads got wrong; with any wrong bit there is no
    access time to hold the model to."""
    waves = read_wrdata(folder / "macro.txt", saved)
    reads = [{"open_ns": opens[index], "address": word, "value": MACRO_WORDS[word]} for index, word in enumerate(MACRO_READS)]
    time, half = waves["time"] * 1e9, vdd / 2
    wrong = sum((value_at(time, waves[f"dout{bit}"], read["open_ns"] + mb.PERIOD - 0.3) > half) != bool(read["value"] >> bit & 1)
                for read in reads for bit in range(mb.BITS))
    if wrong:
        return None, wrong
    # the first read starts from the latches' power-up state
    found = access_times(waves, reads[1:], half)
    return max(delay for delay, _, _ in found), 0


def run_model(folder, parameters):
    overrides = [f".{name}({parameters[key]:.6g})" for name, key in MODEL_PARAMETERS.items()]
    overrides += [f".SENSE_REF_MV({SENSE_REF_MV})", ".OFFSET_SIGMA_MV(0.0)"]
    (folder / "model_parameters.svh").write_text(",\n".join(overrides) + "\n")
    vvp = folder / "model_access.vvp"
    sources = [str(ROOT / "rtl" / name) for name in ("brv_clock_gate.sv", "brv_sequencer.sv", "brv_macro_model.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(vvp), *sources,
                             str(ROOT / "benches" / "model_access.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stderr.strip()[-500:]}")
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    (folder / "model_access.log").write_text(result.stdout + result.stderr)
    found = dict(figures(result.stdout))
    if result.returncode != 0 or "access_ns" not in found:
        raise BenchError("the model run printed no access_ns")
    if int(found.get("sequence_errors", "1")) or int(found.get("read_failures", "1")):
        raise BenchError(f"the model run saw {found.get('sequence_errors')} sequence errors and "
                         f"{found.get('read_failures')} read failures")
    # the bench prints -1 for a read whose DOUT never changed
    if float(found["access_ns"]) <= 0:
        raise BenchError(f"the model's reads changed no DOUT (access_ns {found['access_ns']}); see model_access.log")
    return float(found["access_ns"])


def main():
    environment = dict(os.environ)
    try:
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not environment.get(key):
                raise BenchError(f"{key} is not set")
        check_startup()
        folder = Path(environment["SIGNOFF_DIR"])
        vdd = float(environment["SIGNOFF_VDD"])
        netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
        column, extracted = column_netlist(netlist)
        loads = wire_loads(column)

        offset = ngspice(folder, "offset", offset_deck(environment, extracted))
        if "offset_mv" not in offset or "sae_dout_ps" not in offset:
            raise BenchError("the offset run printed no offset_mv or sae_dout_ps")
        lines, saved, opens = front_deck(environment, loads, extracted)
        ngspice(folder, "front", lines)
        parameters = fit_front(folder, saved, opens, vdd, float(offset["sae_dout_ps"]) * 1e-3)
        parameters.update({key: float(value) for key, value in ngspice(folder, "bitline", bitline_deck(environment)).items()})
        parameters["offset_mean_mv"] = float(offset["offset_mv"])
        parameters.update({key: float(value) for key, value in ngspice(folder, "leakage", leakage_deck(environment)).items()})
        for key in ("c_bl_ff", "leak0_pa", "leak1_pa"):
            if key not in parameters or not math.isfinite(parameters[key]) or parameters[key] <= 0:
                raise BenchError(f"{key} was not measured")
        parameters["read0_ua"] = parameters["rate0_v_per_ns"] * parameters["c_bl_ff"]
        parameters["read1_ua"] = parameters["rate1_v_per_ns"] * parameters["c_bl_ff"]
        # the fit is printed ahead of the transistor macro, whose run may fail on its own
        for key in MODEL_PARAMETERS.values():
            print(f"{key} = {parameters[key]:.6g}", flush=True)

        lines, saved, opens = macro_deck(environment)
        ngspice(folder, "macro", lines)
        transistor, wrong = macro_access(folder, saved, opens, vdd)
        # bits read wrong by the front-end run and by the transistor macro: a design that misreads has no
        # access time to compare, and the row on this count fails it
        print(f"read_errors = {parameters['front_misreads'] + wrong}")
        if transistor is None:
            return 0
        model = run_model(folder, parameters)
    except (BenchError, WaveError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"access_model_ns = {model:.4f}")
    print(f"access_transistor_ns = {transistor:.4f}")
    print(f"access_error_pct = {100 * abs(model - transistor) / transistor:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
