#!/usr/bin/env python3
"""The datasheet's curves and its table of sign-off rows.

Usage:
  plots.py rows [--markdown] [--run TEXT] [--out FILE] [--signoff FOLDER]
  plots.py butterfly RUN_FOLDER [--samples FOLDER] [--run TEXT] [--out FILE]
  plots.py read RUN_FOLDER [--schedule FILE] [--run TEXT] [--out FILE]
  plots.py offset BENCH_FOLDER [--run TEXT] [--out FILE]
  plots.py leakage [CSV] [--out FILE]
  plots.py standby [CSV] [--out FILE]
  plots.py access [CSV] [--out FILE]
  plots.py area [--gds FILE] [--synth FILE]
"""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tools"))

import macro_bench  # noqa: E402
from brevane import access as access_waves  # noqa: E402
from brevane import snm  # noqa: E402
from brevane.waves import WaveError, crossings, read_wrdata  # noqa: E402
# a run is named by its commit as make sweeps names it: a change outside doc/ marks it
from sweeps import SweepError, commit  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
SWEEPS = ROOT / "doc" / "sweeps"
CONFIGS = [ROOT / "signoff" / "brevane.toml", ROOT / "signoff" / "brv_column.toml"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PlotError(RuntimeError):
    pass


def run_folder_label(folder):
    """'BENCH at CORNER' from a signoff run folder (.../spec/BENCH/CORNER)."""
    folder = Path(folder).resolve()
    if folder.parent.parent.name != "spec":
        raise PlotError(f"{folder}: not a signoff run folder (.../spec/BENCH/CORNER)")
    return f"{folder.parent.name} at {folder.name}"


def save(figure, out, caption):
    width, height = figure.get_size_inches()
    lines = textwrap.wrap(caption, int(width * 17))
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, (0.04 + 0.11 * len(lines)) / height, 1, 1))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110)
    pyplot().close(figure)
    print(f"{out}: {caption}")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# sweeps CSV

