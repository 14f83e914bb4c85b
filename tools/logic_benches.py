#!/usr/bin/env python3
"""Run the sequencer's logic benches: the Verilator bench around the macro model and the Icarus reset test.

Usage: logic_benches.py OUT_DIR [RTL_FILE ...]

Prints checks = N, failures = N and reset_unknown_outputs = N. Any tool that fails, and any figure that a bench does not
print, ends the run with a non-zero exit.
"""

import re
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/brv_clock_gate.sv", "rtl/brv_sequencer.sv"]
MODEL = "rtl/brv_macro_model.sv"
PATTERN = "tests/cases/zeros87.txt"


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit(f"{command[0]} failed (exit {result.returncode}), log in {log}")
    return result.stdout


def figure(text, name, bench):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        raise SystemExit(f"{bench}: expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    out = Path(argv[1]).resolve()
    rtl = argv[2:] or RTL
    out.mkdir(parents=True, exist_ok=True)

    build = out / "verilator"
    run(["verilator", "--binary", "--timing", "-Wall", "--timescale", "1ns/1ps", "--top-module", "sequencer_bench",
         "-Mdir", str(build), "-Ibenches", *rtl, MODEL, "benches/sequencer_bench.sv"], out / "verilator_build.log")
    text = run([str(build / "Vsequencer_bench"), f"+pattern={PATTERN}", "+seed=1"], out / "sequencer_bench.log")
    counts = {name: figure(text, name, "sequencer_bench") for name in ("reads", "writes", "resets", "checks", "failures")}

    vvp = out / "sequencer_reset.vvp"
    run(["iverilog", "-g2012", "-I", "benches", "-o", str(vvp), *rtl, "benches/sequencer_reset.sv"], out / "iverilog.log")
    text2 = run(["vvp", "-n", str(vvp)], out / "sequencer_reset.log")
    unknown = figure(text2, "reset_unknown_outputs", "sequencer_reset")
    mismatches = figure(text2, "reset_idle_mismatches", "sequencer_reset")

    for line in (text + text2).splitlines():
        if not re.match(r"^\w+ = \d+$", line) and not line.startswith("- "):
            print(f"* {line}")
    for name, value in counts.items():
        print(f"{name} = {value}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"reset_idle_mismatches = {mismatches}")


if __name__ == "__main__":
    main(sys.argv)
