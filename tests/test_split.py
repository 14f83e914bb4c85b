import subprocess
import sys
from pathlib import Path

import pytest

from brevane.split import SplitError, worst_split

CASES = Path(__file__).parent / "cases"
PYTHON = Path(__file__).parent.parent / "python"


def split_mv(name, vdd=1.2):
    return 1000 * worst_split(CASES / name, vdd)


def test_known_split_at_rising_edge():
    # bl is 125 mV low at the rising edge and 40 mV low at the falling one
    assert split_mv("split_known.txt") == pytest.approx(125, abs=0.5)


def test_threshold_follows_vdd():
    # at 1.0 V the edge crosses 0.5 V 8.3 ps earlier, where bl is 0.8 mV higher
    assert split_mv("split_known.txt", vdd=1.0) == pytest.approx(124.17, abs=0.05)


@pytest.mark.parametrize("name", ["split_reads_80_120.txt", "split_reads_120_80.txt"])
def test_worst_read(name):
    assert split_mv(name) == pytest.approx(80, abs=0.5)


@pytest.mark.parametrize("name", ["split_columns_100_70.txt", "split_columns_70_100.txt"])
def test_worst_column(name):
    assert split_mv(name) == pytest.approx(70, abs=0.5)


@pytest.mark.parametrize(
    "name",
    ["split_truncated.txt", "split_garbled.txt", "split_nan.txt", "split_no_edge.txt", "split_missing.txt"],
)
def test_bad_input_fails(name):
    with pytest.raises(SplitError):
        worst_split(CASES / name, 1.2)


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "brevane.split", *arguments],
        capture_output=True,
        text=True,
        env={"PYTHONPATH": str(PYTHON)},
    )


def test_cli_prints_figure():
    result = run_cli(str(CASES / "split_reads_120_80.txt"), "--vdd", "1.2")
    assert result.returncode == 0
    assert result.stdout.strip() == "split_mv = 80.000"


def test_cli_fails_on_garbled_input():
    result = run_cli(str(CASES / "split_garbled.txt"))
    assert result.returncode != 0
    assert "split_mv" not in result.stdout
