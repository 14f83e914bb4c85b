"""Access time, bitline split, low bitline level, wordline end and unselected wordline peaks of macro_access.

Usage: python3 -m brevane.access RUN_FOLDER [SCHEDULE]
"""

import json
import sys
from pathlib import Path

import numpy as np

from brevane.split import splits
from brevane.waves import WaveError, crossings, read_wrdata, value_at

BITS = 16
ROWS = 16
ACCESS_NS = 10.0
# the CLK edge at the macro lags the source edge by the bench's kit buffer
EDGE_SEARCH_NS = 0.5


def clock_edge(time, clock, half, open_ns):
    edges = crossings(time, clock, half, rising=True, start=open_ns - 0.1, stop=open_ns + EDGE_SEARCH_NS)
    if not edges:
        raise WaveError(f"no CLK rising edge within {EDGE_SEARCH_NS} ns of {open_ns} ns")
    return edges[0]


def access_times(waves, reads, half):
    """Clock edge to the 50 % crossing of each DOUT bit that changes, per read; a bit that never settles fails."""
    time = waves["time"] * 1e9
    found = []
    for read in reads:
        edge = clock_edge(time, waves["clk"], half, read["open_ns"])
        end = read["open_ns"] + ACCESS_NS - 0.3
        for bit in range(BITS):
            dout = waves[f"dout{bit}"]
            one = read["value"] >> bit & 1
            before = value_at(time, dout, edge) > half
            after = value_at(time, dout, end) > half
            if after != bool(one):
                raise WaveError(f"read of word {read['address']} at {read['open_ns']} ns: DOUT{bit} ends at {int(after)}")
            if before == after:
                continue
            crossing = crossings(time, dout, half, rising=bool(one), start=edge, stop=end)
            found.append((crossing[-1] - edge, read["address"], bit))
    if not found:
        raise WaveError("no read changed DOUT, so no access time was measured")
    return found


def bitline_splits(waves, reads, half):
    time = waves["time"]
    pairs = [(waves[f"xmacro.xcol{bit}.bl"], waves[f"xmacro.xcol{bit}.blb"]) for bit in range(BITS)]
    stored = [[read["value"] >> bit & 1 for bit in range(BITS)] for read in reads]
    return splits(time, waves["xmacro.sae"], pairs, 2 * half, stored)


def bitline_lows(waves, reads):
    """The lowest level of the bitline that each read discharges, per read and column, over the whole access."""
    time = waves["time"] * 1e9
    found = []
    for read in reads:
        window = (time >= read["open_ns"]) & (time < read["open_ns"] + ACCESS_NS)
        if not np.any(window):
            raise WaveError(f"read of word {read['address']} at {read['open_ns']} ns lies outside the run")
        for column in range(BITS):
            side = "blb" if read["value"] >> column & 1 else "bl"
            found.append((float(np.min(waves[f"xmacro.xcol{column}.{side}"][window])), read["address"], column))
    return found


def wordline_ends(waves, reads, half):
    """Time from SAE rising to the selected wordline falling, both at half the supply, per read."""
    time = waves["time"] * 1e9
    found = []
    for read in reads:
        start, stop = read["open_ns"], read["open_ns"] + ACCESS_NS
        sense = crossings(time, waves["xmacro.sae"], half, rising=True, start=start, stop=stop)
        if not sense:
            raise WaveError(f"read of word {read['address']} at {start} ns: SAE never rises")
        end = crossings(time, waves[f"xmacro.wl{read['address']}"], half, rising=False, start=start, stop=stop)
        if not end:
            raise WaveError(f"read of word {read['address']} at {start} ns: the wordline never falls")
        found.append((end[0] - sense[0], read["address"]))
    return found


def wordline_peaks(waves, accesses):
    """The highest level each wordline reaches within the accesses that do not select it."""
    time = waves["time"] * 1e9
    peaks = np.zeros(ROWS)
    for access in accesses:
        window = (time >= access["open_ns"]) & (time < access["open_ns"] + ACCESS_NS)
        for row in range(ROWS):
            if row != access["address"]:
                peaks[row] = max(peaks[row], np.max(waves[f"xmacro.wl{row}"][window]))
    return peaks


def measure(folder, schedule_path):
    schedule = json.loads(Path(schedule_path).read_text())
    waves = read_wrdata(Path(folder, "access.txt"), schedule["vectors"])
    half = float(np.median(waves["vdd"])) / 2
    times = access_times(waves, schedule["reads"], half)
    worst = max(times)
    split = min(bitline_splits(waves, schedule["reads"], half), key=lambda item: item[2])
    low = min(bitline_lows(waves, schedule["reads"]))
    late = max(wordline_ends(waves, schedule["reads"], half))
    peaks = wordline_peaks(waves, schedule["accesses"])
    lines = [f"access_ns = {worst[0]:.4f}", f"access_worst_word = {worst[1]}", f"access_worst_bit = {worst[2]}",
             f"split_mv = {split[2] * 1e3:.2f}", f"split_worst_column = {split[1]}",
             f"bitline_low_mv = {low[0] * 1e3:.1f}", f"bitline_low_word = {low[1]}", f"bitline_low_column = {low[2]}",
             f"wl_off_after_sae_ns = {late[0]:.4f}", f"wl_off_worst_word = {late[1]}"]
    lines += [f"wl_peak_row{row}_mv = {peak * 1e3:.1f}" for row, peak in enumerate(peaks)]
    lines.append(f"wl_peak_mv = {np.max(peaks) * 1e3:.1f}")
    return lines


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    schedule = argv[2] if len(argv) == 3 else "benches/macro_access.json"
    try:
        lines = measure(argv[1], schedule)
    except (WaveError, OSError, KeyError, ValueError) as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
