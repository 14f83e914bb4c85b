#!/usr/bin/env python3
"""Type out the butterfly files of tests/test_snm.py in the format that benches/snm.sp writes."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.2
POINTS = 121


def step(threshold):
    return lambda x: np.where(x < threshold, VDD, 0.0)


def write(path, forced, recorded, curve, points=POINTS, span=VDD):
    sweep = np.linspace(0.0, span, points)
    lines = [f" v-sweep v(xcell.{forced}) v(xcell.{recorded}) v(vdd)"]
    lines += [f" {x:.8e} {x:.8e} {y:.8e} {VDD:.8e}" for x, y in zip(sweep, curve(sweep))]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    # B-side trips at 0.4 V, A-side at 0.5 V: stored 0 holds 400 mV, stored 1 holds 500 mV
    write(HERE / "snm_unequal" / "snm_force_a.dat", "a", "b", step(0.4))
    write(HERE / "snm_unequal" / "snm_force_b.dat", "b", "a", step(0.5))

    # the same two inverters traded between the sides
    write(HERE / "snm_swapped" / "snm_force_a.dat", "a", "b", step(0.5))
    write(HERE / "snm_swapped" / "snm_force_b.dat", "b", "a", step(0.4))

    # a sweep that stopped at 0.8 V
    write(HERE / "snm_truncated" / "snm_force_a.dat", "a", "b", step(0.4), points=81, span=0.8)
    write(HERE / "snm_truncated" / "snm_force_b.dat", "b", "a", step(0.5))

    # a line that lost a field and one that is not a number
    write(HERE / "snm_garbled" / "snm_force_a.dat", "a", "b", step(0.4))
    write(HERE / "snm_garbled" / "snm_force_b.dat", "b", "a", step(0.5))
    garbled = HERE / "snm_garbled" / "snm_force_b.dat"
    lines = garbled.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:3])
    lines[80] = lines[80].replace("e-01", "e-O1", 1)
    garbled.write_text("\n".join(lines) + "\n")

    # node A not held by the forcing source
    write(HERE / "snm_unforced" / "snm_force_a.dat", "a", "b", step(0.4))
    write(HERE / "snm_unforced" / "snm_force_b.dat", "b", "a", step(0.5))
    unforced = HERE / "snm_unforced" / "snm_force_a.dat"
    lines = unforced.read_text().splitlines()
    fields = lines[100].split()
    fields[1] = f"{float(fields[1]) - 0.05:.8e}"
    lines[100] = " " + " ".join(fields)
    unforced.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
