"""Bitline capacitance of the column and of the replica from a constant current pull, and the read current of a
replica cell against a real cell's.

Usage: python3 -m brevane.replica_load RUN_FOLDER [REPLICA_NETLIST]
"""

import re
import sys
from pathlib import Path

import numpy as np

from brevane.waves import WaveError, read_wrdata, value_at

REPLICA = Path(__file__).resolve().parents[2] / "spice" / "brv_replica.spice"
# a replica cell is a pass gate from the replica bitline whose gate is on a replica wordline
REPLICA_CELL = re.compile(r"^XPG_A\d+\s+RBL\s+RWL\w*\s", re.M | re.I)
# the wordlines are on from the start; the currents are read after the cells' nodes have settled
SETTLED_NS = (1.5, 2.0)

PULL_A = 5e-6
# the pull runs from 0.51 to 1.51 ns; the slope is read inside it, clear of the ramps
START_NS, STOP_NS = 0.6, 1.4


def capacitance(time, volts, current=PULL_A, start=START_NS * 1e-9, stop=STOP_NS * 1e-9):
    """Farads from the fall of a node pulled down by a constant current between start and stop."""
    drop = value_at(time, volts, start) - value_at(time, volts, stop)
    if drop <= 0:
        raise WaveError(f"the node does not fall under the pull ({drop * 1e3:.3f} mV)")
    return current * (stop - start) / drop


def replica_cells(netlist):
    count = len(REPLICA_CELL.findall(Path(netlist).read_text()))
    if count == 0:
        raise WaveError(f"{netlist}: no replica cell on a replica wordline")
    return count


def settled_current(time, amperes):
    window = (time >= SETTLED_NS[0] * 1e-9) & (time <= SETTLED_NS[1] * 1e-9)
    if np.count_nonzero(window) < 3:
        raise WaveError("the run ends before the currents have settled")
    # a source delivering into the cell reads negative
    return -float(np.mean(amperes[window]))


def measure(folder, netlist=REPLICA):
    waves = read_wrdata(Path(folder, "replica_load.txt"), ["bl", "rbl", "cell", "replica"])
    column = capacitance(waves["time"], waves["bl"])
    replica = capacitance(waves["time"], waves["rbl"])
    cell = settled_current(waves["time"], waves["cell"])
    if cell <= 0:
        raise WaveError(f"the real cell draws no read current ({cell * 1e6:.3f} uA)")
    per_cell = settled_current(waves["time"], waves["replica"]) / replica_cells(netlist)
    return [f"c_bl_ff = {column * 1e15:.3f}", f"c_rbl_ff = {replica * 1e15:.3f}",
            f"rbl_load_error_pct = {100 * (replica - column) / column:.3f}",
            f"cell_read_ua = {cell * 1e6:.3f}", f"replica_cell_read_ua = {per_cell * 1e6:.3f}",
            f"replica_current_ratio = {per_cell / cell:.4f}"]


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        lines = measure(*argv[1:])
    except (WaveError, OSError) as error:
        print(f"replica_load: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
