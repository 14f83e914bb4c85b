import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
from brevane.waves import WaveError  # noqa: E402

STEP = 0.002
SAVED = ["clk", "TRIP", "SAE", "dout", "XK.bl", "XK.blb", "XK.xsa_out_p", "XK.xsa_out_n", "WL0", "WL15", "WL5"]
VDD = 1.2
PERIOD = 10.0
HIGH = 5.0

# the front end that the synthetic waves are drawn from, in ns from the CLK edge
CLOCK_LAG, WORDLINE, LAG = 0.06, 0.55, 0.08
REPLICA = {0: 0.40, 1: 0.95}
SAE, WORDLINE_OFF = 0.14, 0.21
RATES = {0: 0.30, 1: 0.70}
SENSE, TAU = 0.30, 0.05
OUTPUT = {0: 0.50, 1: 0.33}


def ramp(time, start, rising, width=0.04):
    level = np.clip((time - start) / width + 0.5, 0, 1)
    return level if rising else 1 - level


def sense_delay(split_mv):
    return SENSE + TAU * math.log(model_bench.SENSE_REF_MV / split_mv)


def synthetic(folder, reads=model_bench.FRONT_READS, rates=RATES, replica=REPLICA, sign_flip=False, drop=None,
              trip_falls=False, late_read=None, wrong_reads=()):
    """Waves of the front-end run; drop names a wave left flat, late_read an access whose trip comes 1 ns late,
    wrong_reads the accesses whose DOUT takes the other value."""
    opens = [5.0 + PERIOD * (2 + index) for index in range(len(reads))]
    time = np.arange(0, opens[-1] + HIGH + model_bench.READ_TAIL_NS + 0.5, STEP)
    waves = {name: np.zeros_like(time) for name in SAVED}
    for name in ("XK.bl", "XK.blb", "XK.xsa_out_p", "XK.xsa_out_n"):
        waves[name] = np.full_like(time, VDD)
    for index, ((word, margin, value), start) in enumerate(zip(reads, opens)):
        edge = start + CLOCK_LAG
        rise = edge + WORDLINE
        zero = rise + LAG
        trip = zero + replica[margin] + (1.0 if index == late_read else 0.0)
        sense = trip + SAE
        fall = trip + WORDLINE_OFF
        reset = edge + HIGH
        waves["clk"] = np.maximum(waves["clk"], VDD * ramp(time, edge, True) * ramp(time, reset, False))
        waves[f"WL{word}"] = np.maximum(waves[f"WL{word}"], VDD * ramp(time, rise, True) * ramp(time, fall, False))
        waves["TRIP"] = np.maximum(waves["TRIP"], VDD * ramp(time, trip, True) * ramp(time, reset, False))
        waves["SAE"] = np.maximum(waves["SAE"], VDD * ramp(time, sense, True) * ramp(time, reset, False))
        developed = np.clip(np.minimum(time, fall) - zero, 0, None) * rates[value]
        window = (time >= start) & (time < start + 9.5)
        side = "XK.blb" if value != sign_flip else "XK.bl"
        waves[side] = np.where(window, VDD - developed, waves[side])
        split_mv = 1e3 * rates[value] * (min(sense, fall) - zero)
        latch = sense + sense_delay(split_mv)
        node = "XK.xsa_out_n" if value else "XK.xsa_out_p"
        low = ramp(time, latch, True) * ramp(time, reset, False)
        waves[node] = np.where(window, VDD * (1 - low), waves[node])
        shown = 1 - value if index in wrong_reads else value
        waves["dout"] = np.where(time >= latch + OUTPUT[value], VDD * shown, waves["dout"])
    if trip_falls:
        waves["TRIP"] = VDD - waves["TRIP"]
    if drop:
        waves[drop] = np.zeros_like(time)
    data = np.column_stack([column for name in SAVED for column in (time * 1e-9, waves[name])])
    np.savetxt(folder / "front.txt", data)
    return opens


def fitted(folder, **options):
    opens = synthetic(folder, **options)
    small = sense_delay(model_bench.SENSE_REF_MV) + OUTPUT[1]
    return model_bench.fit_front(folder, SAVED, opens, VDD, small)


def test_known_front_end(tmp_path):
    found = fitted(tmp_path)
    assert found["wordline_ns"] == pytest.approx(WORDLINE + LAG, abs=0.01)
    assert found["replica_ns"] == pytest.approx(REPLICA[0], abs=0.01)
    assert found["margin_replica_ns"] == pytest.approx(REPLICA[1], abs=0.01)
    assert found["sae_ns"] == pytest.approx(SAE, abs=0.005)
    assert found["wordline_off_ns"] == pytest.approx(WORDLINE_OFF, abs=0.005)
    assert found["rate0_v_per_ns"] == pytest.approx(RATES[0], rel=0.03)
    assert found["rate1_v_per_ns"] == pytest.approx(RATES[1], rel=0.03)
    assert found["tau_ns"] == pytest.approx(TAU, abs=0.01)
    assert found["sense_ns"] == pytest.approx(SENSE, abs=0.01)
    assert found["output0_ns"] == pytest.approx(OUTPUT[0], abs=0.01)
    assert found["output1_ns"] == pytest.approx(OUTPUT[1], abs=0.01)


