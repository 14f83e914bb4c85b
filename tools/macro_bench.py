#!/usr/bin/env python3
"""Type out the macro testbenches: the routed sequencer as the kit's transistors, brv_macro, and a schedule.

Usage: macro_bench.py pattern PATTERN_FILE OUT_DECK   write the pattern over its complement and read it back
       macro_bench.py power OUT_DECK                  checkerboard reads stepping three or four address bits
       macro_bench.py access OUT_DECK                 access time, split and wordline peaks, CLK high 40 %
       macro_bench.py margin OUT_DECK                 the access deck with MARGIN high
       macro_bench.py idle PATTERN_FILE OUT_DECK      the idle macro, CLK running and then stopped
       macro_bench.py cosim OUT_DECK                  the access deck with the sequencer's RTL by d_cosim
"""

import json
import sys
from pathlib import Path

from gate_netlist import natural

PERIOD = 10.0          # ns, one access
FIRST_EDGE = 5.0       # ns, first CLK rising edge
FIRST_ACCESS = 2       # CLK rising edge that opens the first access
RESET_END = 22.5       # ns, RST_N rises in the CLK low half before the first access, at any duty
EDGE = 0.05            # ns, source edges
# input timing at the pins: the benches change the inputs exactly at the stated setup before the edge
# that samples them, or exactly at the stated hold after the edge before it, in turn
SETUP = 1.0            # ns
HOLD = 1.2             # ns
RESET_DELAY = 1.0      # ns into an access, where the reset of a write is asserted
WORDS, BITS = 16, 16

INPUTS = ["rst_n", "cen", "we"] + [f"addr{bit}" for bit in range(4)] + [f"din{bit}" for bit in range(BITS)] + ["margin"]
OUTPUTS = ["pre_n_q", "wlen_q", "wden_q", "arm_q", "margin_q"] + [f"a{bit}_q" for bit in range(4)] + [f"d{bit}_q" for bit in range(BITS)]

# ports of the gate netlist, named as in the RTL, and the bench nodes on them
GATE_PORTS = {"CLK": "clk", "RST_N": "rst_n", "CEN": "cen", "WE": "we", "MARGIN": "margin", "PRE_N": "pre_n_q",
              "WLEN": "wlen_q", "WDEN": "wden_q", "SENSE_ARM": "arm_q", "MARGIN_Q": "margin_q"}
GATE_PORTS.update({f"ADDR{bit}": f"addr{bit}" for bit in range(4)})
GATE_PORTS.update({f"ADDR_Q{bit}": f"a{bit}_q" for bit in range(4)})
GATE_PORTS.update({f"DIN{bit}": f"din{bit}" for bit in range(BITS)})
GATE_PORTS.update({f"DIN_Q{bit}": f"d{bit}_q" for bit in range(BITS)})

# the supplies, in brv_macro's pin order, then the sequencer's; each figure is the energy of one access
SUPPLIES = [("vdd", "array"), ("vdd_pre", "bitlines"), ("vdd_sa", "sense"), ("vdd_ctrl", "control"),
            ("vdd_dec", "decoder"), ("vdd_seq", "sequencer")]

# macro_access: word 15 read after reset, then address steps 0 <-> 15 and 5 <-> 10 in reads and writes, so
# that every write flips its word and each DOUT bit both rises and falls. A reset asserted 1 ns into a write of
# word 9 must leave word 0, where the cleared address points, as it was; it is read after word 15, its complement,
# so that a DOUT left over from an earlier read cannot pass for it.
ACCESS_START = {0: 0xAAAA, 5: 0x5555, 10: 0xAAAA, 15: 0x5555}
ACCESS_SEQUENCE = [("r", 15, None), ("w", 0, 0x5555), ("w", 15, 0xAAAA), ("r", 0, None), ("r", 15, None),
                   ("w", 5, 0xAAAA), ("w", 10, 0x5555), ("r", 5, None), ("r", 10, None), ("w", 5, 0x5555),
                   ("reset", 9, 0xFFFF), ("idle", None, None), ("r", 15, None), ("r", 0, None)]
ACCESS_DUTY = 0.4

# macro_power: the checkerboard, words of even address 5555 and of odd address aaaa, written over its
# complement, then read so that each read flips address bit 0, and so every DOUT, and three or four address
# bits in all. The first read only sets DOUT; the figures count the 16 after it.
POWER_READS = [8, 15, 0, 13, 2, 5, 10, 1, 14, 9, 6, 11, 4, 3, 12, 7, 8]
PATTERN_DUTY = 0.6

