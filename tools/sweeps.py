#!/usr/bin/env python3
"""make sweeps: the long records that CI does not run, written to doc/sweeps/ as CSV.

Usage: sweeps.py leakage|standby [JOBS]

leakage: per-bit standby leakage of the Brevane cell and of both reference cells, and the cut against each, for
four patterns at -40, 25 and 85 C and 1.14, 1.2 and 1.26 V, tt process, on the schematic cells.
standby: the whole macro idle (CEN high after reset, zeros87 stored), each supply apart, with the clock running
at 400 MHz and with it stopped low, at the same temperatures and supplies, extracted column, sequencer as gates.
"""

import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import macro_bench as mb  # noqa: E402
from oxide_skew import figures  # noqa: E402

OUT = ROOT / "doc" / "sweeps"
WORK = ROOT / "build" / "sweeps"
CONFIG = ROOT / "signoff" / "brevane.toml"
PATTERNS = ["zeros", "zeros87", "checkerboard", "ones"]
TEMPERATURES = [-40, 25, 85]
SUPPLIES = [1.14, 1.2, 1.26]
LEAKAGE = ["leak_asym_pa", "leak_lv_pa", "leak_plain_pa", "cut_pct", "cut_plain_pct"]
STANDBY_WINDOW = (20.0, 40.0)
STANDBY = [f"standby_{part}_ua" for _, part in mb.SUPPLIES] + ["standby_macro_ua"]


class SweepError(RuntimeError):
    pass


def commit():
    result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError("not a git checkout, so the run cannot be named")
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + ("+changes" if dirty else "")


def private_config(bench, deck, folder):
    """signoff/brevane.toml with one bench's deck pointed at a generated copy."""
    text = CONFIG.read_text()
    pattern = rf'(name = "{bench}"\ndeck = )"[^"]*"'
    if not re.search(pattern, text):
        raise SweepError(f"{CONFIG}: no deck line for bench {bench}")
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "brevane.toml"
    config.write_text(re.sub(pattern, rf'\1"{deck.relative_to(ROOT)}"', text))
    return config


def signoff_sim(config, bench, out, arguments, jobs):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--out", str(out.relative_to(ROOT)),
               "-j", str(jobs), *arguments]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 and "row " not in result.stdout:
        raise SweepError(f"{' '.join(command)} failed: {result.stderr.strip()[-400:]}")
    return out / "spec" / bench


def run_figures(folder, names):
    log = folder / "run.log"
    if not log.is_file():
        raise SweepError(f"{log} is missing")
    found = dict(figures(log.read_text()))
    missing = [name for name in names if name not in found]
    if missing:
        raise SweepError(f"{log}: no {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


def leakage(jobs):
    rows = []
    for number, pattern in enumerate(PATTERNS, 1):
        print(f"make sweeps: leakage {number} of {len(PATTERNS)}, {pattern}", flush=True)
        folder = WORK / "leakage" / pattern
        deck = folder / "leakage.sp"
        folder.mkdir(parents=True, exist_ok=True)
        subprocess.run([sys.executable, str(ROOT / "tools" / "leakage_array.py"), str(ROOT / "tests" / "cases" / f"{pattern}.txt"),
                        str(deck)], check=True)
        config = private_config("leakage", deck, folder)
        runs = signoff_sim(config, "leakage", folder / "runs", ["--corner", "tt",
                           "--at", f"temp={','.join(map(str, TEMPERATURES))}",
                           "--at", f"vdd={','.join(map(str, SUPPLIES))}"], jobs)
        for temperature in TEMPERATURES:
            for supply in SUPPLIES:
                found = run_figures(runs / f"tt_temp_{float(temperature)}_vdd_{supply}", LEAKAGE)
                rows.append({"pattern": pattern, "temp_c": temperature, "vdd_v": supply, **found})
    write_csv("leakage.csv", rows, "bench leakage (tools/leakage_array.py per pattern), corner tt, schematic cells")


def standby_deck(clock, out):
    words = mb.read_pattern(ROOT / "tests" / "cases" / "zeros87.txt")
    start = {address: words[address] for address in range(mb.WORDS)}

    def control(opens):
        begin, end = STANDBY_WINDOW
        lines = ["let total = 0"]
        for name, part in mb.SUPPLIES:
            lines += [f"meas tran current_{part} avg i({name}) from={begin}n to={end}n",
                      f"let standby_{part}_ua = -current_{part} * 1e6", f'echo "standby_{part}_ua = $&standby_{part}_ua"',
                      f"let total = total + standby_{part}_ua"]
        return lines + ['echo "standby_macro_ua = $&total"']

    text, _ = mb.deck(f"standby: the macro idle, clock {clock}", [], start, control, STANDBY_WINDOW[1], ["vdd"], gates=True)
    if clock == "stopped":
        lines = text.splitlines()
        index = next(number for number, line in enumerate(lines) if line.startswith("v_clk "))
        lines[index] = "v_clk clk_src 0 0"
        text = "\n".join(lines) + "\n"
    out.write_text(text)


def standby(jobs):
    rows = []
    for number, clock in enumerate(("running", "stopped"), 1):
        print(f"make sweeps: standby {number} of 2, clock {clock}", flush=True)
        folder = WORK / "standby" / clock
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "macro_pattern.sp"
        standby_deck(clock, deck)
        runs = signoff_sim(CONFIG, "macro_pattern", folder / "runs",
                           ["--corner", "tt", "-D", f"stimulus={folder.relative_to(ROOT)}",
                            "--at", f"temp={','.join(map(str, TEMPERATURES))}",
                            "--at", f"vdd={','.join(map(str, SUPPLIES))}"], jobs)
        for temperature in TEMPERATURES:
            for supply in SUPPLIES:
                found = run_figures(runs / f"tt_temp_{float(temperature)}_vdd_{supply}", STANDBY)
                rows.append({"clock": clock, "temp_c": temperature, "vdd_v": supply, **found})
    write_csv("standby.csv", rows, "the macro idle (bench macro_pattern with the deck of tools/sweeps.py standby), "
              "corner tt, extracted column, sequencer as the kit's gates; clock at 400 MHz or stopped low")


def write_csv(name, rows, about):
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / name
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by tools/sweeps.py (make sweeps) at commit {commit()}: {about}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"make sweeps: wrote {path.relative_to(ROOT)} ({len(rows)} rows)", flush=True)


def main(argv):
    sweeps = {"leakage": leakage, "standby": standby}
    if len(argv) not in (2, 3) or argv[1] not in sweeps:
        raise SystemExit(__doc__)
    jobs = int(argv[2]) if len(argv) == 3 else 2
    try:
        sweeps[argv[1]](jobs)
    except (SweepError, OSError, subprocess.CalledProcessError) as error:
        print(f"make sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