def read_sweep_csv(path, columns, text_columns=()):
    """Rows of a doc/sweeps CSV as dicts, and the run that its first comment line names."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not body:
        raise PlotError(f"{path}: no header")
    reader = csv.DictReader(body)
    missing = [name for name in columns if name not in (reader.fieldnames or [])]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or any(value is None for value in row.values()):
            raise PlotError(f"{path}: row {number} has {len(body[number - 1].split(','))} fields")
        parsed = {}
        for name in columns:
            if name in text_columns:
                parsed[name] = row[name]
                continue
            try:
                parsed[name] = float(row[name])
            except ValueError:
                raise PlotError(f"{path}: row {number}: {name} is not a number ({row[name]!r})") from None
            if not math.isfinite(parsed[name]):
                raise PlotError(f"{path}: row {number}: {name} is not finite")
        rows.append(parsed)
    if not rows:
        raise PlotError(f"{path}: no data rows")
    if not comments:
        raise PlotError(f"{path}: no comment line naming its run")
    run = comments[0].lstrip("# ").removeprefix("written by ")
    return rows, run


def series(rows, key, x, y, **match):
    chosen = [row for row in rows if all(row[name] == value for name, value in match.items())]
    groups = {}
    for row in chosen:
        groups.setdefault(row[key], []).append((row[x], row[y]))
    return {name: np.array(sorted(points)).T for name, points in groups.items()}


LEAKAGE = ["pattern", "temp_c", "vdd_v", "leak_asym_pa", "leak_lv_pa", "leak_plain_pa", "cut_pct", "cut_plain_pct"]
STANDBY = ["temp_c", "vdd_v"] + macro_bench.IDLE_FIGURES
ACCESS = ["mode", "temp_c", "vdd_v", "access_ns", "split_mv"]
POWER = ["mode", "temp_c", "vdd_v", "read_power_uw"]


def plot_leakage(path, out):
    rows, run = read_sweep_csv(path, LEAKAGE, text_columns={"pattern"})
    vdd = max(row["vdd_v"] for row in rows)
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.4, 3.6))
    for pattern, (temp, leak) in series(rows, "pattern", "temp_c", "leak_asym_pa", vdd_v=vdd).items():
        line, = left.semilogy(temp, leak, "o-", label=f"{pattern}")
        cut = series(rows, "pattern", "temp_c", "cut_plain_pct", vdd_v=vdd)[pattern]
        right.plot(cut[0], cut[1], "o-", color=line.get_color(), label=f"{pattern}")
    for name, style, label in (("leak_lv_pa", "k--", "all-sg13_lv cell, zeros87"),
                               ("leak_plain_pa", "k:", "plain 6T cell, zeros87")):
        temp, leak = series(rows, "pattern", "temp_c", name, vdd_v=vdd)["zeros87"]
        left.semilogy(temp, leak, style, label=label)
    left.set(xlabel="temperature (C)", ylabel="per-bit leakage (pA)", title=f"standby leakage at {vdd:g} V")
    right.set(xlabel="temperature (C)", ylabel="cut against the plain 6T cell (%)", title=f"leakage cut at {vdd:g} V")
    left.legend(fontsize=7)
    right.legend(fontsize=7)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    save(figure, out, run)


def plot_standby(path, out):
    rows, run = read_sweep_csv(path, STANDBY)
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(9.0, 3.6))
    for vdd, (temp, power) in series(rows, "vdd_v", "temp_c", "idle_running_uw").items():
        left.plot(temp, power, "o-", label=f"{vdd:g} V")
    for vdd, (temp, current) in series(rows, "vdd_v", "temp_c", "idle_stopped_na").items():
        right.semilogy(temp, current, "s--", label=f"{vdd:g} V")
    left.set(xlabel="temperature (C)", ylabel="idle power, CLK at 100 MHz (uW)", title="CEN high, CLK running")
    right.set(xlabel="temperature (C)", ylabel="idle current (nA)", title="CEN high, CLK stopped")
    for axes in (left, right):
        axes.grid(alpha=0.3, which="both")
        axes.legend(fontsize=7)
    save(figure, out, run)


def plot_access(path, power_path, out):
    """Access time and split against supply from the access record, read power from the power record."""
    rows, run = read_sweep_csv(path, ACCESS, text_columns={"mode"})
    power_rows, power_run = read_sweep_csv(power_path, POWER, text_columns={"mode"})
    plt = pyplot()
    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(10.0, 3.4))
    # one colour a mode and temperature in all three panels
    groups = sorted({(row["mode"], row["temp_c"]) for row in rows + power_rows})
    colours = {group: f"C{index}" for index, group in enumerate(groups)}
    for axes, found, name in ((left, rows, "access_ns"), (middle, rows, "split_mv"), (right, power_rows, "read_power_uw")):
        for mode in sorted({row["mode"] for row in found}):
            for temp, (vdd, value) in sorted(series(found, "temp_c", "vdd_v", name, mode=mode).items()):
                axes.plot(vdd, value, "o-", color=colours[(mode, temp)], label=f"{mode}, {temp:g} C")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    # the specification's limits on the default-mode figures: 4 ns, 60 mV, 500 uW
    for axes, limit in ((left, 4.0), (middle, 60.0), (right, 500.0)):
        axes.axhline(limit, color="0.3", linestyle=":", linewidth=1)
    left.set(xlabel="supply (V)", ylabel="access time (ns)")
    middle.set(xlabel="supply (V)", ylabel="bitline split at SAE (mV)")
    right.set(xlabel="supply (V)", ylabel="read power at 100 MHz (uW)")
    save(figure, out, f"access and split: {run}; read power: {power_run}")


# butterfly

def lobe_squares(a_forced, b_of_a, b_forced, a_of_b):
    """The largest square of each lobe as (x, y, side) in volts, (stored 0, stored 1), by the construction of brevane.snm."""
    offsets, a_on_f, a_on_g, b_on_g, side = snm.diagonals(a_forced, b_of_a, b_forced, a_of_b)
    split = snm.metastable_offset(offsets, side)
    if split is None:
        raise PlotError("the butterfly has one lobe, so no square is drawn")
    upper = np.flatnonzero(offsets > split)
    lower = np.flatnonzero(offsets <= split)
    zero = upper[np.argmax(side[upper])]
    one = lower[np.argmax(-side[lower])]
    squares = []
    for index in (zero, one):
        width = abs(side[index])
        squares.append((min(a_on_f[index], a_on_g[index]), b_on_g[index] - (width if side[index] < 0 else 0), width))
    return squares


def plot_butterfly(folder, out, samples=None, run=None):
    folder = Path(folder)
    a_forced, b_of_a = snm.read_sweep(folder / snm.FORCE_A, "a", "b")
    b_forced, a_of_b = snm.read_sweep(folder / snm.FORCE_B, "b", "a")
    snm0, snm1 = snm.lobes(a_forced, b_of_a, b_forced, a_of_b)
    squares = lobe_squares(a_forced, b_of_a, b_forced, a_of_b)
    plt = pyplot()
    from matplotlib.patches import Rectangle
    figure, axes = plt.subplots(figsize=(4.6, 4.8))
    drawn = 0
    for sample in sorted(Path(samples).glob(f"{folder.name}_sample_*")) if samples else []:
        sa, sb = snm.read_sweep(sample / snm.FORCE_A, "a", "b")
        tb, ta = snm.read_sweep(sample / snm.FORCE_B, "b", "a")
        axes.plot(sa, sb, color="0.8", lw=0.6)
        axes.plot(ta, tb, color="0.8", lw=0.6)
        drawn += 1
    if samples and not drawn:
        raise PlotError(f"{samples}: no {folder.name}_sample_* folder")
    axes.plot(a_forced, b_of_a, "C0", label="B against forced A")
    axes.plot(a_of_b, b_forced, "C1", label="A against forced B")
    for (x, y, width), value, name in zip(squares, (snm0, snm1), ("stored 0", "stored 1")):
        axes.add_patch(Rectangle((x, y), width, width, fill=False, ls="--", color="C3"))
        axes.annotate(f"{name}\n{value * 1e3:.1f} mV", (x + width / 2, y + width / 2), ha="center", va="center", fontsize=8)
    axes.set(xlabel="node A (V)", ylabel="node B (V)", aspect="equal", title=f"read butterfly, nominal cell at {folder.name}")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    label = run or f"{run_folder_label(folder)}, signoff sim at commit {commit()}"
    if drawn:
        label += f"; grey: {drawn} mismatch samples of {run_folder_label(Path(samples) / folder.name)}"
    save(figure, out, label)
    return snm0, snm1


# one read of macro_access

def worst_read(waves, reads, half):
    """The read with the slowest DOUT bit, as (index, access_ns, bit)."""
    # the whole run first, which fails on any bit that reads back wrong, so a read alone can only
    # fail for changing no bit
    access_waves.access_times(waves, reads, half)
    worst = None
    for index, read in enumerate(reads):
        try:
            slowest = max(access_waves.access_times(waves, [read], half))
        except WaveError:
            continue
        if worst is None or slowest[0] > worst[1]:
            worst = (index, slowest[0], slowest[2])
    return worst


def plot_read(folder, out, schedule_path, run=None):
    folder = Path(folder)
    schedule = json.loads(Path(schedule_path).read_text())
    waves = read_wrdata(folder / "access.txt", schedule["vectors"])
    reads = schedule["reads"]
    half = float(np.median(waves["vdd"])) / 2
    index, access_ns, bit = worst_read(waves, reads, half)
    read = reads[index]
    split = access_waves.bitline_splits(waves, reads, half)[index * access_waves.BITS + bit]
    time = waves["time"] * 1e9
    start, stop = read["open_ns"] - 0.5, read["open_ns"] + 5.0
    window = (time >= start) & (time <= stop)
    t = time[window] - read["open_ns"]
    stored = read["value"] >> bit & 1
    plt = pyplot()
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 6.0))
    top.plot(t, waves["clk"][window], "0.5", label="CLK")
    top.plot(t, waves[f"xmacro.wl{read['address']}"][window], "C0", label=f"WL{read['address']}")
    top.plot(t, waves["xmacro.sae"][window], "C3", label="SAE")
    middle.plot(t, waves[f"xmacro.xcol{bit}.bl"][window], "C0", label=f"BL{bit}")
    middle.plot(t, waves[f"xmacro.xcol{bit}.blb"][window], "C1", label=f"BLB{bit}")
    bottom.plot(t, waves[f"dout{bit}"][window], "C2", label=f"DOUT{bit}")
    sense_ns = split[0] * 1e9 - read["open_ns"]
    for axes in (top, middle, bottom):
        axes.axvline(sense_ns, color="C3", lw=0.6, ls=":")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="center right")
        axes.set_ylabel("V")
    middle.annotate(f"split at SAE {split[2] * 1e3:.1f} mV", (sense_ns, float(np.min(waves[f'xmacro.xcol{bit}.bl'][window]))),
                    xytext=(8, 8), textcoords="offset points", fontsize=8)
    edge = crossings(time, waves["clk"], half, start=read["open_ns"] - 0.1, stop=read["open_ns"] + 0.5)[0]
    bottom.annotate(f"access {access_ns:.3f} ns from CLK", (edge - read["open_ns"] + access_ns, half),
                    xytext=(8, -14), textcoords="offset points", fontsize=8)
    bottom.set_xlabel(f"time from the access edge (ns), read of word {read['address']}, column {bit} holds {stored}")
    top.set_title("slowest read of the run")
    save(figure, out, run or f"{run_folder_label(folder)}, signoff sim at commit {commit()}")
    return read["address"], bit, access_ns, split[2]


# sense offset samples

def offset_samples(folder):
    """offset_mv of every sample run of a sense_offset bench folder (.../spec/sense_offset), by sample number."""
    folder = Path(folder)
    runs = sorted(folder.glob("*_sample_*"), key=lambda path: int(path.name.rpartition("_")[2]))
    if not runs:
        raise PlotError(f"{folder}: no sample runs")
    corners = {path.name.rpartition("_sample_")[0] for path in runs}
    if len(corners) != 1:
        raise PlotError(f"{folder}: samples of more than one corner ({', '.join(sorted(corners))})")
    values = []
    for path in runs:
        log = path / "run.log"
        if not log.is_file():
            raise PlotError(f"{log}: missing")
        found = [match.group(2) for match in map(FIGURE.match, log.read_text().splitlines()) if match and match.group(1) == "offset_mv"]
        if len(found) != 1:
            raise PlotError(f"{log}: {len(found)} offset_mv lines, expected 1")
        try:
            value = float(found[0])
        except ValueError:
            raise PlotError(f"{log}: offset_mv is not a number ({found[0]!r})") from None
        if not math.isfinite(value):
            raise PlotError(f"{log}: offset_mv is not finite")
        values.append(value)
    if len(values) < 2:
        raise PlotError(f"{folder}: one sample, so no spread")
    return corners.pop(), np.array(values)


def plot_offset(folder, out, run=None):
    corner, values = offset_samples(folder)
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    counts, _, _ = axes.hist(values, bins=12, color="C0", alpha=0.8)
    axes.set_ylim(0, 1.4 * counts.max())
    axes.axvline(mean, color="C3", lw=0.8, label=f"mean {mean:.2f} mV")
    axes.axvline(mean - 3 * sigma, color="C3", ls="--", lw=0.8, label=f"mean and 3 sigma, sigma {sigma:.2f} mV")
    axes.axvline(mean + 3 * sigma, color="C3", ls="--", lw=0.8)
    axes.legend(fontsize=7, loc="upper left")
    axes.set(xlabel="input offset at the bitlines (mV)", ylabel="samples",
             title=f"sense path offset, {len(values)} samples at {corner}")
    axes.grid(alpha=0.3)
    bench = Path(folder).resolve().name
    save(figure, out, run or f"{bench} at {corner}, signoff sim at commit {commit()}")
    return mean, sigma


# rows table

def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    try:
        own = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    included = {}
    if "include" in own:
        include = ROOT / own["include"]
        if not include.is_file():
            raise PlotError(f"{path}: its include {include} is missing")
        try:
            included = tomllib.loads(include.read_text())
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{include}: {error}") from None
    config = {"name": own.get("name", path.stem), "own": own, "included": included}
    config["bench"] = {bench["name"]: bench for part in (included, own) for bench in part.get("bench", [])}
    config["rows"] = [dict(row, specification=True) for row in included.get("spec", [])]
    config["rows"] += [dict(row, specification=False) for row in own.get("spec", [])]
    config["drawn"] = {cell["name"] for cell in own.get("cell", []) if "layout" in cell}
    if "layout" in own.get("library", {}):
        config["drawn"] |= set(own["library"].get("cells", []))
    return config


COMMAND_SOURCES = {"model": "model and extracted column", "sequencer": "RTL", "flow": "routed gates"}


def bench_source(config, name):
    """Whether a bench's figures come from the model, the RTL, the schematic or the extracted column."""
    bench = config["bench"].get(name)
    if bench is None:
        raise PlotError(f"{config['name']}: no bench {name}")
    if "deck" in bench:
        deck = bench["deck"]
    elif name in COMMAND_SOURCES:
        return COMMAND_SOURCES[name]
    else:
        found = re.search(r"benches/\S+\.sp", bench.get("command", ""))
        if not found:
            raise PlotError(f"{config['name']}: bench {name} names no deck, so its source is not known")
        deck = found.group(0)
    for key, value in config["own"].get("vars", {}).items():
        deck = deck.replace(f"${key}", value)
    text = (ROOT / deck).read_text()
    holds = [cell for cell in sorted(config["drawn"]) if re.search(rf"\b{cell}\b", text)]
    if "brv_macro.spice" in text and "brv_column" in config["drawn"]:
        holds.append("brv_column")
    if "brv_column" in holds:
        return "extracted column"
    return "extracted" if holds else "schematic"


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing; signoff run writes it")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON ({error})") from None
    try:
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = spec.get("notes", [])
        figures = report["figures"]
    except (KeyError, TypeError) as error:
        raise PlotError(f"{path}: no {error} in its spec check") from None
    values = path.parent / "spec" / "values.csv"
    if not values.is_file():
        raise PlotError(f"{values}: missing beside the report")
    with values.open() as handle:
        table = list(csv.DictReader(handle))
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise PlotError(f"{values}: no row, where and value columns")
    return {"report": report, "items": items, "notes": notes, "figures": figures, "values": table}


