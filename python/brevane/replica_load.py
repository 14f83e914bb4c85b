"""Bitline capacitance of the column and of the replica from a constant current pull, and their difference.

Usage: python3 -m brevane.replica_load RUN_FOLDER
"""

import sys
from pathlib import Path

from brevane.waves import WaveError, read_wrdata, value_at

PULL_A = 5e-6
# the pull runs from 0.51 to 1.51 ns; the slope is read inside it, clear of the ramps
START_NS, STOP_NS = 0.6, 1.4


def capacitance(time, volts, current=PULL_A, start=START_NS * 1e-9, stop=STOP_NS * 1e-9):
    """Farads from the fall of a node pulled down by a constant current between start and stop."""
    drop = value_at(time, volts, start) - value_at(time, volts, stop)
    if drop <= 0:
        raise WaveError(f"the node does not fall under the pull ({drop * 1e3:.3f} mV)")
    return current * (stop - start) / drop


def measure(folder):
    waves = read_wrdata(Path(folder, "replica_load.txt"), ["bl", "rbl"])
    column = capacitance(waves["time"], waves["bl"])
    replica = capacitance(waves["time"], waves["rbl"])
    return [f"c_bl_ff = {column * 1e15:.3f}", f"c_rbl_ff = {replica * 1e15:.3f}",
            f"rbl_load_error_pct = {100 * (replica - column) / column:.3f}"]


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        lines = measure(argv[1])
    except (WaveError, OSError) as error:
        print(f"replica_load: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