# macro_idle: CLK running with CEN high, then held low; the figures it prints, as make sweeps records them
IDLE_RUNNING = 8       # periods of CLK averaged, after two to settle
IDLE_STOPPED = (150.0, 250.0)   # ns after CLK stops, the window of the stopped current
IDLE_FIGURES = ([f"energy_{part}_fj" for _, part in SUPPLIES] + ["idle_running_uw"]
                + [f"stopped_{part}_na" for _, part in SUPPLIES] + ["idle_stopped_na"])


def read_pattern(path):
    words = [line.split("#")[0].strip() for line in Path(path).read_text().splitlines()]
    words = [int(word, 16) for word in words if word]
    if len(words) != WORDS or any(not 0 <= word < 1 << BITS for word in words):
        raise SystemExit(f"{path}: expected {WORDS} words of {BITS} bits in hex")
    return words


def edge_time(edge):
    return FIRST_EDGE + PERIOD * edge


def pwl(name, points):
    """A PWL source through a kit buffer: points are (ns, level) with level 0 or 1; edges are 50 ps."""
    text, level = ["0 0" if points[0][1] == 0 else "0 {vdd}"], points[0][1]
    for when, value in sorted(points[1:], key=lambda point: point[0]):
        if value != level:
            text += [f"{when:.3f}n {'{vdd}' if level else 0}", f"{when + EDGE:.3f}n {'{vdd}' if value else 0}"]
            level = value
    return [f"v_{name} {name}_src 0 pwl({' '.join(text)})",
            f"x_{name}_drive {name} {name}_src vbench 0 sg13g2_buf_2"]


def clock(duty, periods, stop=None):
    """CLK from the first edge for a number of periods, high for duty of each; held low from stop on."""
    points = [(0.0, 0)]
    for period in range(periods):
        rise = edge_time(period)
        if stop is not None and rise >= stop:
            break
        points += [(rise - EDGE / 2, 1), (rise - EDGE / 2 + duty * PERIOD, 0)]
    return points


def stimulus(accesses, margin=0):
    """Input waveforms and the opening edge of each access. Access n's inputs change at the setup before its
    edge when n is even, and at the hold after the edge before it when n is odd, and hold until the next change."""
    start = [(0.0, 0)]
    signals = {"rst_n": [(0.0, 0), (RESET_END, 1)], "margin": [(0.0, margin)], "cen": [(0.0, 1)], "we": list(start)}
    signals.update({f"addr{bit}": list(start) for bit in range(4)})
    signals.update({f"din{bit}": list(start) for bit in range(BITS)})
    opens = []
    for number, (kind, address, data) in enumerate(accesses):
        edge = edge_time(FIRST_ACCESS + number)
        opens.append(edge)
        change = edge - SETUP if number % 2 == 0 else edge - PERIOD + HOLD
        signals["cen"].append((change, int(kind == "idle")))
        if kind == "idle":
            continue
        signals["we"].append((change, int(kind in ("w", "reset"))))
        for bit in range(4):
            signals[f"addr{bit}"].append((change, address >> bit & 1))
        for bit in range(BITS):
            signals[f"din{bit}"].append((change, (data or 0) >> bit & 1))
        if kind == "reset":
            # released in the CLK low half, a quarter period before the next edge
            signals["rst_n"] += [(edge + RESET_DELAY, 0), (edge + 0.75 * PERIOD, 1)]
    signals["cen"].append((edge_time(FIRST_ACCESS + len(accesses) - 1) + HOLD, 1))
    return signals, opens


def sequencer_gates():
    ports = sorted(GATE_PORTS, key=natural)
    return ["* sequencer as the kit's cells, from the routed netlist with its clock tree",
            ".include $ROOT/build/gates/brv_sequencer_gates.spice",
            f"x_sequencer {' '.join(GATE_PORTS[port] for port in ports)} vdd_seq 0 brv_sequencer_gates"]


def sequencer_cosim():
    pins = ["clk"] + INPUTS
    return ["* sequencer by d_cosim",
            f"a_inputs [{' '.join(pins)}] [{' '.join('q_' + name for name in pins)}] bridge_in",
            ".model bridge_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=50p fall_delay=50p)",
            "* d_cosim takes each vector most significant bit first",
            f"a_sequencer [{' '.join('q_' + name for name in reversed(pins))}] [{' '.join('q_' + name for name in reversed(OUTPUTS))}] null sequencer",
            "* d_cosim delays its outputs by 1 ns unless told otherwise; the RTL itself has no delay",
            '.model sequencer d_cosim(simulation="$ROOT/build/cosim/brv_sequencer_cosim.so" delay=1p)',
            f"a_outputs [{' '.join('q_' + name for name in OUTPUTS)}] [{' '.join(OUTPUTS)}] bridge_out",
            ".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)"]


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


