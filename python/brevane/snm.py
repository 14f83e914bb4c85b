"""Read static noise margin from the butterfly that benches/snm.sp writes."""

import math
import sys
from pathlib import Path

import numpy as np

FORCE_A = "snm_force_a.dat"
FORCE_B = "snm_force_b.dat"
MIN_POINTS = 41
FORCE_TOLERANCE = 1e-3


class SweepError(ValueError):
    pass


def read_sweep(path, forced, recorded):
    """Return (forced, recorded) voltages of one half of the butterfly.

    The file is ngspice wrdata with wr_vecnames and wr_singlescale: a header line, then
    sweep, forced node, recorded node and supply on each line.
    """
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise SweepError(f"{path}: empty")

    header = lines[0].split()
    expected = ["v-sweep", f"v(xcell.{forced})", f"v(xcell.{recorded})", "v(vdd)"]
    if [name.lower() for name in header] != expected:
        raise SweepError(f"{path}: header {header}, expected {expected}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 4:
            raise SweepError(f"{path}:{number}: {len(fields)} fields, expected 4")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise SweepError(f"{path}: {len(rows)} points, expected at least {MIN_POINTS}")

    data = np.array(rows)
    sweep, forced_v, recorded_v, supply = data.T
    vdd = supply[0]
    step = vdd / (len(rows) - 1)

    # a truncated sweep stops short of the supply
    if not np.allclose(supply, vdd, atol=1e-6):
        raise SweepError(f"{path}: supply not constant")
    if abs(sweep[0]) > 1e-6 or abs(sweep[-1] - vdd) > 0.1 * step:
        raise SweepError(f"{path}: sweep {sweep[0]:g} to {sweep[-1]:g} V does not span 0 to {vdd:g} V")
    if not np.allclose(np.diff(sweep), step, rtol=0.01, atol=1e-9):
        raise SweepError(f"{path}: sweep steps are not uniform")

    # the forcing source must override the inner inverter
    if np.max(np.abs(forced_v - sweep)) > FORCE_TOLERANCE:
        raise SweepError(f"{path}: node {forced} does not follow the sweep")
    if np.min(recorded_v) < -0.1 * vdd or np.max(recorded_v) > 1.1 * vdd:
        raise SweepError(f"{path}: node {recorded} outside the rails")
    return forced_v, recorded_v


def diagonals(a_forced, b_of_a, b_forced, a_of_b):
    """Both curves cut by the lines B = A + c, as (c, A on f, A on g, B on g, side) on a grid of 4001 offsets.

    Curve f is B against forced A and curve g is A against forced B. The distance between the
    two cuts along each line is the diagonal of a square with one corner on each curve, whose
    side is A on f less A on g.
    """
    a_forced, b_of_a = np.asarray(a_forced, float), np.asarray(b_of_a, float)
    b_forced, a_of_b = np.asarray(b_forced, float), np.asarray(a_of_b, float)

    offset_f = b_of_a - a_forced
    offset_g = b_forced - a_of_b
    if np.any(np.diff(offset_f) >= 0) or np.any(np.diff(offset_g) <= 0):
        raise SweepError("a transfer curve rises faster than the 45 degree line")

    low = max(offset_f.min(), offset_g.min())
    high = min(offset_f.max(), offset_g.max())
    offsets = np.linspace(low, high, 4001)
    a_on_f = np.interp(offsets, offset_f[::-1], a_forced[::-1])
    b_on_g = np.interp(offsets, offset_g, b_forced)
    a_on_g = b_on_g - offsets
    return offsets, a_on_f, a_on_g, b_on_g, a_on_f - a_on_g


def metastable_offset(offsets, side):
    """The offset where the lobes meet (the side turns from negative to positive nearest c = 0), or None
    when only one state is left."""
    rising = np.flatnonzero((side[:-1] < 0) & (side[1:] >= 0))
    if not rising.size:
        return None
    return offsets[rising[np.argmin(np.abs(offsets[rising]))]]


def lobes(a_forced, b_of_a, b_forced, a_of_b):
    """Largest square in each lobe of the butterfly, as (stored 0, stored 1) in volts.

    Stored 0 (A low, B high) is the upper-left lobe, where the cut on f lies right of the cut
    on g (diagonals).
    """
    offsets, _, _, _, side = diagonals(a_forced, b_of_a, b_forced, a_of_b)
    split = metastable_offset(offsets, side)
    if split is not None:
        return float(side[offsets > split].max()), float((-side[offsets <= split]).max())

    # only one state is left: the other lobe is given as minus the narrowest gap of its own half,
    # which is the noise that would bring the state back
    if side.max() > (-side).max():
        return float(side.max()), float((-side[offsets <= 0]).max())
    return float(side[offsets >= 0].max()), float((-side).max())


def measure(folder):
    folder = Path(folder)
    a_forced, b_of_a = read_sweep(folder / FORCE_A, "a", "b")
    b_forced, a_of_b = read_sweep(folder / FORCE_B, "b", "a")
    return lobes(a_forced, b_of_a, b_forced, a_of_b)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m brevane.snm RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        snm0, snm1 = measure(argv[0])
    except SweepError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"read_snm0_mv = {snm0 * 1e3:.2f}")
    print(f"read_snm1_mv = {snm1 * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
