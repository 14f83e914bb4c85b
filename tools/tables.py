#!/usr/bin/env python3
"""Write gm/ID, capacitance, FO4 and mismatch tables of sg13_lv and sg13_hv from ngspice sweeps.

Usage: tables.py OUT_FOLDER [CORNER ...]
"""

import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": ("tt", 1.20, 25),
    "ss_cold": ("ss", 1.14, -40),
    "ff_hot": ("ff", 1.26, 85),
    "sf_cold": ("sf", 1.14, -40),
    "fs_hot": ("fs", 1.14, 85),
}

# name, kit device, polarity, lengths in um
DEVICES = [
    ("lv_nmos", "sg13_lv_nmos", 1, (0.13, 0.30, 0.50)),
    ("lv_pmos", "sg13_lv_pmos", -1, (0.13, 0.30)),
    ("hv_nmos", "sg13_hv_nmos", 1, (0.45, 0.60)),
    ("hv_pmos", "sg13_hv_pmos", -1, (0.40, 0.45)),
]

MISMATCH_COUNT = 40


def kit_models(process, mismatch=False):
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    end = "_mismatch" if mismatch else ""
    return [f".lib {folder}/cornerMOSlv.lib mos_{process}{end}", f".lib {folder}/cornerMOShv.lib mos_{process}{end}"]


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def devices():
    for name, model, polarity, lengths in DEVICES:
        for length in lengths:
            yield f"{name}_{int(round(length * 1000))}", model, polarity, length