def report_commit(report, path):
    """The commit whose files the report's inputs are, or an error naming the first that differs."""
    inputs = report["report"].get("inputs", {})
    if not inputs:
        raise PlotError(f"{path}: no inputs recorded, so its run cannot be named; pass --run")
    tracked = set(subprocess.run(["git", "-C", str(ROOT), "ls-files"], capture_output=True, text=True).stdout.split())
    for name, digest in sorted(inputs.items()):
        if name not in tracked:
            continue
        file = ROOT / name
        if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            raise PlotError(f"{path}: {name} has changed since the run, so its commit is not known; pass --run")
    return f"commit {commit()}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "max" in row:
        return f"at most {row['max']:g} {unit}"
    return f"at least {row['min']:g} {unit}"


def figure_text(value, unit):
    return f"{value:.4g} {unit}".strip()


def stretch_status(notes, name):
    for note in notes:
        found = re.match(rf"stretch row {re.escape(name)}, (met|missed)\b", note)
        if found:
            return found.group(1)
    return None


def table_rows(config, report, path):
    lines = []
    for row in config["rows"]:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        value = report["figures"].get(f"spec.{name}")
        if value is not None and not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise PlotError(f"{path}: figure of {name} is {value!r}")
        if row.get("stretch"):
            status = stretch_status(report["notes"], name)
            if status is None:
                raise PlotError(f"{path}: stretch row {name} has no verdict")
            status += " (stretch)"
        else:
            item = report["items"].get(name)
            if item is None:
                raise PlotError(f"{path}: no item for row {name}")
            if item["status"] == "pass":
                status = "met"
            elif item["status"] == "fail":
                status = "missed" if value is not None else "not measured"
                if "pending" in item:
                    status += " (open)"
            else:
                raise PlotError(f"{path}: row {name} has status {item['status']!r}")
        where = "-"
        if value is not None:
            entries = [entry for entry in report["values"] if entry["row"] == name]
            try:
                matches = [entry["where"] for entry in entries
                           if math.isclose(float(entry["value"]), value, rel_tol=1e-9, abs_tol=1e-12)]
            except (TypeError, ValueError):
                raise PlotError(f"{path}: spec/values.csv holds a value of {name} that is not a number") from None
            if not matches:
                raise PlotError(f"{path}: no value {value:g} of {name} in spec/values.csv")
            where = matches[0].replace("3sigma", "3 sigma")
            if len(entries) > 1 and len(matches) == len(entries):
                where = "every corner"
        lines.append({"name": name, "about": row.get("about", ""), "limit": limit_text(row),
                      "worst": figure_text(value, row.get("unit", "")) if value is not None else "-",
                      "where": where, "source": bench_source(config, bench), "bench": bench, "status": status,
                      "specification": row["specification"]})
    return lines


