#!/usr/bin/env python3
"""make sweeps: the long records that CI does not run, written to doc/sweeps/ as CSV.

Usage: sweeps.py leakage|standby|access|power|yield|all [JOBS]

leakage: per-bit standby leakage of the Brevane cell and of both reference cells, and the cut against each, for
four patterns at -40, 25 and 85 C and 1.14, 1.2 and 1.26 V, tt process, on the schematic cells.
standby: the whole macro idle (bench macro_idle: CEN high after reset, zeros87 stored), each supply apart, with the
clock running at 100 MHz and then stopped low, at the same temperatures and supplies, extracted column, sequencer
as gates.
access: macro_access and macro_access_margin (access time and bitline split), tt, 1.14 to 1.26 V at 25 C and -40
and 85 C at 1.2 V.
power: macro_power (checkerboard reads, every DOUT changing), energy a read by supply and read power, on the same
grid in default mode and at 1.2 V and 25 C in margin mode.
yield: the read-failure yield of brv_macro_model at the worst 1.14 V corner, with the sense offset sigma and the
cell's read current spread measured at each corner.
"""

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import macro_bench as mb  # noqa: E402
from model_bench import MODEL_PARAMETERS  # noqa: E402
from oxide_skew import figures  # noqa: E402

OUT = ROOT / "doc" / "sweeps"
WORK = ROOT / "build" / "sweeps"
CONFIG = ROOT / "signoff" / "brevane.toml"
PATTERNS = ["zeros", "zeros87", "checkerboard", "ones"]
TEMPERATURES = [-40, 25, 85]
SUPPLIES = [1.14, 1.2, 1.26]
LEAKAGE = ["leak_asym_pa", "leak_lv_pa", "leak_plain_pa", "cut_pct", "cut_plain_pct"]
# the supply line at 25 C and the temperature line at 1.2 V, tt; signoff names each run after its conditions
SUPPLY_LINE = (["--at", "vdd=1.14,1.2,1.26"], [(25, supply, f"tt_vdd_{supply}") for supply in SUPPLIES])
TEMPERATURE_LINE = (["--at", "temp=-40,85", "--at", "vdd=1.2"],
                    [(temperature, 1.2, f"tt_temp_{float(temperature)}_vdd_1.2") for temperature in (-40, 85)])
NOMINAL = (["--at", "vdd=1.2"], [(25, 1.2, "tt_vdd_1.2")])
ACCESS_PLAN = [("default", SUPPLY_LINE), ("default", TEMPERATURE_LINE), ("margin", SUPPLY_LINE), ("margin", TEMPERATURE_LINE)]
# the margin mode's power is taken at nominal alone, to keep the sweeps within about 100 CPU minutes
POWER_PLAN = [("default", SUPPLY_LINE), ("default", TEMPERATURE_LINE), ("margin", NOMINAL)]
ACCESS = ["access_ns", "split_mv", "bitline_low_mv", "wl_off_after_sae_ns", "bit_errors"]
POWER = [f"energy_{part}_fj" for _, part in mb.SUPPLIES] + ["read_power_uw", "bit_errors"]
# the 1.14 V corners, where the read current is weakest; the offset sigma takes its 30 samples at the worst of them
YIELD_CORNERS = ["ss_cold", "sf_cold", "fs_hot"]
YIELD_SAMPLES = 30
SCREEN_SAMPLES = 10
YIELD_MACROS = 8000
YIELD_BATCH = 1000
CELLS = 4
MODEL_FIGURES = list(MODEL_PARAMETERS.values())


class SweepError(RuntimeError):
    pass


def commit():
    result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError("not a git checkout, so the run cannot be named")
    # doc/ holds the sweeps' own records and nothing they read, so only changes elsewhere mark the run
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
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
    # a bench's post prints its own figures into post.log
    if (folder / "post.log").is_file():
        found.update(figures((folder / "post.log").read_text()))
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


def standby(jobs):
    print("make sweeps: standby, the idle macro with the clock running and then stopped", flush=True)
    folder = WORK / "standby"
    folder.mkdir(parents=True, exist_ok=True)
    mb.idle_deck(ROOT / "tests" / "cases" / "zeros87.txt", folder / "macro_idle.sp")
    runs = signoff_sim(CONFIG, "macro_idle", folder / "runs",
                       ["--corner", "tt", "-D", f"stimulus={folder.relative_to(ROOT)}",
                        "--at", f"temp={','.join(map(str, TEMPERATURES))}",
                        "--at", f"vdd={','.join(map(str, SUPPLIES))}"], jobs)
    rows = []
    for temperature in TEMPERATURES:
        for supply in SUPPLIES:
            found = run_figures(runs / f"tt_temp_{float(temperature)}_vdd_{supply}", mb.IDLE_FIGURES)
            rows.append({"temp_c": temperature, "vdd_v": supply, **found})
    write_csv("standby.csv", rows, "the macro idle (bench macro_idle, tools/macro_bench.py idle), corner tt, extracted "
              "column, sequencer as the kit's gates; energy of one clock cycle at 100 MHz with CEN high, then the "
              "current with the clock stopped low")


