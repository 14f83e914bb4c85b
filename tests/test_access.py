import subprocess
import sys
from pathlib import Path

import pytest

from brevane.access import measure
from brevane.waves import WaveError

CASES = Path(__file__).parent / "cases"
PYTHON = Path(__file__).parent.parent / "python"


def figures(name):
    lines = measure(CASES / name, CASES / name / "schedule.json")
    return {key: float(value) for key, value in (line.split(" = ") for line in lines)}


def test_known_access_and_split():
    found = figures("access_known")
    assert found["access_ns"] == pytest.approx(1.15, abs=0.002)
    assert found["access_worst_bit"] == 15
    assert found["split_mv"] == pytest.approx(200, abs=1)
    assert found["bitline_low_mv"] == pytest.approx(1000, abs=1)
    assert found["wl_off_after_sae_ns"] == pytest.approx(0.05, abs=0.002)
    assert found["wl_peak_mv"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("name, word", [("access_slow_first", 3), ("access_slow_second", 12)])
def test_slowest_read_wins(name, word):
    found = figures(name)
    assert found["access_ns"] == pytest.approx(1.63, abs=0.002)
    assert found["access_worst_word"] == word
    assert found["access_worst_bit"] == 3


@pytest.mark.parametrize("name, column", [("access_weak_first", 5), ("access_weak_second", 9)])
def test_smallest_split_wins(name, column):
    found = figures(name)
    assert found["split_mv"] == pytest.approx(80, abs=1)
    assert found["split_worst_column"] == column


@pytest.mark.parametrize("name, word, column", [("access_deep_first", 3, 4), ("access_deep_second", 12, 11)])
def test_lowest_bitline_wins(name, word, column):
    found = figures(name)
    assert found["bitline_low_mv"] == pytest.approx(300, abs=1)
    assert found["bitline_low_word"] == word
    assert found["bitline_low_column"] == column
    assert found["split_mv"] == pytest.approx(200, abs=1)


@pytest.mark.parametrize("name, word", [("access_late_first", 3), ("access_late_second", 12)])
def test_latest_wordline_end_wins(name, word):
    found = figures(name)
    assert found["wl_off_after_sae_ns"] == pytest.approx(0.45, abs=0.002)
    assert found["wl_off_worst_word"] == word


def test_unselected_wordline_peak():
    found = figures("access_bump")
    assert found["wl_peak_row7_mv"] == pytest.approx(40, abs=0.5)
    assert found["wl_peak_mv"] == pytest.approx(40, abs=0.5)
    assert found["wl_peak_row3_mv"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("name", ["access_stuck", "access_truncated", "access_wordline_stuck"])
def test_bad_run_fails(name):
    with pytest.raises(WaveError):
        figures(name)


def test_cli_fails_on_missing_run(tmp_path):
    schedule = CASES / "access_known" / "schedule.json"
    result = subprocess.run([sys.executable, "-m", "brevane.access", str(tmp_path), str(schedule)],
                            capture_output=True, text=True, env={"PYTHONPATH": str(PYTHON)})
    assert result.returncode != 0
    assert "access_ns" not in result.stdout
