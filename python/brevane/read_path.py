"""Split at SAE, replica trip, access, lowest bitline and write-end order of the read path bench.

Times are given from the CLK edge, taken as the sequencer's outputs rising less the schedule's clock lead.

Usage: python3 -m brevane.read_path RUN_FOLDER SCHEDULE
"""

import json
import sys
from pathlib import Path

import numpy as np

from brevane.waves import WaveError, crossings, read_wrdata, value_at


def first(found, what, access):
    if not found:
        raise WaveError(f"{access['kind']} at {access['open_ns']} ns: {what}")
    return found[0]


def clock_edge(time, waves, half, access, lead):
    rise = crossings(time, waves["wlen_in"], half, True, access["open_ns"] - 0.2, access["open_ns"] + 0.5)
    return first(rise, "WLEN_IN never rises", access) - lead


def read_figures(time, waves, half, access, word, lead, period):
    """Times from the clock edge (ns), the split at SAE (V, positive when it has the stored value's sign),
    the lowest bitline (V) and the value that DOUT ends the access at."""
    edge = clock_edge(time, waves, half, access, lead)
    stop = edge + period - 0.3
    wordline = first(crossings(time, waves[f"WL{word}"], half, True, edge, stop), "the wordline never rises", access)
    trip = first(crossings(time, waves["TRIP"], half, True, edge, stop), "the replica never trips", access)
    sense = first(crossings(time, waves["SAE"], half, True, edge, stop), "SAE never rises", access)
    split = value_at(time, waves["xk.bl"] - waves["xk.blb"], sense)
    if access["value"] == 0:
        split = -split
    window = (time >= edge) & (time <= stop)
    low = float(min(np.min(waves["xk.bl"][window]), np.min(waves["xk.blb"][window])))
    ends = value_at(time, waves["dout"], stop) > half
    output = crossings(time, waves["dout"], half, bool(access["value"]), sense, stop)
    access_ns = output[-1] - edge if output and ends == bool(access["value"]) else None
    return {"wordline": wordline - edge, "trip": trip - edge, "sae": sense - edge, "split": split, "low": low,
            "dout": int(ends), "access": access_ns}


def write_order(time, waves, half, access, word, lead, period):
    """The last falls of the wordline, WDEN and PRE_N in a write, and the gaps between them (ns)."""
    edge = clock_edge(time, waves, half, access, lead)
    stop = edge + period - 0.3
    falls = {}
    for name in (f"WL{word}", "WDEN", "PRE_N"):
        found = crossings(time, waves[name], half, False, edge, stop)
        falls[name] = first(found[-1:], f"{name} never falls", access)
    return falls[f"WL{word}"], falls["WDEN"] - falls[f"WL{word}"], falls["PRE_N"] - falls["WDEN"]


def measure(folder, schedule_path):
    schedule = json.loads(Path(schedule_path).read_text())
    waves = read_wrdata(Path(folder, "read_path.txt"), schedule["vectors"])
    time = waves["time"] * 1e9
    half = float(np.max(waves["wlen_in"])) / 2
    word, lead, period = schedule["word"], schedule["clock_lead_ns"], schedule["period_ns"]
    reads = {False: [], True: []}
    orders = {False: [], True: []}
    errors = 0
    for access in schedule["accesses"]:
        if access["kind"] == "r":
            found = read_figures(time, waves, half, access, word, lead, period)
            errors += found["dout"] != access["value"]
            reads[access["margin"]].append((access, found))
        elif access["kind"] == "w":
            orders[access["reset"]].append(write_order(time, waves, half, access, word, lead, period))
        else:
            raise WaveError(f"unknown access kind {access['kind']!r}")
    if not reads[False] or not reads[True] or not orders[False] or not orders[True]:
        raise WaveError("the schedule lacks a default read, a margin read, a write or a write cut by a reset")

    lines = []
    for margin, name in ((False, "read"), (True, "margin")):
        for access, found in reads[margin]:
            lines.append(f"split_{name}{access['value']}_mv = {found['split'] * 1e3:.2f}")
        lines += [f"split{'_margin' if margin else ''}_mv = {min(f['split'] for _, f in reads[margin]) * 1e3:.2f}",
                  f"wl{'_margin' if margin else ''}_ns = {max(f['wordline'] for _, f in reads[margin]):.4f}",
                  f"trip{'_margin' if margin else ''}_ns = {max(f['trip'] for _, f in reads[margin]):.4f}",
                  f"sae{'_margin' if margin else ''}_ns = {max(f['sae'] for _, f in reads[margin]):.4f}",
                  f"bitline_low{'_margin' if margin else ''}_mv = {min(f['low'] for _, f in reads[margin]) * 1e3:.1f}"]
        times = [f["access"] for _, f in reads[margin]]
        if None not in times:
            lines.append(f"access{'_margin' if margin else ''}_ns = {max(times):.4f}")
    for reset, name in ((False, ""), (True, "_reset")):
        lines += [f"wl_to_wden{name}_ps = {min(gap for _, gap, _ in orders[reset]) * 1e3:.1f}",
                  f"wden_to_pre_n{name}_ps = {min(gap for _, _, gap in orders[reset]) * 1e3:.1f}"]
    lines.append(f"read_errors = {errors}")
    return lines


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        lines = measure(argv[1], argv[2])
    except (WaveError, OSError, KeyError, ValueError) as error:
        print(f"read_path: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