@pytest.mark.parametrize("rates", [{0: 0.2, 1: 0.6}, {0: 0.6, 1: 0.2}])
def test_rates_stay_with_their_stored_value(tmp_path, rates):
    found = fitted(tmp_path, rates=rates)
    assert found["rate0_v_per_ns"] == pytest.approx(rates[0], rel=0.03)
    assert found["rate1_v_per_ns"] == pytest.approx(rates[1], rel=0.03)


@pytest.mark.parametrize("replica", [{0: 0.35, 1: 0.8}, {0: 0.8, 1: 0.35}])
def test_replica_delays_stay_with_their_mode(tmp_path, replica):
    found = fitted(tmp_path, replica=replica)
    assert found["replica_ns"] == pytest.approx(replica[0], abs=0.01)
    assert found["margin_replica_ns"] == pytest.approx(replica[1], abs=0.01)


def test_first_read_of_a_new_mode_is_left_out(tmp_path):
    changed = next(index for index in range(1, len(model_bench.FRONT_READS))
                   if model_bench.FRONT_READS[index][1] != model_bench.FRONT_READS[index - 1][1])
    found = fitted(tmp_path, late_read=changed)
    assert found["margin_replica_ns"] == pytest.approx(REPLICA[1], abs=0.01)


def test_a_misread_keeps_its_slope_and_is_counted(tmp_path):
    assert fitted(tmp_path)["front_misreads"] == 0
    # the default read of word 0 reads 1, so its DOUT never falls; the margin read of 0 still gives the output delay
    wrong = model_bench.FRONT_READS.index((0, 0, 0))
    found = fitted(tmp_path, wrong_reads=(wrong,))
    assert found["front_misreads"] == 1
    assert found["rate0_v_per_ns"] == pytest.approx(RATES[0], rel=0.03)
    assert found["output0_ns"] == pytest.approx(OUTPUT[0], abs=0.01)


def test_no_right_read_of_a_value_fails(tmp_path):
    zeros = tuple(index for index, (_, _, value) in enumerate(model_bench.FRONT_READS) if value == 0)
    with pytest.raises(model_bench.BenchError, match="no right read"):
        fitted(tmp_path, wrong_reads=zeros)


def macro_waves(folder, wrong_bit=None):
    opens = [5.0 + PERIOD * (2 + index) for index in range(len(model_bench.MACRO_READS))]
    saved = ["vdd", "clk", "xmacro.sae"] + [f"dout{bit}" for bit in range(model_bench.mb.BITS)]
    time = np.arange(0, opens[-1] + PERIOD, STEP)
    waves = {"vdd": np.full_like(time, VDD), "xmacro.sae": np.zeros_like(time)}
    waves["clk"] = VDD * sum(ramp(time, start, True) * ramp(time, start + HIGH, False) for start in opens)
    for bit in range(model_bench.mb.BITS):
        level = np.zeros_like(time)
        for index, (word, start) in enumerate(zip(model_bench.MACRO_READS, opens)):
            value = model_bench.MACRO_WORDS[word] >> bit & 1
            if (index, bit) == wrong_bit:
                value = 1 - value
            level = np.where(time >= start + 2.0 + 0.01 * bit, VDD * value, level)
        waves[f"dout{bit}"] = level
    np.savetxt(folder / "macro.txt", np.column_stack([column for name in saved for column in (time * 1e-9, waves[name])]))
    return saved, opens


def test_transistor_access_of_known_reads(tmp_path):
    saved, opens = macro_waves(tmp_path)
    access, wrong = model_bench.macro_access(tmp_path, saved, opens, VDD)
    assert wrong == 0 and access == pytest.approx(2.0 + 0.01 * 15, abs=0.01)


def test_transistor_misread_gives_no_access_time(tmp_path):
    saved, opens = macro_waves(tmp_path, wrong_bit=(1, 3))
    assert model_bench.macro_access(tmp_path, saved, opens, VDD) == (None, 1)


def test_split_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="wrong sign"):
        fitted(tmp_path, sign_flip=True)


@pytest.mark.parametrize("drop, what", [("TRIP", "replica trip"), ("WL15", "wordline rise"), ("SAE", "SAE rise")])
def test_missing_edge_fails(tmp_path, drop, what):
    with pytest.raises(model_bench.BenchError, match=what):
        fitted(tmp_path, drop=drop)


def test_trip_of_the_wrong_polarity_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="out of order|missing"):
        fitted(tmp_path, trip_falls=True)


