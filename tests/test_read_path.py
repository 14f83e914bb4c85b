import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "python"))

from brevane import read_path, replica_load  # noqa: E402
from brevane.waves import WaveError  # noqa: E402

VDD = 1.2
VECTORS = ["wlen_in", "WLEN", "WL15", "WL0", "xrep.rbl", "TRIP", "SAE", "ISO", "WDEN", "PRE_N", "xk.bl", "xk.blb", "dout"]
STEP = 0.005  # ns


def access(kind, value, margin=False, reset=False, index=0):
    open_ns = 5.2 + 10 * index
    return {"kind": kind, "value": value, "margin": margin, "reset": reset, "clock_ns": open_ns - 0.2,
            "open_ns": open_ns, "close_ns": open_ns + 4.0, "cut_ns": open_ns + 1.0 if reset else None}


def ramp(time, points):
    """Levels between (ns, volts) points, held outside them."""
    when, level = zip(*points)
    return np.interp(time, when, level)


def waves_for(accesses, splits, gaps, wrong_dout=(), no_sae=()):
    """Waveforms with known edges: inputs at open + 0.1 ns, so the clock edge is at open - 0.1 ns; in a read
    WL at +0.8, TRIP at +1.25, SAE at +1.4 and DOUT at +2.3 ns from it, the low bitline falling from the
    wordline so that the split at SAE is the given one; in a write WL falling at +4.5 ns, then WDEN and PRE_N
    after the given gaps (ns)."""
    stop = 10 * len(accesses) + 10
    time = np.arange(0, stop, STEP)
    signals = {name: [(0.0, 0.0)] for name in VECTORS}
    for name in ("xrep.rbl", "xk.bl", "xk.blb"):
        signals[name] = [(0.0, VDD)]
    signals["dout"] = [(0.0, VDD)]
    dout = VDD
    for index, item in enumerate(accesses):
        edge = item["open_ns"] - 0.1
        signals["wlen_in"] += [(edge + 0.2 - 0.025, 0), (edge + 0.2 + 0.025, VDD), (edge + 4.1, VDD), (edge + 4.15, 0)]
        if item["kind"] == "r":
            split = splits[index]
            low = "xk.bl" if item["value"] == 0 else "xk.blb"
            rate = split / 0.6  # volts a ns from the wordline at +0.8 to SAE at +1.4
            signals[low] += [(edge + 0.8, VDD), (edge + 2.0, VDD - 1.2 * rate), (edge + 6.0, VDD - 1.2 * rate), (edge + 6.5, VDD)]
            for name, at in (("WL15", 0.8), ("TRIP", 1.25), ("SAE", 1.4)):
                if name == "SAE" and index in no_sae:
                    continue
                signals[name] += [(edge + at - 0.05, 0), (edge + at + 0.05, VDD), (edge + 4.5, VDD), (edge + 4.6, 0)]
            target = VDD * item["value"]
            if index in wrong_dout:
                target = VDD - target
            if target != dout:
                signals["dout"] += [(edge + 2.3 - 0.05, dout), (edge + 2.3 + 0.05, target)]
                dout = target
        else:
            wden_gap, pre_gap = gaps[index]
            fall = edge + 4.5
            for name, at in (("WL15", fall), ("WDEN", fall + wden_gap), ("PRE_N", fall + wden_gap + pre_gap)):
                signals[name] += [(edge + 0.5, 0), (edge + 0.6, VDD), (at - 0.05, VDD), (at + 0.05, 0)]
    return time, {name: ramp(time, points) for name, points in signals.items()}


def write_run(folder, accesses, splits, gaps, **faults):
    time, waves = waves_for(accesses, splits, gaps, **faults)
    columns = []
    for name in VECTORS:
        columns += [time * 1e-9, waves[name]]
    np.savetxt(folder / "read_path.txt", np.column_stack(columns))
    schedule = folder / "schedule.json"
    schedule.write_text(json.dumps({"vectors": VECTORS, "word": 15, "clock_lead_ns": 0.2, "period_ns": 10.0,
                                    "accesses": accesses}))
    return schedule


PLAN = [("r", 0, False, False), ("w", 1, False, False), ("r", 1, False, False), ("r", 0, True, False),
        ("r", 1, True, False), ("w", 0, False, True)]


def plan():
    return [access(kind, value, margin, reset, index) for index, (kind, value, margin, reset) in enumerate(PLAN)]


