import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import layout_rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}


def write(path, shapes):
    library = gdstk.Library()
    cell = library.new_cell("TOP")
    for layer, (x1, y1, x2, y2) in shapes:
        cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))
    library.write_gds(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "layout_rules.py"), str(path)],
                          capture_output=True, text=True)


def counts(output):
    return {line.split()[0]: int(line.split()[1]) for line in output.splitlines() if not line.startswith(" ")}


def nplus_and_tie(distance, tie_in_well=False):
    shapes = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (1 + distance, 0, 2 + distance, 1)),
              (PSD, (0.9 + distance, -0.1, 2.1 + distance, 1.1))]
    if tie_in_well:
        shapes.append((NWELL, (0.5 + distance, -0.5, 2.5 + distance, 1.5)))
    return shapes


# latch-up: the N+ piece's far edge sits distance + 1 um from the tie
@pytest.mark.parametrize("distance, expected", [(18.9, 0), (19.2, 1), (40.0, 1)])
def test_tie_distance(tmp_path, distance, expected):
    result = run(write(tmp_path / "lu.gds", nplus_and_tie(distance)))
    assert counts(result.stdout)["LU.b"] == expected
    assert result.returncode == (1 if expected else 0)
    assert ("more than 20 um from every substrate tie" in result.stdout) == bool(expected)


def test_tie_inside_nwell_is_no_substrate_tie(tmp_path):
    result = run(write(tmp_path / "lu.gds", nplus_and_tie(5.0, tie_in_well=True)))
    assert counts(result.stdout)["LU.b"] == 1
    assert result.returncode == 1


def test_nplus_inside_nwell_needs_no_substrate_tie(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2))]
    result = run(write(tmp_path / "lu.gds", shapes))
    assert counts(result.stdout)["LU.b"] == 0


def wide_and_neighbour(metal, width, run_length, space, side):
    """A line of the given width and a narrow neighbour beside it over run_length."""
    wide = (METAL[metal], (0, 0, run_length + 2, width))
    if side == "above":
        other = (METAL[metal], (1, width + space, 1 + run_length, width + space + 0.2))
    elif side == "below":
        other = (METAL[metal], (1, -space - 0.2, 1 + run_length, -space))
    elif side == "left":
        wide = (METAL[metal], (0, 0, width, run_length + 2))
        other = (METAL[metal], (-space - 0.2, 1, -space, 1 + run_length))
    else:
        wide = (METAL[metal], (0, 0, width, run_length + 2))
        other = (METAL[metal], (width + space, 1, width + space + 0.2, 1 + run_length))
    return [other, wide] if side in ("below", "left") else [wide, other]


CASES = [
    # rule, metal, line width, run, space that fails, space that passes
    ("M1.e", "M1", 0.5, 2.0, 0.20, 0.23),
    ("M2.e", "M2", 0.5, 2.0, 0.22, 0.25),
    ("M3.e", "M3", 0.5, 2.0, 0.22, 0.25),
    ("M4.e", "M4", 0.5, 2.0, 0.22, 0.25),
    ("M5.e", "M5", 0.5, 2.0, 0.22, 0.25),
    ("M1.f", "M1", 11.0, 12.0, 0.5, 0.62),
    ("M2.f", "M2", 11.0, 12.0, 0.5, 0.62),
    ("M3.f", "M3", 11.0, 12.0, 0.5, 0.62),
    ("M4.f", "M4", 11.0, 12.0, 0.5, 0.62),
    ("M5.f", "M5", 11.0, 12.0, 0.5, 0.62),
    ("TM2.bR", "TM2", 6.0, 60.0, 4.0, 5.1),
]


@pytest.mark.parametrize("side", ["above", "below", "left", "right"])
@pytest.mark.parametrize("rule, metal, width, run_length, bad, good", CASES)
def test_wide_line_space(tmp_path, rule, metal, width, run_length, bad, good, side):
    failing = run(write(tmp_path / "bad.gds", wide_and_neighbour(metal, width, run_length, bad, side)))
    assert counts(failing.stdout)[rule] == 1
    assert f"{bad:.3f} um apart" in failing.stdout
    assert failing.returncode == 1
    passing = run(write(tmp_path / "good.gds", wide_and_neighbour(metal, width, run_length, good, side)))
    assert counts(passing.stdout)[rule] == 0
    assert passing.returncode == 0


@pytest.mark.parametrize("metal, width, run_length, space", [
    ("M1", 0.28, 2.0, 0.20),   # no wider than 0.3 um
    ("M1", 0.5, 0.9, 0.20),    # run no longer than 1 um
    ("M2", 0.38, 2.0, 0.22),   # no wider than 0.39 um
    ("TM2", 6.0, 40.0, 4.0),   # run no longer than 50 um
])
def test_narrow_or_short_lines_pass(tmp_path, metal, width, run_length, space):
    result = run(write(tmp_path / "ok.gds", wide_and_neighbour(metal, width, run_length, space, "above")))
    assert result.returncode == 0, result.stdout


def test_mirrored_references_are_measured(tmp_path):
    library = gdstk.Library()
    child = library.new_cell("CHILD")
    shapes = [(ACTIV, (0, 5, 1, 6)), (PSD, (-0.1, 4.9, 1.1, 6.1)), *wide_and_neighbour("M2", 0.5, 3.0, 0.22, "above")]
    for layer, (x1, y1, x2, y2) in shapes:
        child.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))
    top = library.new_cell("TOP")
    top.add(gdstk.Reference(child, (0, 30), x_reflection=True))
    top.add(gdstk.Reference(child, (20, 0)))
    # the mirrored tie lies at y 24 to 25, so this piece is 22 um away; unmirrored it would be 11 um away
    top.add(gdstk.rectangle((0, 47), (1, 48), layer=ACTIV[0], datatype=ACTIV[1]))
    library.write_gds(str(tmp_path / "tree.gds"))
    result = run(tmp_path / "tree.gds")
    found = counts(result.stdout)
    assert found["M2.e"] == 2
    assert found["LU.b"] == 1
    assert result.returncode == 1


def test_clean_layout_passes(tmp_path):
    shapes = [*nplus_and_tie(10.0), *wide_and_neighbour("M2", 0.5, 3.0, 0.3, "above")]
    result = run(write(tmp_path / "clean.gds", shapes))
    assert result.returncode == 0
    assert set(counts(result.stdout).values()) == {0}
    assert len(counts(result.stdout)) == 1 + len(layout_rules.SPACING)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode not in (0, 1)
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run(path)
    assert result.returncode not in (0, 1)
    assert result.stdout == ""


def test_truncated_file_fails(tmp_path):
    path = write(tmp_path / "whole.gds", nplus_and_tie(10.0))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:-40])
    result = run(cut)
    assert result.returncode not in (0, 1)