ENERGY_PARTS = {"array": "Array and write drivers (VDD)", "bitlines": "Bitlines, precharge supply (VDD_PRE)",
                "sense": "Sense amplifiers, 16 (VDD_SA)", "control": "Control lines and their drivers (VDD_CTRL)",
                "decoder": "Decoder and wordlines (VDD_DEC)", "sequencer": "Sequencer, synthesized gates"}
ACCESS_NS = 10.0


def read_energy(folder):
    """Energy of one read by supply (fJ) and the read power (uW) from a macro_power run folder."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise PlotError(f"{log}: missing")
    found = {match.group(1): match.group(2) for match in map(FIGURE.match, log.read_text().splitlines()) if match}
    names = [f"energy_{part}_fj" for _, part in macro_bench.SUPPLIES] + ["read_power_uw"]
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{log}: no {', '.join(missing)}")
    try:
        values = {name: float(found[name]) for name in names}
    except ValueError:
        raise PlotError(f"{log}: a read energy that is not a number") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise PlotError(f"{log}: a read energy that is not finite")
    energy = {part: values[f"energy_{part}_fj"] for _, part in macro_bench.SUPPLIES}
    # the parts must add up to the power that the bench prints, or the log is not of one run
    total = sum(energy.values())
    if not math.isclose(total, values["read_power_uw"] * ACCESS_NS, rel_tol=5e-3):
        raise PlotError(f"{log}: parts add up to {total:.1f} fJ, the power gives {values['read_power_uw'] * ACCESS_NS:.1f} fJ")
    return energy, values["read_power_uw"]


def energy_table(energy, power):
    rows = [[ENERGY_PARTS[part], f"{value:.0f} fJ", f"{value / ACCESS_NS:.1f} uW"] for part, value in energy.items()]
    rows.append(["Total", f"{sum(energy.values()):.0f} fJ", f"{power:.1f} uW"])
    return [["Part", "Energy a read", "Power at 100 MHz"]] + rows


HEAD = ["Row", "Limit", "Worst", "Corner", "Source", "Bench", "Status"]


def cells(line):
    return [f"``{line['name']}``: {line['about']}", line["limit"], line["worst"], line["where"], line["source"],
            line["bench"], line["status"]]


def rst_table(title, rows, widths=None):
    text = [f".. list-table:: {title}", "   :header-rows: 1"] + ([f"   :widths: {widths}"] if widths else []) + [""]
    for row in rows:
        text.append(f"   * - {row[0]}")
        text += [f"     - {cell}" for cell in row[1:]]
    return text + [""]


def markdown_table(rows):
    text = ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    for row in rows[1:]:
        text.append("| " + " | ".join(cell.replace("``", "`").replace("|", "\\|") for cell in row) + " |")
    return text


def rows_tables(configs, run=None, signoff=ROOT / "build" / "signoff"):
    """(report paths, run names, table lines) for each configuration."""
    found = []
    for config_path in configs:
        config = load_config(config_path)
        path = Path(signoff) / config["name"] / "report.json"
        report = read_report(path)
        if report["report"].get("name") != config["name"]:
            raise PlotError(f"{path}: a report of {report['report'].get('name')!r}, not of {config['name']}")
        found.append((path, run or report_commit(report, path), table_rows(config, report, path)))
    return found


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_rows(out, run=None, markdown=False, configs=CONFIGS, signoff=ROOT / "build" / "signoff"):
    found = rows_tables(configs, run, signoff)
    sources = ", ".join(f"{shown(path)} ({name})" for path, name, _ in found)
    lines = [line for _, _, table in found for line in table]
    specification = [HEAD] + [cells(line) for line in lines if line["specification"]]
    project = [HEAD] + [cells(line) for line in lines if not line["specification"]]
    energy = energy_table(*read_energy(Path(signoff) / load_config(configs[0])["name"] / "spec" / "macro_power" / "tt"))
    if markdown:
        text = [f"Generated by tools/plots.py rows --markdown from {sources}.", ""]
        text += markdown_table(specification) + [""] + markdown_table(project) + [""] + markdown_table(energy)
        print("\n".join(text))
        return
    widths = "40 12 12 16 10 10 10"
    text = [f".. generated by tools/plots.py rows from {sources}", ""]
    text += rst_table(f"Specification rows ({found[0][1]})", specification, widths)
    text += rst_table("Project rows, the same run", project, widths)
    text += [".. energy split", ""] + rst_table("Energy of a read at tt, macro_power of the same run", energy)
    Path(out).write_text("\n".join(text))
    print(f"{out}: {len(specification) - 1} rows of the specification, {len(project) - 1} of the project "
          f"and the read energy from {sources}")


# area

def channel_width(path):
    """Sum of the drawn channel widths (um) of a SPICE subcircuit's kit devices."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    total = 0.0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not re.match(r"^X\S*\s", line, re.I) or not re.search(r"\bsg13_(lv|hv)_(nmos|pmos)\b", line):
            continue
        width = re.search(r"\bw=([\d.]+)u\b", line)
        if not width:
            raise PlotError(f"{path}:{number}: a device with no width in um")
        total += float(width.group(1))
    if total == 0:
        raise PlotError(f"{path}: no kit transistor")
    return total


