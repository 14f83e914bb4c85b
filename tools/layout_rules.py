#!/usr/bin/env python3
"""Measure two of the kit's layout rules on a GDS file: latch-up tie distance (LU.b) and the space
beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).

Usage: layout_rules.py GDS [CELL]

Prints one line per rule with its count of violations, and exits non-zero on any violation or when
the file can't be read. Only Manhattan edges are measured for spacing.
"""

import bisect
import sys
from pathlib import Path

import gdstk

# layer numbers: the kit's KLayout DRC deck, layer definitions (front end), and the EDI stream layer
# mapping table for SG13, metal entries (drawing purpose 0)
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}

TIE_REACH = 20.0
# (rule, metal, width above, parallel run above, minimum space), um
SPACING = [
    ("M1.e", "M1", 0.3, 1.0, 0.22), ("M1.f", "M1", 10.0, 10.0, 0.6),
    *[(f"{name}.{suffix}", name, width, run, space)
      for name in ("M2", "M3", "M4", "M5")
      for suffix, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))],
    ("TM2.bR", "TM2", 5.0, 50.0, 5.0),
]
EPS = 1e-4


def polygons(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def merged(shapes):
    return gdstk.boolean(shapes, [], "or", precision=1e-4) if shapes else []


def latchup(cell):
    """Pieces of N+ Activ outside NWell farther than TIE_REACH from any P+ substrate tie."""
    activ, psd, nwell = (polygons(cell, layer) for layer in (ACTIV, PSD, NWELL))
    outside = gdstk.boolean(activ, nwell, "not", precision=1e-4)
    nplus = gdstk.boolean(outside, psd, "not", precision=1e-4)
    ties = gdstk.boolean(outside, psd, "and", precision=1e-4)
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=1e-3, precision=1e-4) if ties else []
    far = gdstk.boolean(nplus, reach, "not", precision=1e-4)
    return [piece for piece in far if piece.area() > 1e-4]


def edges(polygon):
    """Manhattan edges of a polygon as (axis, position, low, high, outward sign)."""
    points = polygon.points
    signed = sum(points[i - 1][0] * points[i][1] - points[i][0] * points[i - 1][1] for i in range(len(points)))
    turn = 1 if signed > 0 else -1
    found = []
    for index in range(len(points)):
        (x1, y1), (x2, y2) = points[index - 1], points[index]
        if abs(y1 - y2) < EPS and abs(x1 - x2) > EPS:
            outward = -turn if x2 > x1 else turn
            found.append(("h", y1, min(x1, x2), max(x1, x2), outward))
        elif abs(x1 - x2) < EPS and abs(y1 - y2) > EPS:
            outward = turn if y2 > y1 else -turn
            found.append(("v", x1, min(y1, y2), max(y1, y2), outward))
    return found


def wide_space(cell, layer, width, run, space):
    """Facing edges of other shapes closer than space beside the parts of a line wider than width,
    where the two run side by side for more than run."""
    shapes = merged(polygons(cell, layer))
    if not shapes:
        return []
    index = {"h": [], "v": []}
    for owner, shape in enumerate(shapes):
        for axis, position, low, high, outward in edges(shape):
            index[axis].append((position, low, high, outward, owner))
    for axis in index:
        index[axis].sort()
    keys = {axis: [entry[0] for entry in index[axis]] for axis in index}

    found = []
    for owner, shape in enumerate(shapes):
        core = gdstk.offset(shape, -(width / 2 + EPS), precision=1e-4)
        wide = gdstk.offset(core, width / 2 + EPS, precision=1e-4) if core else []
        for part in wide:
            for axis, position, low, high, outward in edges(part):
                if outward > 0:
                    start, stop = position + EPS, position + space - EPS
                else:
                    start, stop = position - space + EPS, position - EPS
                first = bisect.bisect_left(keys[axis], start)
                last = bisect.bisect_right(keys[axis], stop)
                for other_position, other_low, other_high, other_outward, other in index[axis][first:last]:
                    if other == owner or other_outward != -outward:
                        continue
                    overlap = min(high, other_high) - max(low, other_low)
                    if overlap > run + EPS:
                        found.append((axis, position, other_position, max(low, other_low), min(high, other_high)))
    return found


def read(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises several types on a garbled stream
        raise ValueError(f"{path}: not a readable GDS file ({error})") from error
    cells = {cell.name: cell for cell in library.cells}
    if name:
        if name not in cells:
            raise ValueError(f"{path}: no cell {name}")
        return cells[name]
    tops = library.top_level()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells; name the one to check")
    return tops[0]


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        cell = read(argv[1], argv[2] if len(argv) == 3 else None)
    except ValueError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    failed = 0
    far = latchup(cell)
    print(f"LU.b    {len(far)} violations (N+ Activ outside NWell farther than {TIE_REACH:g} um from a substrate tie)")
    for piece in far:
        (x1, y1), (x2, y2) = piece.bounding_box()
        print(f"  LU.b: N+ Activ in ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}) is more than {TIE_REACH:g} um from every substrate tie")
    failed += len(far)
    for rule, metal, width, run, space in SPACING:
        found = wide_space(cell, METALS[metal], width, run, space)
        print(f"{rule:7} {len(found)} violations (space under {space:g} um beside {metal} wider than {width:g} um, run above {run:g} um)")
        for axis, position, other, low, high in found:
            where = f"y {position:.3f} and {other:.3f}, x {low:.3f} to {high:.3f}" if axis == "h" else \
                f"x {position:.3f} and {other:.3f}, y {low:.3f} to {high:.3f}"
            print(f"  {rule}: edges at {where} are {abs(other - position):.3f} um apart")
        failed += len(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