def figures(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


def test_known_run(tmp_path):
    schedule = write_run(tmp_path, plan(), {0: 0.150, 2: 0.400, 3: 0.300, 4: 0.700}, {1: (0.3, 0.2), 5: (0.25, 0.15)})
    found = figures(read_path.measure(tmp_path, schedule))
    assert found["split_read0_mv"] == pytest.approx(150, abs=1)
    assert found["split_read1_mv"] == pytest.approx(400, abs=1)
    assert found["split_mv"] == pytest.approx(150, abs=1)
    assert found["split_margin_mv"] == pytest.approx(300, abs=1)
    assert found["wl_ns"] == pytest.approx(0.8, abs=0.005)
    assert found["trip_ns"] == pytest.approx(1.25, abs=0.005)
    assert found["sae_ns"] == pytest.approx(1.4, abs=0.005)
    assert found["access_ns"] == pytest.approx(2.3, abs=0.005)
    assert found["access_margin_ns"] == pytest.approx(2.3, abs=0.005)
    assert found["bitline_low_mv"] == pytest.approx(1200 - 1.2 * 400 / 0.6, abs=1)
    assert found["wl_to_wden_ps"] == pytest.approx(300, abs=2)
    assert found["wden_to_pre_n_ps"] == pytest.approx(200, abs=2)
    assert found["wl_to_wden_reset_ps"] == pytest.approx(250, abs=2)
    assert found["wden_to_pre_n_reset_ps"] == pytest.approx(150, abs=2)
    assert found["read_errors"] == 0


@pytest.mark.parametrize("first, second", [(0.120, 0.080), (0.080, 0.120)])
def test_smallest_split_in_either_order(tmp_path, first, second):
    accesses = [access("r", 0, index=0), access("r", 1, index=1), access("r", 0, True, index=2),
                access("r", 1, True, index=3), access("w", 1, index=4), access("w", 0, reset=True, index=5)]
    schedule = write_run(tmp_path, accesses, {0: first, 1: second, 2: 0.3, 3: 0.3}, {4: (0.3, 0.2), 5: (0.3, 0.2)})
    assert figures(read_path.measure(tmp_path, schedule))["split_mv"] == pytest.approx(80, abs=1)


def test_wden_before_wordline_reads_negative(tmp_path):
    schedule = write_run(tmp_path, plan(), {0: 0.15, 2: 0.4, 3: 0.3, 4: 0.7}, {1: (-0.1, 0.2), 5: (0.3, -0.05)})
    found = figures(read_path.measure(tmp_path, schedule))
    assert found["wl_to_wden_ps"] == pytest.approx(-100, abs=2)
    assert found["wden_to_pre_n_reset_ps"] == pytest.approx(-50, abs=2)


def test_wrong_output_counts_as_error(tmp_path):
    schedule = write_run(tmp_path, plan(), {0: 0.15, 2: 0.4, 3: 0.3, 4: 0.7}, {1: (0.3, 0.2), 5: (0.3, 0.2)},
                         wrong_dout=(2,))
    assert figures(read_path.measure(tmp_path, schedule))["read_errors"] >= 1


def test_missing_sae_fails(tmp_path):
    schedule = write_run(tmp_path, plan(), {0: 0.15, 2: 0.4, 3: 0.3, 4: 0.7}, {1: (0.3, 0.2), 5: (0.3, 0.2)}, no_sae=(3,))
    with pytest.raises(WaveError, match="SAE never rises"):
        read_path.measure(tmp_path, schedule)


def test_garbled_or_missing_run_fails(tmp_path):
    schedule = write_run(tmp_path, plan(), {0: 0.15, 2: 0.4, 3: 0.3, 4: 0.7}, {1: (0.3, 0.2), 5: (0.3, 0.2)})
    lines = (tmp_path / "read_path.txt").read_text().splitlines()
    (tmp_path / "read_path.txt").write_text("\n".join(lines[:50] + ["1e-9 nan"] + lines[51:]) + "\n")
    assert read_path.main(["read_path", str(tmp_path), str(schedule)]) == 1
    (tmp_path / "read_path.txt").unlink()
    assert read_path.main(["read_path", str(tmp_path), str(schedule)]) == 1


def test_schedule_without_margin_read_fails(tmp_path):
    accesses = [access("r", 0, index=0), access("w", 1, index=1), access("w", 0, reset=True, index=2)]
    schedule = write_run(tmp_path, accesses, {0: 0.15}, {1: (0.3, 0.2), 2: (0.3, 0.2)})
    with pytest.raises(WaveError, match="lacks"):
        read_path.measure(tmp_path, schedule)


def load_run(folder, column_ff, replica_ff):
    time = np.arange(0, 2.0, 0.01) * 1e-9
    pull = np.clip((time - 0.51e-9) / 1e-9, 0, 1) * 1e-9 * 5e-6
    columns = []
    for farad in (column_ff * 1e-15, replica_ff * 1e-15):
        columns += [time, 1.2 - pull / farad]
    np.savetxt(folder / "replica_load.txt", np.column_stack(columns))


def test_load_known(tmp_path):
    load_run(tmp_path, 61.0, 30.5)
    found = figures(replica_load.measure(tmp_path))
    assert found["c_bl_ff"] == pytest.approx(61.0, rel=0.005)
    assert found["c_rbl_ff"] == pytest.approx(30.5, rel=0.005)
    assert found["rbl_load_error_pct"] == pytest.approx(-50, abs=0.5)


def test_load_rising_node_fails(tmp_path):
    time = np.arange(0, 2.0, 0.01) * 1e-9
    np.savetxt(tmp_path / "replica_load.txt", np.column_stack([time, 1.2 + time * 1e6, time, 1.2 - time * 1e6]))
    assert replica_load.main(["replica_load", str(tmp_path)]) == 1


def test_committed_deck_is_generated(tmp_path):
    out = tmp_path / "read_path.sp"
    subprocess.run([sys.executable, "tools/read_path_bench.py", "deck", "benches/read_path_loads.json", str(out)], cwd=ROOT, check=True)
    assert out.read_text() == (ROOT / "benches/read_path.sp").read_text()
    assert out.with_suffix(".json").read_text() == (ROOT / "benches/read_path.json").read_text()
