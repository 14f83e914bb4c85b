import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import logic_benches  # noqa: E402
import sweeps  # noqa: E402


def test_figure_is_read():
    assert logic_benches.figure("reads = 12\nfailures = 3\n", "failures", "bench") == 3


@pytest.mark.parametrize("text", ["reads = 12\n", "failures = 1\nfailures = 0\n", "failures = x\n"])
def test_missing_or_repeated_figure_fails(text):
    with pytest.raises(SystemExit, match="failures"):
        logic_benches.figure(text, "failures", "bench")


def test_sweep_run_without_a_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("leak_asym_pa = 4.0\ncut_pct = 90\n")
    assert sweeps.run_figures(tmp_path, ["cut_pct"]) == {"cut_pct": 90.0}
    with pytest.raises(sweeps.SweepError, match="cut_plain_pct"):
        sweeps.run_figures(tmp_path, ["cut_pct", "cut_plain_pct"])


def test_sweep_run_without_a_log_fails(tmp_path):
    with pytest.raises(sweeps.SweepError, match="missing"):
        sweeps.run_figures(tmp_path, ["cut_pct"])
