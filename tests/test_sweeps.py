import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import sweeps  # noqa: E402

SOURCES = [ROOT / "rtl" / name for name in ("brv_clock_gate.sv", "brv_sequencer.sv", "brv_macro_model.sv")]
# a fitted ss_cold set, near enough for the model's arithmetic
PARAMETERS = {"READ0_UA": 10.0, "READ1_UA": 12.0, "C_BL_FF": 65.0, "OFFSET_MEAN_MV": 1.0}


def test_access_decks_are_the_committed_ones(tmp_path):
    for mode, name in sweeps.ACCESS_BENCHES.items():
        sweeps.access_deck(mode, tmp_path)
        assert (tmp_path / f"{name}.sp").read_text() == (ROOT / "benches" / f"{name}.sp").read_text()


def test_power_deck_reads_the_checkerboard_in_both_modes(tmp_path):
    for mode in ("default", "margin"):
        sweeps.power_deck(mode, tmp_path)
        text = (tmp_path / "macro_power.sp").read_text()
        assert text.count("meas tran sae_r") == len(sweeps.mb.POWER_READS)
        assert ("pwl(0 {vdd})" in text.split("v_margin")[1].splitlines()[0]) == (mode == "margin")
    sweeps.power_deck("default", tmp_path)
    assert (tmp_path / "macro_power.sp").read_text() == (ROOT / "benches" / "macro_power.sp").read_text()


def test_yield_config_adds_the_read_current_bench():
    # the private config names its decks from the project's root, so it is written under build/
    folder = ROOT / "build" / "tests" / "sweeps"
    sweeps.yield_setup(folder)
    config = (folder / "brevane.toml").read_text()
    assert 'name = "read_current"' in config and 'deck = "build/tests/sweeps/read_current.sp"' in config


def model(tmp_path, **overrides):
    return sweeps.model_run(tmp_path, {**PARAMETERS, **overrides}, 50, 1)


def test_model_yield_counts_no_failures_with_a_wide_split(tmp_path):
    found = model(tmp_path, OFFSET_SIGMA_MV=6.0, READ0_SIGMA_UA=0.5, READ1_SIGMA_UA=0.5)
    assert found["bit_reads"] == 50 * 32 * 16
    assert found["read_failures"] == 0 and found["sequence_errors"] == 0


def test_model_yield_counts_failures_with_a_wide_offset(tmp_path):
    found = model(tmp_path, OFFSET_SIGMA_MV=150.0)
    assert found["read_failures"] > 0 and found["failing_macros"] > 0


def test_model_yield_counts_failures_from_the_read_current(tmp_path):
    # a read current spread of the size of the current itself leaves some cells with nearly no split
    found = model(tmp_path, OFFSET_SIGMA_MV=0.0, OFFSET_MEAN_MV=20.0, READ0_SIGMA_UA=10.0, READ1_SIGMA_UA=12.0)
    assert found["read_failures"] > 0


def test_model_lint_is_clean():
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--timing", str(ROOT / "rtl" / "brv_macro_model.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_normal_tail():
    assert sweeps.normal_tail(0.0) == pytest.approx(0.5)
    assert sweeps.normal_tail(3.0) == pytest.approx(1.35e-3, rel=1e-2)
