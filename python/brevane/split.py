"""Bitline split at sense enable, from a wrdata file of time, SAE and BL/BLB pairs."""

import argparse
import os
import sys

import numpy as np

from brevane.waves import WaveError, crossings, read_columns


SplitError = WaveError


def read_waves(path):
    """Return time, SAE and a list of (BL, BLB) arrays: SAE and k bitline pairs are 1 + 2k vectors."""
    time, vectors = read_columns(path)
    if vectors.shape[1] < 3 or vectors.shape[1] % 2 != 1:
        raise SplitError(f"{path}: {2 * vectors.shape[1]} columns, expected 2 + 4k (time, SAE, then BL/BLB pairs)")
    pairs = [(vectors[:, 1 + 2 * k], vectors[:, 2 + 2 * k]) for k in range((vectors.shape[1] - 1) // 2)]
    return time, vectors[:, 0], pairs


def splits(time, sae, pairs, vdd, stored=None):
    """The split of every pair at every rising SAE edge through vdd/2, as a list of (time, column, volts).

    Without stored values the split is |BL - BLB|. With stored[edge][column] (0 or 1) it is signed, positive
    when the bitline of the stored value's read path is the lower one, so a read that goes the wrong way is negative.
    """
    edges = crossings(time, sae, vdd / 2)
    if not edges:
        raise SplitError(f"SAE never rises through {vdd / 2:.3f} V")
    if stored is not None and len(stored) != len(edges):
        raise SplitError(f"{len(edges)} SAE edges, but {len(stored)} reads were expected")
    found = []
    for number, when in enumerate(edges):
        for column, (bl, blb) in enumerate(pairs):
            difference = float(np.interp(when, time, bl - blb))
            if stored is None:
                found.append((when, column, abs(difference)))
            else:
                found.append((when, column, difference if stored[number][column] else -difference))
    return found


def worst_split(path, vdd=None):
    """Smallest bitline split in volts over every read and column of a wrdata file."""
    time, sae, pairs = read_waves(path)
    if vdd is None:
        vdd = float(os.environ.get("SIGNOFF_VDD", 0)) or float(np.max(sae))
    if not vdd > 0:
        raise SplitError(f"{path}: no supply level to set the SAE threshold")
    return min(volts for _, _, volts in splits(time, sae, pairs, vdd))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brevane.split", description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD, else the SAE peak)")
    arguments = parser.parse_args(argv)
    try:
        split = worst_split(arguments.file, arguments.vdd)
    except SplitError as error:
        print(f"split: {error}", file=sys.stderr)
        return 1
    print(f"split_mv = {1000 * split:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