def sweep_deck(process, vdd, temp):
    """Drain current of 1 um wide devices against |VGS|, in saturation (|VDS| = vdd/2) and linear (0.1 V)."""
    lines = ["* device sweeps", *kit_models(process), f".temp {temp}", f".param vdd={vdd}",
             "vg g 0 0", "egn gn 0 g 0 -1"]
    vectors = []
    for tag, model, polarity, length in devices():
        gate = "g" if polarity > 0 else "gn"
        for region, vds in (("sat", vdd / 2), ("lin", 0.1)):
            drain = f"d_{tag}_{region}"
            lines.append(f"vd_{tag}_{region} {drain} 0 {polarity * vds}")
            lines.append(f"xm_{tag}_{region} {drain} {gate} 0 0 {model} w=1u l={length}u")
            vectors.append(f"i(vd_{tag}_{region})")
    lines += [".control", f"dc vg 0 {vdd} 0.02", f"wrdata sweep.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def capacitance_deck(process, vdd, temp):
    """Gate capacitance per um of width, device on (|VGS| = vdd, VDS = 0), from the gate's AC current."""
    lines = ["* gate capacitance", *kit_models(process), f".temp {temp}"]
    vectors = []
    for tag, model, polarity, length in devices():
        lines.append(f"vg_{tag} g_{tag} 0 dc {polarity * vdd} ac 1")
        lines.append(f"xm_{tag} 0 g_{tag} 0 0 {model} w=1u l={length}u")
        vectors.append(f"i(vg_{tag})")
    lines += [".control", "ac lin 1 1e6 1e6", f"wrdata capacitance.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def fo4_deck(process, vdd, temp):
    """FO4 inverter delay of lv (0.13 um) and hv (0.45/0.40 um) inverters, each a chain of 4 stages loaded 4x."""
    lines = ["* fo4 chains", *kit_models(process), f".temp {temp}", f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 0.2n 50p 50p 3n 6n)"]
    for kind, nl, pl, nw, pw in (("lv", 0.13, 0.13, 0.5, 1.0), ("hv", 0.45, 0.40, 0.6, 1.2)):
        model_n, model_p = f"sg13_{kind}_nmos", f"sg13_{kind}_pmos"
        previous = "in"
        for stage in range(4):
            node = f"{kind}{stage}"
            lines.append(f"xn_{node} {node} {previous} 0 0 {model_n} w={nw}u l={nl}u")
            lines.append(f"xp_{node} {node} {previous} vdd vdd {model_p} w={pw}u l={pl}u")
            for load in range(3):
                lines.append(f"xnl_{node}_{load} x_{node}_{load} {node} 0 0 {model_n} w={nw}u l={nl}u")
                lines.append(f"xpl_{node}_{load} x_{node}_{load} {node} vdd vdd {model_p} w={pw}u l={pl}u")
            previous = node
        # stage 2 sees stage 3 plus three copies: a fan-out of 4
        lines.append(f".meas tran fo4_{kind}_fall trig v({kind}1) val={vdd / 2} rise=1 targ v({kind}2) val={vdd / 2} fall=1")
        lines.append(f".meas tran fo4_{kind}_rise trig v({kind}1) val={vdd / 2} fall=1 targ v({kind}2) val={vdd / 2} rise=1")
    lines += [".tran 2p 6n", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_deck(process, vdd, temp):
    """Threshold spread of 1 um x 1 um devices: each instance draws its own mismatch."""
    lines = ["* mismatch", *kit_models(process, mismatch=True), ".option seed=7", f".temp {temp}",
             "vg g 0 0.8", "egn gn 0 g 0 -1"]
    vectors = []
    for name, model, polarity, _ in DEVICES:
        gate = "g" if polarity > 0 else "gn"
        for index in range(MISMATCH_COUNT):
            lines.append(f"vd_{name}_{index} d_{name}_{index} 0 {polarity * vdd / 2}")
            lines.append(f"xm_{name}_{index} d_{name}_{index} {gate} 0 0 {model} w=1u l=1u")
            vectors.append(f"i(vd_{name}_{index})")
    lines += [".control", "dc vg 0.79 0.81 0.01", f"wrdata mismatch.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stdout.lower().replace("error(s)", ""):
        raise SystemExit(f"ngspice failed on {folder / name}.sp, see {name}.log")
    return done.stdout


def columns(path, count):
    """wrdata writes a scale column before every vector; keep the first scale and the values."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: expected {2 * count} finite columns, found {data.shape[1]}")
    return data[:, 0], data[:, 1::2]


def build(corner, out):
    process, vdd, temp = CORNERS[corner]
    folder = Path("build/tables") / corner
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    rows = []

    text, vectors = sweep_deck(process, vdd, temp)
    run(folder, "sweep", text)
    vgs, currents = columns(folder / "sweep.txt", len(vectors))
    for index, (tag, _, _, length) in enumerate(devices()):
        saturation = np.abs(currents[:, 2 * index])
        linear = np.abs(currents[:, 2 * index + 1])
        gm_id = np.gradient(np.log(np.maximum(saturation, 1e-18)), vgs)
        for point, volts in enumerate(vgs):
            rows.append({"corner": corner, "device": tag.rsplit("_", 1)[0], "l_um": length, "vgs_v": round(volts, 3),
                         "id_sat_ua_per_um": saturation[point] * 1e6, "id_lin_ua_per_um": linear[point] * 1e6,
                         "gm_id_per_v": gm_id[point]})
    with open(out / f"gmid_{corner}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        handle.write(f"# generated by tools/tables.py (make tables): {corner}, {vdd} V, {temp} C, W = 1 um\n")
        writer.writeheader()
        writer.writerows({key: (f"{value:.5g}" if isinstance(value, float) else value) for key, value in row.items()} for row in rows)

    figures = []
    text, vectors = capacitance_deck(process, vdd, temp)
    run(folder, "capacitance", text)
    data = np.loadtxt(folder / "capacitance.txt", ndmin=2)
    if data.shape[1] < 3 * len(vectors):
        raise SystemExit(f"{folder}/capacitance.txt: expected {3 * len(vectors)} columns")
    for index, (tag, _, _, _) in enumerate(devices()):
        imaginary = data[0, 3 * index + 2]
        figures.append((f"cgg_{tag}_ff_per_um", abs(imaginary) / (2 * np.pi * 1e6) * 1e15))

    log = run(folder, "fo4", fo4_deck(process, vdd, temp))
    for kind in ("lv", "hv"):
        for edge in ("rise", "fall"):
            value = measure(log, f"fo4_{kind}_{edge}")
            figures.append((f"fo4_{kind}_{edge}_ps", value * 1e12))

    text, vectors = mismatch_deck(process, vdd, temp)
    run(folder, "mismatch", text)
    data = np.loadtxt(folder / "mismatch.txt", ndmin=2)
    if data.shape != (3, 2 * len(vectors)):
        raise SystemExit(f"{folder}/mismatch.txt: expected 3 points of {2 * len(vectors)} columns")
    currents = np.abs(data[:, 1::2])
    for number, (name, _, _, _) in enumerate(DEVICES):
        block = currents[:, number * MISMATCH_COUNT:(number + 1) * MISMATCH_COUNT]
        gm = (block[2] - block[0]) / 0.02
        shift = (block[1] - block[1].mean()) / gm
        figures.append((f"avt_{name}_mv_um", float(np.std(shift, ddof=1) * 1e3)))

    with open(out / f"figures_{corner}.csv", "w") as handle:
        handle.write(f"# generated by tools/tables.py (make tables): {corner}, {vdd} V, {temp} C\n")
        handle.write("figure,value\n")
        handle.writelines(f"{name},{value:.4g}\n" for name, value in figures)


def measure(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise SystemExit(f"measure {name} not found")


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for corner in argv[2:] or ["tt", "ss_cold"]:
        if corner not in CORNERS:
            raise SystemExit(f"unknown corner {corner}; one of {', '.join(CORNERS)}")
        build(corner, out)
        print(f"tables: {corner} written to {out}")


if __name__ == "__main__":
    main(sys.argv)