def cpu_minutes():
    usage = os.times()
    return (usage.children_user + usage.children_system) / 60


def grid_sweep(name, benches, make_deck, plan, jobs):
    for step, (mode, (arguments, _)) in enumerate(plan, 1):
        folder = WORK / name / mode
        folder.mkdir(parents=True, exist_ok=True)
        make_deck(mode, folder)
        print(f"make sweeps: {name} {step} of {len(plan)}, {mode} mode, {' '.join(arguments[1::2])}, "
              f"{cpu_minutes():.1f} CPU min so far", flush=True)
        signoff_sim(CONFIG, benches[mode], folder / f"runs{step}", ["--corner", "tt", "-D", f"stimulus={folder.relative_to(ROOT)}",
                    *arguments], jobs)


def grid_rows(name, benches, figures_wanted, plan):
    """One row a point, from the run folders; a run that printed no figure keeps its reason."""
    rows = []
    for step, (mode, (_, points)) in enumerate(plan, 1):
        out = WORK / name / mode / f"runs{step}" / "spec" / benches[mode]
        for temperature, supply, run in points:
            try:
                found, failure = run_figures(out / run, figures_wanted), ""
            except SweepError as error:
                found, failure = {key: "" for key in figures_wanted}, str(error)
            rows.append({"mode": mode, "temp_c": temperature, "vdd_v": supply, **found, "failure": failure})
    return rows


ACCESS_BENCHES = {"default": "macro_access", "margin": "macro_access_margin"}


def access_deck(mode, folder):
    deck = folder / f"{ACCESS_BENCHES[mode]}.sp"
    mb.access_deck(deck, margin=int(mode == "margin"))
    if deck.with_suffix(".json").read_text() != (ROOT / "benches" / deck.with_suffix(".json").name).read_text():
        raise SweepError(f"the generated schedule differs from benches/{deck.with_suffix('.json').name}, which the post reads")


def access(jobs):
    start = cpu_minutes()
    grid_sweep("access", ACCESS_BENCHES, access_deck, ACCESS_PLAN, jobs)
    rows = grid_rows("access", ACCESS_BENCHES, ACCESS, ACCESS_PLAN)
    write_csv("access.csv", rows, f"benches macro_access and macro_access_margin (tools/macro_bench.py access and margin), "
              f"corner tt, extracted column, sequencer as the kit's gates; {cpu_minutes() - start:.0f} CPU min")


def power_deck(mode, folder):
    mb.power_deck(folder / "macro_power.sp", margin=int(mode == "margin"))


def power(jobs):
    start = cpu_minutes()
    benches = {"default": "macro_power", "margin": "macro_power"}
    grid_sweep("power", benches, power_deck, POWER_PLAN, jobs)
    rows = grid_rows("power", benches, POWER, POWER_PLAN)
    write_csv("power.csv", rows, f"bench macro_power (tools/macro_bench.py power: checkerboard reads stepping three or "
              f"four address bits, every DOUT changing), corner tt, extracted column, sequencer as the kit's gates; "
              f"{cpu_minutes() - start:.0f} CPU min")


def substitute(text, old, new, where):
    if text.count(old) != 1:
        raise SweepError(f"{where}: expected one '{old}'")
    return text.replace(old, new)


def yield_setup(folder):
    """A private config: signoff/brevane.toml with the read-current bench, whose deck each corner writes with its
    fitted C_BL, beside the project's benches."""
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "brevane.toml"
    deck = (folder / "read_current.sp").relative_to(ROOT)
    config.write_text(CONFIG.read_text() + f'\n[[bench]]\nname = "read_current"\ndeck = "{deck}"\n')
    return config


def command_figures(folder, names):
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            found = dict(figures((folder / name).read_text()))
            missing = [key for key in names if key not in found]
            if missing:
                raise SweepError(f"{folder / name}: no {', '.join(missing)}")
            return {key: float(found[key]) for key in names}
    raise SweepError(f"{folder}: no log")


def sample_figures(folder, corner, samples, names):
    """Each figure over the samples that printed it, and the samples that failed."""
    values, failed = {name: [] for name in names}, []
    for sample in range(1, samples + 1):
        try:
            found = run_figures(folder / f"{corner}_sample_{sample}", names)
        except SweepError:
            failed.append(sample)
            continue
        for name in names:
            values[name].append(found[name])
    return values, failed