def deck(title, signals, clock_points, start_words, control, stop, saved, cosim=False, step=0.05):
    lines = [title, "* generated by tools/macro_bench.py (make benches); edit the generator, not this file",
             ".param vdd=1.2", ".include $ROOT/spice/brv_macro.spice", ".include $ROOT/spice/brv_column.spice",
             "", "* supplies; the bench's own buffers and loads are on vbench, which no figure counts"]
    lines += [f"{name} {name} 0 {{vdd}}" for name, _ in SUPPLIES]
    lines += ["vbench vbench 0 {vdd}", "", "* clock and inputs through kit buffers"]
    lines += pwl("clk", clock_points)
    for name in INPUTS:
        lines += pwl(name, signals[name])
    lines += [""] + (sequencer_cosim() if cosim else sequencer_gates())
    lines += ["", "* macro with its outputs loaded by kit buffers",
              f"xmacro {' '.join(OUTPUTS)} {' '.join(f'dout{bit}' for bit in range(BITS))} "
              f"{' '.join(name for name, _ in SUPPLIES[:5])} 0 brv_macro"]
    lines += [f"x_load{bit} load{bit} dout{bit} vbench 0 sg13g2_buf_1" for bit in range(BITS)]
    lines += ["", "* cells start at their given words"] + initial_conditions(start_words)
    lines += ["", f".save {' '.join(f'v({name})' for name in saved)} {' '.join(f'i({name})' for name, _ in SUPPLIES)}",
              f".tran 50p {stop:.3f}n 0 {step:g}n", "", ".control"]
    if cosim:
        lines += ["* ngspice cuts trtol from 7 to 1 for the whole circuit once it holds an XSPICE device; keep the",
                  "* analog default", "set xtrtol=7"]
    lines += ["run"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def expected_reads(accesses, start_words):
    """The word each read must return; a word whose write a reset cut short is known no more, and is not read."""
    memory, expected = dict(start_words), {}
    for number, (kind, address, data) in enumerate(accesses):
        if kind == "w":
            memory[address] = data
        elif kind == "reset":
            memory.pop(address, None)
        elif kind == "r":
            if address not in memory:
                raise ValueError(f"access {number} reads word {address}, whose contents are not known")
            expected[number] = memory[address]
    return expected


def check_reads(accesses, opens, expected):
    """bit_errors: each bit of each read, sampled at the end of its access; a read whose SAE never rose counts
    whole. reset_errors counts the same for the reads after a reset in a write."""
    lines = ["let errors = 0", "let reset_errors = 0", "let half = v(vdd)[0] / 2"]
    after_reset = False
    for number, (kind, address, _) in enumerate(accesses):
        after_reset = after_reset or kind == "reset"
        if kind != "r":
            continue
        counters = ["errors"] + (["reset_errors"] if after_reset else [])
        lines.append(f"meas tran sae_r{number} max v(xmacro.sae) from={opens[number]:.3f}n to={opens[number] + PERIOD:.3f}n")
        lines += [f"let {counter} = {counter} + {BITS} * (sae_r{number} lt half)" for counter in counters]
        for bit in range(BITS):
            value = expected[number] >> bit & 1
            name = f"dout_r{number}_b{bit}"
            lines.append(f"meas tran {name} find v(dout{bit}) at={opens[number] + PERIOD - 0.3:.3f}n")
            lines += [f"let {counter} = {counter} + ({name} {'lt' if value else 'gt'} half)" for counter in counters]
    return lines


def energies(begin, end, count):
    """Energy of one access by supply over a window of count accesses, and the total as power at 100 MHz."""
    lines = ["let total_power = 0"]
    for name, part in SUPPLIES:
        lines += [f"meas tran current_{part} avg i({name}) from={begin:.3f}n to={end:.3f}n",
                  f"let power_{part} = -current_{part} * v(vdd)[0]",
                  f"let energy_{part}_fj = power_{part} * {(end - begin) / count:g}e-9 * 1e15",
                  f'echo "energy_{part}_fj = $&energy_{part}_fj"',
                  f"let total_power = total_power + power_{part} * 1e6"]
    return lines


def schedule_deck(title, accesses, start, duty, out, margin=0, power=None, wave=False, cosim=False):
    """Access decks keep ngspice's step within 50 ps for the split and the access time; the others count bits and
    energy, which the step control keeps within its tolerance at up to 0.2 ns."""
    signals, opens = stimulus(accesses, margin)
    expected = expected_reads(accesses, start)
    control = check_reads(accesses, opens, expected)
    if power is not None:
        first = opens[power]
        control += energies(first, first + PERIOD * (len(accesses) - power), len(accesses) - power)
        control.append('echo "read_power_uw = $&total_power"')
    control += ['echo "bit_errors = $&errors"', 'echo "reset_errors = $&reset_errors"']
    saved = ["vdd", "clk", "xmacro.sae"] + [f"dout{bit}" for bit in range(BITS)]
    if wave:
        saved += [f"xmacro.xcol{bit}.{side}" for bit in range(BITS) for side in ("bl", "blb")]
        saved += [f"xmacro.wl{row}" for row in range(WORDS)]
        control.append(f"wrdata access.txt {' '.join(f'v({name})' for name in saved)}")
    periods = FIRST_ACCESS + len(accesses) + 1
    stop = edge_time(periods - 1) + 0.5
    text = deck(title, signals, clock(duty, periods), start, control, stop, saved, cosim, step=0.05 if wave else 0.2)
    Path(out).write_text(text)
    if wave:
        reads = [{"open_ns": opens[number], "address": address, "value": expected[number]}
                 for number, (kind, address, _) in enumerate(accesses) if kind == "r"]
        chosen = [{"open_ns": opens[number], "kind": kind, "address": address}
                  for number, (kind, address, _) in enumerate(accesses)]
        schedule = {"generated_by": "tools/macro_bench.py", "vectors": saved, "reads": reads, "accesses": chosen}
        Path(out).with_suffix(".json").write_text(json.dumps(schedule, indent=1) + "\n")


def pattern_deck(pattern_file, out):
    words = read_pattern(pattern_file)
    accesses = [("w", address, words[address]) for address in range(WORDS)] + [("r", address, None) for address in range(WORDS)]
    start = {address: ~words[address] & 0xFFFF for address in range(WORDS)}
    schedule_deck(f"macro_pattern: write and read back {Path(pattern_file).stem}, CLK high {PATTERN_DUTY:.0%}",
                  accesses, start, PATTERN_DUTY, out)


def power_deck(out, margin=0):
    words = {address: 0xAAAA if address & 1 else 0x5555 for address in range(WORDS)}
    accesses = [("w", address, words[address]) for address in range(WORDS)] + [("r", address, None) for address in POWER_READS]
    start = {address: ~word & 0xFFFF for address, word in words.items()}
    schedule_deck("macro_power: checkerboard reads, every DOUT changing on every read", accesses, start, 0.5, out,
                  margin=margin, power=WORDS + 1)


def access_deck(out, margin=0, cosim=False):
    name = "sequencer_cosim" if cosim else "macro_access_margin" if margin else "macro_access"
    schedule_deck(f"{name}: access time, bitline split, wordline peaks and a reset in a write, CLK high {ACCESS_DUTY:.0%}",
                  ACCESS_SEQUENCE, ACCESS_START, ACCESS_DUTY, out, margin=margin, wave=True, cosim=cosim)


def idle_deck(pattern_file, out):
    """The macro from reset with CEN high: CLK running at 100 MHz, then stopped low. Prints the power with the
    clock running and the current with it stopped, each by supply and in all."""
    words = read_pattern(pattern_file)
    start = {address: words[address] for address in range(WORDS)}
    signals, _ = stimulus([])
    running = (edge_time(FIRST_ACCESS + 2), edge_time(FIRST_ACCESS + 2 + IDLE_RUNNING))
    stop_at = running[1]
    window = (stop_at + IDLE_STOPPED[0], stop_at + IDLE_STOPPED[1])
    control = energies(*running, IDLE_RUNNING)
    control.append('echo "idle_running_uw = $&total_power"')
    control.append("let stopped = 0")
    for name, part in SUPPLIES:
        control += [f"meas tran stopped_{part} avg i({name}) from={window[0]:.3f}n to={window[1]:.3f}n",
                    f"let stopped_{part}_na = -stopped_{part} * 1e9",
                    f'echo "stopped_{part}_na = $&stopped_{part}_na"',
                    f"let stopped = stopped + stopped_{part}_na"]
    control.append('echo "idle_stopped_na = $&stopped"')
    periods = FIRST_ACCESS + 2 + IDLE_RUNNING
    text = deck("macro_idle: CEN high, CLK running and then stopped", signals, clock(0.5, periods + 1, stop=stop_at),
                start, control, window[1], ["vdd", "clk"], step=0.5)
    Path(out).write_text(text)


def main(argv):
    if len(argv) == 4 and argv[1] == "pattern":
        pattern_deck(argv[2], argv[3])
    elif len(argv) == 3 and argv[1] == "power":
        power_deck(argv[2])
    elif len(argv) == 3 and argv[1] in ("access", "margin", "cosim"):
        access_deck(argv[2], margin=int(argv[1] == "margin"), cosim=argv[1] == "cosim")
    elif len(argv) == 4 and argv[1] == "idle":
        idle_deck(argv[2], argv[3])
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv)