def cell_boxes(gds):
    import gdstk
    gds = Path(gds)
    if not gds.is_file():
        raise PlotError(f"{gds}: missing; make gds draws it")
    boxes = {}
    for cell in gdstk.read_gds(str(gds)).cells:
        (x0, y0), (x1, y1) = cell.bounding_box()
        boxes[cell.name] = (x1 - x0, y1 - y0)
    return boxes


def synth_area(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing; make flow writes it")
    found = re.findall(r"Chip area for module '\\?brv_sequencer':\s*([\d.]+)", path.read_text())
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} chip areas of brv_sequencer, expected 1")
    return float(found[0])


DRAWN_PERIPHERY = ["brv_precharge", "brv_write_driver", "brv_isolation", "brv_sense_amp"]


def macro_area(gds, synth):
    """Estimated macro area (um2): 16 drawn columns, the undrawn row and control periphery at the drawn
    periphery's area per um of channel width, and the sequencer's synthesized cells."""
    boxes = cell_boxes(gds)
    for name in ["brv_column", "brv_bitcell"] + DRAWN_PERIPHERY:
        if name not in boxes:
            raise PlotError(f"{gds}: no cell {name}")
    spice = ROOT / "spice"
    drawn_area = sum(boxes[name][0] * boxes[name][1] for name in DRAWN_PERIPHERY)
    density = drawn_area / sum(channel_width(spice / f"{name}.spice") for name in DRAWN_PERIPHERY)
    undrawn = {"brv_row_decoder": channel_width(spice / "brv_row_decoder.spice"),
               "brv_wl_driver x16": 16 * channel_width(spice / "brv_wl_driver.spice"),
               "brv_ctrl_driver": channel_width(spice / "brv_ctrl_driver.spice")}
    width, height = boxes["brv_column"]
    parts = {"array of 16 columns": 16 * width * height}
    parts.update({name: density * value for name, value in undrawn.items()})
    parts["brv_sequencer cells"] = synth_area(synth)
    return {"column": (width, height), "cell": boxes["brv_bitcell"], "density": density, "parts": parts,
            "total": sum(parts.values())}


