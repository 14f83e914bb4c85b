#!/usr/bin/env python3
"""Type out the macro testbenches: the sequencer, brv_macro, and an access schedule.

Both run the routed sequencer (make flow, then make gates) as the kit's transistors: macro_pattern so that
its supply current counts in the read power, macro_access so that every output follows CLK as the routed
cells do at the run's own corner.

Usage: macro_bench.py pattern PATTERN_FILE OUT_DECK
       macro_bench.py access OUT_DECK
"""

import json
import sys
from pathlib import Path

from gate_netlist import natural

PHASE = 2.5            # ns, one CLK period
FIRST_EDGE = 1.25      # ns, first CLK rising edge
FIRST_ACCESS = 2       # CLK rising edge that opens the first access
RESET_END = 3.0        # ns, RST_N rises between edges
EDGE = 0.05            # ns, source edges
WORDS, BITS = 16, 16

# wrapper vectors of brv_sequencer_cosim, bit 0 first
INPUTS = ["clk", "rst_n", "cen", "we"] + [f"addr{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(BITS)] + ["margin"]
OUTPUTS = ["pre_n_q", "wlen_q", "iso_q", "sae_q", "wden_q"] + [f"a{bit}_q" for bit in range(4)] + [f"d{bit}_q" for bit in range(BITS)]

# ports of the gate netlist, named as in the RTL, and the bench nodes on them
GATE_PORTS = {"CLK": "clk", "RST_N": "rst_n", "CEN": "cen", "WE": "we", "MARGIN": "margin", "PRE_N": "pre_n_q",
              "WLEN": "wlen_q", "ISO": "iso_q", "SAE": "sae_q", "WDEN": "wden_q"}
GATE_PORTS.update({f"ADDR{bit}": f"addr{bit}" for bit in range(4)})
GATE_PORTS.update({f"ADDR_Q{bit}": f"a{bit}_q" for bit in range(4)})
GATE_PORTS.update({f"DIN{bit}": f"din{bit}" for bit in range(BITS)})
GATE_PORTS.update({f"DIN_Q{bit}": f"d{bit}_q" for bit in range(BITS)})

# macro_pattern's supplies, in brv_macro's pin order, then the sequencer's; each figure is the energy of one read
SUPPLIES = [("vdd", "array"), ("vdd_pre", "bitlines"), ("vdd_sa", "sense"), ("vdd_ctrl", "control"),
            ("vdd_dec", "decoder"), ("vdd_seq", "sequencer")]

# macro_access: word 15 read after reset, then address steps 0 <-> 15 and 5 <-> 10 in reads and writes.
# Every write flips its word, and each DOUT bit both rises and falls at least once.
ACCESS_START = {0: 0xAAAA, 5: 0x5555, 10: 0xAAAA, 15: 0x5555}
ACCESS_SEQUENCE = [("r", 15, None), ("w", 0, 0x5555), ("w", 15, 0xAAAA), ("r", 0, None), ("r", 15, None),
                   ("w", 5, 0xAAAA), ("w", 10, 0x5555), ("r", 5, None), ("r", 10, None), ("w", 5, 0x5555)]


def read_pattern(path):
    words = [line.split("#")[0].strip() for line in Path(path).read_text().splitlines()]
    words = [int(word, 16) for word in words if word]
    if len(words) != WORDS or any(not 0 <= word < 1 << BITS for word in words):
        raise SystemExit(f"{path}: expected {WORDS} words of {BITS} bits in hex")
    return words


def edge_time(edge):
    return FIRST_EDGE + PHASE * edge


def pwl(name, points):
    """A PWL source through a kit buffer: points are (ns, level) with level 0 or 1; edges are 50 ps."""
    text, level = ["0 0" if points[0][1] == 0 else "0 {vdd}"], points[0][1]
    for when, value in points[1:]:
        if value != level:
            text += [f"{when:.3f}n {'{vdd}' if level else 0}", f"{when + EDGE:.3f}n {'{vdd}' if value else 0}"]
            level = value
    return [f"v_{name} {name}_src 0 pwl({' '.join(text)})",
            f"x_{name}_drive {name} {name}_src vbench 0 sg13g2_buf_2"]


def stimulus(accesses):
    """Input waveforms: each access's inputs change at the falling edge before its opening edge and hold a whole access."""
    start = [(0.0, 0)]
    signals = {"rst_n": [(0.0, 0), (RESET_END, 1)], "margin": [(0.0, 0)], "cen": [(0.0, 1)], "we": list(start)}
    signals.update({f"addr{bit}": list(start) for bit in range(4)})
    signals.update({f"din{bit}": list(start) for bit in range(BITS)})
    opens = []
    for number, (kind, address, data) in enumerate(accesses):
        edge = FIRST_ACCESS + 4 * number
        opens.append(edge_time(edge))
        change = edge_time(edge) - PHASE / 2
        signals["cen"].append((change, 0))
        signals["we"].append((change, int(kind == "w")))
        for bit in range(4):
            signals[f"addr{bit}"].append((change, address >> bit & 1))
        for bit in range(BITS):
            signals[f"din{bit}"].append((change, (data or 0) >> bit & 1))
    signals["cen"].append((edge_time(FIRST_ACCESS + 4 * len(accesses)) - PHASE / 2, 1))
    return signals, opens


def sequencer_cosim():
    return ["* sequencer by d_cosim",
            f"a_inputs [{' '.join(INPUTS)}] [{' '.join('q_' + name for name in INPUTS)}] bridge_in",
            ".model bridge_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=50p fall_delay=50p)",
            "* d_cosim takes each vector most significant bit first",
            f"a_sequencer [{' '.join('q_' + name for name in reversed(INPUTS))}] [{' '.join('q_' + name for name in reversed(OUTPUTS))}] null sequencer",
            "* d_cosim delays its outputs by 1 ns unless told otherwise; the RTL itself has no delay",
            '.model sequencer d_cosim(simulation="$ROOT/build/cosim/brv_sequencer_cosim.so" delay=1p)',
            f"a_outputs [{' '.join('q_' + name for name in OUTPUTS)}] [{' '.join(OUTPUTS)}] bridge_out",
            ".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)"]


def sequencer_gates():
    ports = sorted(GATE_PORTS, key=natural)
    return ["* sequencer as the kit's cells, from the routed netlist with its clock tree and decaps",
            ".include $ROOT/build/gates/brv_sequencer_gates.spice",
            f"x_sequencer {' '.join(GATE_PORTS[port] for port in ports)} vdd_seq 0 brv_sequencer_gates"]


def cell_node(address, bit, side="a"):
    # the extracted column is flat, so a cell's node xcell3.a is named xcell3_a
    return f"v(xmacro.xcol{bit}.xcell{address}_{side})"


def initial_conditions(words):
    lines = []
    for address, word in words.items():
        for bit in range(BITS):
            one = word >> bit & 1
            lines.append(f".ic {cell_node(address, bit, 'a')}={'{vdd}' if one else 0} {cell_node(address, bit, 'b')}={0 if one else '{vdd}'}")
    return lines


def deck(title, accesses, start_words, control, stop, saved, gates):
    signals, opens = stimulus(accesses)
    supplies = [name for name, _ in SUPPLIES] if gates else ["vdd"]
    lines = [title, "* generated by tools/macro_bench.py (make benches); edit the generator, not this file",
             ".param vdd=1.2", ".include $ROOT/spice/brv_macro.spice", ".include $ROOT/spice/brv_column.spice",
             "", "* supplies; the bench's own buffers and loads are on vbench, which no figure counts"]
    lines += [f"{name} {name} 0 {{vdd}}" for name in supplies]
    lines += ["vbench vbench 0 {vdd}", "", "* clock and inputs through kit buffers",
             f"v_clk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.3f}n {EDGE}n {EDGE}n {PHASE / 2 - EDGE:.3f}n {PHASE}n)",
             "x_clk_drive clk clk_src vbench 0 sg13g2_buf_2"]
    for name in INPUTS[1:]:
        lines += pwl(name, signals[name])
    macro_supplies = supplies[:5] if gates else ["vdd"] * 5
    lines += [""] + (sequencer_gates() if gates else sequencer_cosim())
    lines += ["", "* macro with its outputs loaded by kit buffers",
              f"xmacro {' '.join(OUTPUTS)} {' '.join(f'dout{bit}' for bit in range(BITS))} {' '.join(macro_supplies)} 0 brv_macro"]
    lines += [f"x_load{bit} load{bit} dout{bit} vbench 0 sg13g2_buf_1" for bit in range(BITS)]
    lines += ["", "* every written cell starts at the complement of its data"] + initial_conditions(start_words)
    lines += ["", f".save {' '.join(f'v({name})' for name in saved)} {' '.join(f'i({name})' for name in supplies)}",
              f".tran 50p {stop:.3f}n", "", ".control"]
    if not gates:
        lines += ["* ngspice cuts trtol from 7 to 1 for the whole circuit once it holds an XSPICE device; the",
                  "* sequencer is one, so keep the analog default (a third less CPU; +20 ps access, -7 mV split at tt)",
                  "set xtrtol=7"]
    lines += ["run"] + control(opens) + [".endc", ".end"]
    return "\n".join(lines) + "\n", opens


def check_reads(accesses, opens, expected):
    """bit_errors: each bit of each read, sampled at the end of its access; a read whose SAE never rose counts whole."""
    lines = ["let errors = 0", "let half = v(vdd)[0] / 2"]
    for number, (kind, address, _) in enumerate(accesses):
        if kind != "r":
            continue
        # the peak over the whole access, because the sequencer's gates add up to 1 ns to SAE
        lines.append(f"meas tran sae_r{number} max v(xmacro.sae) from={opens[number]:.3f}n to={opens[number] + 4 * PHASE:.3f}n")
        lines.append(f"let errors = errors + {BITS} * (sae_r{number} lt half)")
        for bit in range(BITS):
            value = expected[number] >> bit & 1
            name = f"dout_r{number}_b{bit}"
            lines.append(f"meas tran {name} find v(dout{bit}) at={opens[number] + 4 * PHASE - 0.3:.3f}n")
            lines.append(f"let errors = errors + ({name} {'lt' if value else 'gt'} half)")
    return lines


def expected_reads(accesses, start_words):
    memory, expected = dict(start_words), {}
    for number, (kind, address, data) in enumerate(accesses):
        if kind == "w":
            memory[address] = data
        else:
            expected[number] = memory[address]
    return expected


def pattern_deck(pattern_file, out):
    words = read_pattern(pattern_file)
    accesses = [("w", address, words[address]) for address in range(WORDS)] + [("r", address, None) for address in range(WORDS)]
    start = {address: ~words[address] & 0xFFFF for address in range(WORDS)}
    expected = expected_reads(accesses, start)
    first_read = FIRST_ACCESS + 4 * WORDS

    def control(opens):
        lines = check_reads(accesses, opens, expected)
        begin, end = edge_time(first_read), edge_time(first_read + 4 * WORDS)
        lines.append("let read_power = 0")
        for name, part in SUPPLIES:
            lines += [f"meas tran current_{part} avg i({name}) from={begin:.3f}n to={end:.3f}n",
                      f"let power_{part} = -current_{part} * v(vdd)[0]",
                      f"let energy_{part}_fj = power_{part} * {4 * PHASE:g}e-9 * 1e15",
                      f'echo "energy_{part}_fj = $&energy_{part}_fj"',
                      f"let read_power = read_power + power_{part} * 1e6"]
        lines += ['echo "read_power_uw = $&read_power"', 'echo "bit_errors = $&errors"']
        return lines

    stop = edge_time(FIRST_ACCESS + 4 * len(accesses)) + 1.0
    saved = ["vdd", "xmacro.sae"] + [f"dout{bit}" for bit in range(BITS)]
    text, _ = deck(f"macro_pattern: write and read back {Path(pattern_file).stem}", accesses, start, control, stop, saved,
                   gates=True)
    Path(out).write_text(text)


def access_deck(out):
    accesses = ACCESS_SEQUENCE
    expected = expected_reads(accesses, ACCESS_START)
    saved = ["vdd", "clk", "xmacro.sae"] + [f"dout{bit}" for bit in range(BITS)] + [f"xmacro.xcol{bit}.bl" for bit in range(BITS)] \
        + [f"xmacro.xcol{bit}.blb" for bit in range(BITS)] + [f"xmacro.wl{row}" for row in range(WORDS)]

    def control(opens):
        lines = check_reads(accesses, opens, expected)
        lines += ['echo "bit_errors = $&errors"', f"wrdata access.txt {' '.join(f'v({name})' for name in saved)}"]
        return lines

    stop = edge_time(FIRST_ACCESS + 4 * len(accesses)) + 1.0
    text, opens = deck("macro_access: access time, bitline split and wordline glitches", accesses, ACCESS_START, control, stop,
                       saved, gates=True)
    Path(out).write_text(text)
    schedule = {"generated_by": "tools/macro_bench.py", "vectors": saved,
                "reads": [{"open_ns": opens[number], "address": address, "value": expected[number]}
                          for number, (kind, address, _) in enumerate(accesses) if kind == "r"],
                "accesses": [{"open_ns": opens[number], "kind": kind, "address": address}
                             for number, (kind, address, _) in enumerate(accesses)]}
    Path(out).with_suffix(".json").write_text(json.dumps(schedule, indent=1) + "\n")


def main(argv):
    if len(argv) == 4 and argv[1] == "pattern":
        pattern_deck(argv[2], argv[3])
    elif len(argv) == 3 and argv[1] == "access":
        access_deck(argv[2])
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv)