def test_missing_read_fails(tmp_path):
    opens = synthetic(tmp_path)
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.fit_front(tmp_path, SAVED, opens[:-1] + [opens[-1] + 40], VDD, 1.0)


def test_truncated_waves_fail(tmp_path):
    opens = synthetic(tmp_path)
    lines = (tmp_path / "front.txt").read_text().splitlines()
    (tmp_path / "front.txt").write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(WaveError):
        model_bench.fit_front(tmp_path, SAVED, opens, VDD, 1.0)


def test_margin_follows_each_read():
    signals = {"cen": [(0.0, 1), (24.0, 0), (30.5, 0), (44.0, 0), (55.5, 1)]}
    reads = [(15, 0, 1), (0, 1, 0), (5, 0, 1)]
    assert model_bench.margin_points(signals, reads) == [(0.0, 0), (24.0, 0), (30.5, 1), (44.0, 0)]


def test_margin_without_enough_accesses_fails():
    with pytest.raises(model_bench.BenchError, match="fewer"):
        model_bench.margin_points({"cen": [(0.0, 1), (24.0, 0)]}, [(15, 0, 1), (0, 1, 0)])


def test_macro_wires_hold_the_trip_and_wordline_enable():
    nets = {line.split()[1] for line in model_bench.macro_wires()}
    assert {"WLEN", "TRIP", "MARGIN", "SAE", "D15"} <= nets


def test_wire_loads_sum_each_net():
    column = "\n".join([".subckt brv_column SAE WL0 VSS", "C1 SAE VSS 1.5f", "C2 SAE WL0 0.5f", "C3 WL0 VSS 2e-15", ".ends"])
    loads = model_bench.wire_loads(column)
    assert loads["SAE"] == pytest.approx(2.0e-15)
    assert loads["WL0"] == pytest.approx(2.5e-15)


def test_unread_capacitor_fails():
    with pytest.raises(model_bench.BenchError, match="unread"):
        model_bench.wire_loads(".subckt brv_column A\nC1 A VSS big\n.ends")


def test_column_loads_cover_every_control_line():
    lines = model_bench.column_loads({"SAE": 2e-15})
    gated = {line.split()[2] for line in lines if line.startswith("XL_")}
    assert {"PRE_N", "ISO", "ISO_B", "SAE", "WL0", "WL15"} <= gated
    assert "XCW_SAE SAE 0 cparasitic c=30.00f" in lines


def test_column_loads_without_a_line_fail(monkeypatch):
    sizes = model_bench.read_sizes
    monkeypatch.setattr(model_bench, "read_sizes", lambda leaf: {} if leaf == "brv_sense_amp" else sizes(leaf))
    with pytest.raises(model_bench.BenchError, match="SAE"):
        model_bench.column_loads({})


def test_later_keeps_the_level_at_the_cut():
    points = [(0.0, 0), (4.0, 1), (9.0, 0), (9.0, 1), (12.0, 0)]
    assert model_bench.later(points, 10.0) == [(0.0, 1), (2.0, 0)]
    assert model_bench.later(points, 3.0) == [(0.0, 0), (1.0, 1), (6.0, 0), (6.0, 1), (9.0, 0)]


def test_later_without_a_start_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.later([(11.0, 1)], 10.0)


def test_schedule_keeps_the_period_and_the_reset_before_the_first_access():
    signals, clock, opens = model_bench.schedule([("r", 15, None), ("r", 0, None)])
    assert opens == [15.0, 25.0]
    rises = [when for when, level in clock[1:] if level == 1]
    assert rises[:3] == pytest.approx([4.975, 14.975, 24.975])
    release = signals["rst_n"][-1]
    assert release[1] == 1 and rises[0] < release[0] < rises[1]
    assert [value for _, value in signals["addr0"]] == [0, 1, 0]


FITTED_TT = {"WORDLINE_NS": 0.76, "REPLICA_NS": 0.30, "MARGIN_REPLICA_NS": 0.65, "WORDLINE_OFF_NS": 0.35, "SAE_NS": 0.15,
             "READ0_UA": 19.5, "READ1_UA": 51.4, "C_BL_FF": 58.4, "SENSE_NS": 0.33, "TAU_NS": 0.04, "OUTPUT0_NS": 0.24,
             "OUTPUT1_NS": 0.30, "OFFSET_MEAN_MV": -0.6, "LEAK0_PA": 4.1, "LEAK1_PA": 8.0}


def test_model_reads_every_word_on_the_sequencer_rtl(tmp_path):
    # every read of the model bench's schedule must change DOUT, so the sequencer's address reaches the model
    parameters = {key: FITTED_TT[name] for name, key in model_bench.MODEL_PARAMETERS.items()}
    access = model_bench.run_model(tmp_path, parameters)
    expected = parameters["wordline_ns"] + parameters["replica_ns"] + parameters["sae_ns"]
    assert expected < access < expected + 2.0
    log = (tmp_path / "model_access.log").read_text()
    assert "-1.000000" not in log