def print_area(gds, synth):
    found = macro_area(gds, synth)
    width, height = found["column"]
    print(f"brv_bitcell box {found['cell'][0]:.2f} x {found['cell'][1]:.2f} um")
    print(f"brv_column {width:.2f} x {height:.2f} um, {width * height:.1f} um2")
    print(f"drawn periphery {found['density']:.2f} um2 per um of channel width")
    for name, value in found["parts"].items():
        print(f"{name}: {value:.0f} um2")
    print(f"macro estimate: {found['total']:.0f} um2")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/plots.py")
    commands = parser.add_subparsers(dest="command", required=True)
    rows = commands.add_parser("rows")
    rows.add_argument("--markdown", action="store_true")
    rows.add_argument("--out", default=str(ROOT / "doc" / "rows.rst"))
    rows.add_argument("--signoff", default=str(ROOT / "build" / "signoff"), help="the folder of NAME/report.json")
    butterfly = commands.add_parser("butterfly")
    butterfly.add_argument("folder")
    butterfly.add_argument("--samples")
    butterfly.add_argument("--out", default=str(PLOTS / "butterfly.png"))
    read = commands.add_parser("read")
    read.add_argument("folder")
    read.add_argument("--schedule", default=str(ROOT / "benches" / "macro_access.json"))
    read.add_argument("--out", default=str(PLOTS / "read.png"))
    offset = commands.add_parser("offset")
    offset.add_argument("folder")
    offset.add_argument("--out", default=str(PLOTS / "offset.png"))
    sweeps = {name: commands.add_parser(name) for name in ("leakage", "standby", "access")}
    for name, sweep in sweeps.items():
        sweep.add_argument("csv", nargs="?", default=str(SWEEPS / f"{name}.csv"))
        sweep.add_argument("--out", default=str(PLOTS / f"{name}.png"))
    sweeps["access"].add_argument("--power", default=str(SWEEPS / "power.csv"), help="the power record, for the read power")
    area = commands.add_parser("area")
    area.add_argument("--gds", default=str(ROOT / "build" / "layout" / "brv_column.gds"))
    area.add_argument("--synth", default=str(ROOT / "build" / "flow" / "reports" / "ihp-sg13g2" / "brv_sequencer" / "base" / "synth_stat.txt"))
    for command in (rows, butterfly, read, offset):
        command.add_argument("--run", help="names the run in the caption, in place of the commit found")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "rows":
            write_rows(arguments.out, arguments.run, arguments.markdown, signoff=arguments.signoff)
        elif arguments.command == "butterfly":
            plot_butterfly(arguments.folder, arguments.out, arguments.samples, arguments.run)
        elif arguments.command == "read":
            plot_read(arguments.folder, arguments.out, arguments.schedule, arguments.run)
        elif arguments.command == "offset":
            plot_offset(arguments.folder, arguments.out, arguments.run)
        elif arguments.command == "leakage":
            plot_leakage(arguments.csv, arguments.out)
        elif arguments.command == "standby":
            plot_standby(arguments.csv, arguments.out)
        elif arguments.command == "access":
            plot_access(arguments.csv, arguments.power, arguments.out)
        else:
            print_area(arguments.gds, arguments.synth)
    except (PlotError, SweepError, WaveError, snm.SweepError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
