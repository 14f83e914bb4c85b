#!/usr/bin/env python3
"""Write the macro_access test cases: piecewise-linear waveforms with known access times, splits and peaks.

Each case is a folder with access.txt (wrdata layout) and schedule.json. Run from this folder.
"""

import json
from pathlib import Path

import numpy as np

VDD = 1.2
BITS = ROWS = 16
VECTORS = (["vdd", "clk", "xmacro.sae"] + [f"dout{bit}" for bit in range(BITS)]
           + [f"xmacro.xcol{bit}.bl" for bit in range(BITS)] + [f"xmacro.xcol{bit}.blb" for bit in range(BITS)]
           + [f"xmacro.wl{row}" for row in range(ROWS)])
EDGE = 0.05


def step(points):
    """A waveform from (ns, volts) corners, flat before the first and after the last."""
    return sorted(points)


def case(name, reads, slow=None, weak=None, bump=None, stuck=None, deep=(), late=None, truncate=False):
    """Two reads of words 3 and 12 after a write of word 7.

    slow: (read, bit, extra ns) delays one DOUT edge; weak: (read, column, volts) sets one split;
    bump: (access, row, volts) lifts an unselected wordline; stuck: (read, bit) leaves DOUT where it was;
    deep: (read, column, volts) entries let a low bitline fall on after SAE to that level;
    late: (read, extra ns) holds that read's wordline high for longer.
    """
    opens = [10.0, 20.0, 30.0]
    accesses = [("w", 7), ("r", 3), ("r", 12)]
    values = {1: reads[0], 2: reads[1]}
    waves = {name: [(0.0, 0.0)] for name in VECTORS}
    waves["vdd"] = [(0.0, VDD)]
    for open_ns in opens:
        waves["clk"] += [(open_ns, 0.0), (open_ns + EDGE, VDD), (open_ns + 1.25, VDD), (open_ns + 1.25 + EDGE, 0.0)]
    previous = 0
    for number, (kind, address) in enumerate(accesses):
        start = opens[number]
        hold = late[1] if late and late[0] == number else 0.0
        waves[f"xmacro.wl{address}"] += [(start + 0.3, 0.0), (start + 0.5, VDD), (start + 1.3 + hold, VDD),
                                         (start + 1.4 + hold, 0.0)]
        if bump and bump[0] == number:
            row, volts = bump[1], bump[2]
            waves[f"xmacro.wl{row}"] += [(start + 0.3, 0.0), (start + 0.35, volts), (start + 0.4, 0.0)]
        if kind != "r":
            continue
        value = values[number]
        sense = start + 1.3
        waves["xmacro.sae"] += [(sense - EDGE, 0.0), (sense + EDGE, VDD), (start + 3.75, VDD), (start + 3.8, 0.0)]
        for column in range(BITS):
            split = 0.2
            if weak and weak[0] == number and weak[1] == column:
                split = weak[2]
            low = f"xmacro.xcol{column}.{'blb' if value >> column & 1 else 'bl'}"
            waves[low] += [(start + 0.5, VDD), (sense, VDD - split), (start + 2.5, VDD - split), (start + 2.6, VDD)]
            for read, deep_column, volts in deep:
                if read == number and deep_column == column:
                    waves[low][-2:-1] = [(start + 2.4, volts), (start + 2.5, volts)]
            other = f"xmacro.xcol{column}.{'bl' if value >> column & 1 else 'blb'}"
            waves[other] += [(start, VDD)]
        for bit in range(BITS):
            old, new = previous >> bit & 1, value >> bit & 1
            if old == new or (stuck and stuck == (number, bit)):
                continue
            edge = start + EDGE / 2 + 1.0 + 0.01 * bit
            if slow and slow[0] == number and slow[1] == bit:
                edge += slow[2]
            waves[f"dout{bit}"] += [(edge - EDGE, old * VDD), (edge + EDGE, new * VDD)]
        previous = value
    for column in range(BITS):
        for side in ("bl", "blb"):
            waves[f"xmacro.xcol{column}.{side}"][0] = (0.0, VDD)

    times = sorted({round(t, 6) for points in waves.values() for t, _ in points} | {0.0, 40.0})
    columns = []
    for vector in VECTORS:
        points = step(waves[vector])
        columns.append(np.interp(times, [t for t, _ in points], [v for _, v in points]))
    data = np.empty((len(times), 2 * len(VECTORS)))
    data[:, 0::2] = np.array(times)[:, None] * 1e-9
    data[:, 1::2] = np.array(columns).T
    if truncate:
        data = data[: len(times) // 3]
    folder = Path(name)
    folder.mkdir(exist_ok=True)
    np.savetxt(folder / "access.txt", data, fmt="%.9e")
    schedule = {"generated_by": "tests/cases/access_cases.py", "vectors": VECTORS,
                "reads": [{"open_ns": opens[n], "address": accesses[n][1], "value": values[n]} for n in (1, 2)],
                "accesses": [{"open_ns": opens[n], "kind": kind, "address": address} for n, (kind, address) in enumerate(accesses)]}
    (folder / "schedule.json").write_text(json.dumps(schedule, indent=1) + "\n")


if __name__ == "__main__":
    # every bit changes in both reads; bit 15 is the last at 1.15 ns unless one edge is slowed
    case("access_known", (0xFFFF, 0x0000))
    case("access_slow_first", (0xFFFF, 0x0000), slow=(1, 3, 0.6))
    case("access_slow_second", (0xFFFF, 0x0000), slow=(2, 3, 0.6))
    case("access_weak_first", (0x5555, 0xAAAA), weak=(1, 5, 0.08))
    case("access_weak_second", (0x5555, 0xAAAA), weak=(2, 9, 0.08))
    case("access_bump", (0xFFFF, 0x0000), bump=(1, 7, 0.04))
    case("access_stuck", (0xFFFF, 0x0000), stuck=(2, 4))
    case("access_deep_first", (0x5555, 0xAAAA), deep=[(1, 4, 0.3), (2, 11, 0.5)])
    case("access_deep_second", (0x5555, 0xAAAA), deep=[(1, 4, 0.5), (2, 11, 0.3)])
    case("access_late_first", (0xFFFF, 0x0000), late=(1, 0.4))
    case("access_late_second", (0xFFFF, 0x0000), late=(2, 0.4))
    case("access_wordline_stuck", (0xFFFF, 0x0000), late=(2, 20.0))
    case("access_truncated", (0xFFFF, 0x0000), truncate=True)