def model_run(folder, parameters, macros, first_seed):
    (folder / "yield_parameters.svh").write_text(",\n".join(f".{name}({value:.6g})" for name, value in parameters.items()) + "\n")
    vvp = folder / "model_yield.vvp"
    sources = [str(ROOT / "rtl" / name) for name in ("brv_clock_gate.sv", "brv_sequencer.sv", "brv_macro_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-P", f"model_yield.INSTANCES={macros}",
                    "-P", f"model_yield.FIRST_SEED={first_seed}", "-o", str(vvp), *sources,
                    str(ROOT / "benches" / "model_yield.sv")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    found = dict(figures(result.stdout))
    names = ["macros", "bit_reads", "read_failures", "failing_macros", "sequence_errors", "developed_ns"]
    if result.returncode != 0 or any(name not in found for name in names):
        raise SweepError(f"model_yield: {result.stderr.strip()[-300:] or 'no figures'}")
    return {name: float(found[name]) for name in names}


def normal_tail(margin):
    return 0.5 * math.erfc(margin / math.sqrt(2))


def transistor_split(corner, jobs):
    """The split at SAE and access time of the transistor macro at the corner, beside the model's."""
    out = signoff_sim(CONFIG, "macro_access", WORK / "yield" / f"access_{corner}", ["--corner", corner, "--at", "vdd=1.14"], jobs)
    return run_figures(out / f"{corner}_vdd_1.14", ["split_mv", "access_ns"])


def read_yield(jobs):
    start = cpu_minutes()
    folder = WORK / "yield"
    config = yield_setup(folder)
    names = [f"read{value}_{cell}_ua" for value in (0, 1) for cell in range(1, CELLS + 1)]
    corners = ",".join(YIELD_CORNERS)

    print(f"make sweeps: yield 1 of 6, model fit at {corners}, {cpu_minutes():.1f} CPU min so far", flush=True)
    out = signoff_sim(config, "model", folder / "model", ["--corner", corners, "--at", "vdd=1.14"], jobs)
    fits = {corner: command_figures(out / f"{corner}_vdd_1.14", MODEL_FIGURES) for corner in YIELD_CORNERS}

    print(f"make sweeps: yield 2 of 6, cell read current at {corners}, {YIELD_SAMPLES} samples, "
          f"{cpu_minutes():.1f} CPU min so far", flush=True)
    rows = []
    for corner in YIELD_CORNERS:
        deck = substitute((ROOT / "benches" / "read_current.sp").read_text(), ".param c_bl_ff=65",
                          f".param c_bl_ff={fits[corner]['c_bl_ff']:.4g}", "benches/read_current.sp")
        (folder / "read_current.sp").write_text(deck)
        out = signoff_sim(config, "read_current", folder / f"current_{corner}", ["--corner", corner, "--samples", str(YIELD_SAMPLES)], jobs)
        values, failed = sample_figures(out, corner, YIELD_SAMPLES, names)
        for value in (0, 1):
            draws = np.array([number for name in names if name.startswith(f"read{value}_") for number in values[name]])
            rows.append({"corner": corner, "figure": f"read{value}_ua", "draws": len(draws), "mean": draws.mean(),
                         "sigma": draws.std(ddof=1), "sigma_pct": 100 * draws.std(ddof=1) / draws.mean(),
                         "failed_samples": " ".join(map(str, failed))})
    currents = {(row["corner"], row["figure"]): row for row in rows}

    print(f"make sweeps: yield 3 of 6, sense offset at {corners}, {YIELD_SAMPLES} samples at ss_cold and "
          f"{SCREEN_SAMPLES} elsewhere, {cpu_minutes():.1f} CPU min so far", flush=True)
    offsets = {}
    for corner in YIELD_CORNERS:
        samples = YIELD_SAMPLES if corner == "ss_cold" else SCREEN_SAMPLES
        out = signoff_sim(config, "sense_offset", folder / f"offset_{corner}", ["--corner", corner, "--samples", str(samples)], jobs)
        values, failed = sample_figures(out, corner, samples, ["offset_mv"])
        draws = np.array(values["offset_mv"])
        if len(draws) < 2:
            raise SweepError(f"sense_offset at {corner}: {len(failed)} of {samples} samples failed")
        offsets[corner] = draws
        rows.append({"corner": corner, "figure": "offset_mv", "draws": len(draws), "mean": draws.mean(),
                     "sigma": draws.std(ddof=1), "sigma_pct": "", "failed_samples": " ".join(map(str, failed))})

    # the split at SAE of the fitted model, and its margin over the offset and the split's own spread
    print(f"make sweeps: yield 4 of 6, split over sigma, {cpu_minutes():.1f} CPU min so far", flush=True)
    margins = {}
    for corner in YIELD_CORNERS:
        fit = fits[corner]
        parameters = {name: fit[key] for name, key in MODEL_PARAMETERS.items()}
        developed = model_run(folder, {**parameters, "OFFSET_SIGMA_MV": 0.0}, 1, 1)["developed_ns"]
        sigma = offsets[corner].std(ddof=1)
        for value in (0, 1):
            split = 1000 * fit[f"read{value}_ua"] * developed / fit["c_bl_ff"]
            spread = split * currents[(corner, f"read{value}_ua")]["sigma_pct"] / 100
            total = math.hypot(sigma, spread)
            # a stored 1 needs the split above the offset, a stored 0 below its negative
            margin = (split - fit["offset_mean_mv"] if value else split + fit["offset_mean_mv"]) / total
            margins[(corner, value)] = (split, spread, total, margin)
            rows.append({"corner": corner, "figure": f"split{value}_mv", "draws": "", "mean": split, "sigma": total,
                         "sigma_pct": "", "failed_samples": ""})
            rows.append({"corner": corner, "figure": f"margin{value}_sigma", "draws": "", "mean": margin, "sigma": "",
                         "sigma_pct": "", "failed_samples": ""})
    worst = min(YIELD_CORNERS, key=lambda corner: min(margins[(corner, 0)][3], margins[(corner, 1)][3]))

    print(f"make sweeps: yield 5 of 6, the transistor macro's split at {worst}, {cpu_minutes():.1f} CPU min so far", flush=True)
    found = transistor_split(worst, jobs)
    rows.append({"corner": worst, "figure": "split_transistor_mv", "draws": "", "mean": found["split_mv"], "sigma": "",
                 "sigma_pct": "", "failed_samples": ""})

    print(f"make sweeps: yield 6 of 6, {YIELD_MACROS} model macros at {worst}, {cpu_minutes():.1f} CPU min so far", flush=True)
    fit = fits[worst]
    parameters = {name: fit[key] for name, key in MODEL_PARAMETERS.items()}
    parameters["OFFSET_SIGMA_MV"] = offsets[worst].std(ddof=1)
    for value in (0, 1):
        parameters[f"READ{value}_SIGMA_UA"] = fit[f"read{value}_ua"] * currents[(worst, f"read{value}_ua")]["sigma_pct"] / 100
    totals = {"macros": 0, "bit_reads": 0, "read_failures": 0, "failing_macros": 0, "sequence_errors": 0}
    for first in range(1, YIELD_MACROS + 1, YIELD_BATCH):
        found = model_run(folder, parameters, YIELD_BATCH, first)
        for key in totals:
            totals[key] += int(found[key])
    if totals["sequence_errors"]:
        raise SweepError(f"the yield run saw {totals['sequence_errors']} sequence errors")
    per_bit = sum(normal_tail(margins[(worst, value)][3]) for value in (0, 1)) / 2
    columns = totals["macros"] * mb.BITS
    trials = [("bit_reads", totals["bit_reads"], totals["read_failures"]), ("columns", columns, ""),
              ("macros", totals["macros"], totals["failing_macros"])]
    for unit, count, failures in trials:
        rows.append({"corner": worst, "figure": f"trials_{unit}", "draws": count, "mean": failures,
                     "sigma": 3 / count, "sigma_pct": "", "failed_samples": ""})
    rows.append({"corner": worst, "figure": "analytic_failure_per_bit_read", "draws": "", "mean": per_bit, "sigma": "",
                 "sigma_pct": "", "failed_samples": ""})
    rows.append({"corner": worst, "figure": "analytic_failure_per_macro", "draws": "", "mean": min(1.0, mb.WORDS * mb.BITS * 2 * per_bit),
                 "sigma": "", "sigma_pct": "", "failed_samples": ""})
    write_csv("yield.csv", rows, f"read-failure yield of rtl/brv_macro_model.sv (benches/model_yield.sv, Icarus, seeds 1 to "
              f"{YIELD_MACROS}) at the worst 1.14 V corner, fitted by bench model, offset sigma from sense_offset, "
              f"read current spread from benches/read_current.sp; in trials rows draws is the "
              f"count, mean the failures and sigma the 95 % bound 3/N on zero failures; {cpu_minutes() - start:.0f} CPU min")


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
    sweeps = {"leakage": leakage, "standby": standby, "access": access, "power": power, "yield": read_yield}
    if len(argv) not in (2, 3) or argv[1] not in [*sweeps, "all"]:
        raise SystemExit(__doc__)
    jobs = int(argv[2]) if len(argv) == 3 else 2
    try:
        for name in sweeps if argv[1] == "all" else [argv[1]]:
            sweeps[name](jobs)
    except (SweepError, OSError, subprocess.CalledProcessError) as error:
        print(f"make sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
