import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from brevane.snm import SweepError, lobes, measure

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
GRID = np.linspace(0.0, VDD, 1201)


def step(threshold):
    return np.where(GRID < threshold, VDD, 0.0)


def brute_force(a, b_of_a, b, a_of_b):
    """Largest square in each lobe by trying every lower-left corner on a coarse grid."""
    f = lambda x: np.interp(x, a, b_of_a)
    g = lambda y: np.interp(y, b, a_of_b)
    corners = np.linspace(0.0, VDD, 121)
    sides = np.linspace(0.0, VDD, 481)

    def largest(fits):
        best = 0.0
        for x in corners:
            for y in corners:
                for s in sides[(sides > best) & (sides <= VDD - max(x, y))]:
                    if not fits(x, y, s, np.linspace(x, x + s, 25), np.linspace(y, y + s, 25)):
                        break
                    best = s
        return best

    # stored 0: below f and right of g; stored 1: above f and left of g
    best0 = largest(lambda x, y, s, xs, ys: np.all(f(xs) >= y + s) and np.all(g(ys) <= x))
    best1 = largest(lambda x, y, s, xs, ys: np.all(f(xs) <= y) and np.all(g(ys) >= x + s))
    return best0, best1


def test_symmetric_steps():
    snm0, snm1 = lobes(GRID, step(0.6), GRID, step(0.6))
    assert snm0 == pytest.approx(0.6, abs=2e-3)
    assert snm1 == pytest.approx(0.6, abs=2e-3)


def test_unequal_lobes_both_orders():
    # B side trips at 0.4 V and A side at 0.5 V, then the two traded
    snm0, snm1 = lobes(GRID, step(0.4), GRID, step(0.5))
    assert snm0 == pytest.approx(0.4, abs=2e-3)
    assert snm1 == pytest.approx(0.5, abs=2e-3)
    snm0, snm1 = lobes(GRID, step(0.5), GRID, step(0.4))
    assert snm0 == pytest.approx(0.5, abs=2e-3)
    assert snm1 == pytest.approx(0.4, abs=2e-3)


def test_finite_gain_by_hand():
    # B falls at slope -3 from A = 0.4 V and the A side steps at B = 0.5 V.
    # stored 0: square from (0, 0.5) with 0.5 + s = 1.2 - 3 (s - 0.4), so s = 0.475
    # stored 1: square from (0.8 - d, 3 d) with 0.4 + d = 0.5 - 3 d, so s = 0.425
    ramp = np.clip(VDD - 3.0 * (GRID - 0.4), 0.0, VDD)
    snm0, snm1 = lobes(GRID, ramp, GRID, step(0.5))
    assert snm0 == pytest.approx(0.475, abs=2e-3)
    assert snm1 == pytest.approx(0.425, abs=2e-3)


def test_weak_read_lobe_follows_stored_value():
    # read-disturbed B side: B sits at 0.25 V when A is high and the A side trips at 0.45 V,
    # so the stored-1 lobe is at most 0.2 V high
    b_of_a = 0.25 + (VDD - 0.25) / (1.0 + np.exp((GRID - 0.6) / 0.03))
    a_of_b = VDD / (1.0 + np.exp((GRID - 0.45) / 0.03))
    snm0, snm1 = lobes(GRID, b_of_a, GRID, a_of_b)
    assert snm1 < snm0 - 0.1
    # mirrored cell: the weak lobe moves to stored 0
    mirrored0, mirrored1 = lobes(GRID, a_of_b, GRID, b_of_a)
    assert mirrored0 == pytest.approx(snm1, abs=1e-3)
    assert mirrored1 == pytest.approx(snm0, abs=1e-3)


def test_matches_square_search():
    b_of_a = 0.12 + (VDD - 0.12) / (1.0 + np.exp((GRID - 0.5) / 0.05))
    a_of_b = VDD / (1.0 + np.exp((GRID - 0.45) / 0.04))
    snm0, snm1 = lobes(GRID, b_of_a, GRID, a_of_b)
    search0, search1 = brute_force(GRID, b_of_a, GRID, a_of_b)
    assert snm0 == pytest.approx(search0, abs=0.012)
    assert snm1 == pytest.approx(search1, abs=0.012)
    assert snm0 > snm1 + 0.05


def test_vanished_lobe_is_negative():
    # both inverters skewed so far that the stored-1 state no longer exists
    b_of_a = 0.7 + 0.5 / (1.0 + np.exp((GRID - 0.45) / 0.03))
    a_of_b = VDD / (1.0 + np.exp((GRID - 0.6) / 0.03))
    snm0, snm1 = lobes(GRID, b_of_a, GRID, a_of_b)
    assert snm0 > 0.2
    assert snm1 < -0.02
    mirrored0, mirrored1 = lobes(GRID, a_of_b, GRID, b_of_a)
    assert mirrored0 == pytest.approx(snm1, abs=1e-3)
    assert mirrored1 == pytest.approx(snm0, abs=1e-3)


def test_files_in_deck_format():
    snm0, snm1 = measure(CASES / "snm_unequal")
    assert snm0 == pytest.approx(0.4, abs=0.011)
    assert snm1 == pytest.approx(0.5, abs=0.011)
    snm0, snm1 = measure(CASES / "snm_swapped")
    assert snm0 == pytest.approx(0.5, abs=0.011)
    assert snm1 == pytest.approx(0.4, abs=0.011)


def run(folder):
    return subprocess.run(
        [sys.executable, "-m", "brevane.snm", str(folder)],
        capture_output=True, text=True, cwd=ROOT, env={"PYTHONPATH": str(ROOT / "python")},
    )


def test_entry_prints_both_figures():
    result = run(CASES / "snm_unequal")
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["read_snm0_mv"]) == pytest.approx(400, abs=11)
    assert float(figures["read_snm1_mv"]) == pytest.approx(500, abs=11)


@pytest.mark.parametrize("case", ["snm_truncated", "snm_garbled", "snm_unforced", "snm_missing"])
def test_bad_sweeps_fail(case):
    with pytest.raises(SweepError):
        measure(CASES / case)
    result = run(CASES / case)
    assert result.returncode != 0
    assert "read_snm" not in result.stdout


def test_rising_curve_fails():
    with pytest.raises(SweepError):
        lobes(GRID, GRID, GRID, step(0.5))
