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
SAVED = ["clk", "SAE", "dout", "XK.bl", "XK.blb", "XK.xsa_out_p", "XK.xsa_out_n", "WL0", "WL15", "WL5"]
VDD = 1.2
# the front end that the synthetic waves are drawn from
WORDLINE, LAG, WORDLINE_OFF, SAE = 0.55, 0.08, 0.32, 0.24
RATES = {0: 0.30, 1: 0.70}
SENSE, TAU = 0.30, 0.05
OUTPUT = {0: 0.50, 1: 0.33}


def ramp(time, start, rising, width=0.04):
    level = np.clip((time - start) / width + 0.5, 0, 1)
    return level if rising else 1 - level


def sense_delay(split_mv):
    return SENSE + TAU * math.log(model_bench.SENSE_REF_MV / split_mv)


def synthetic(folder, reads=model_bench.FRONT_READS, rates=RATES, sign_flip=False):
    opens = [1.25 + 2.5 * (2 + 4 * index) for index in range(len(reads))]
    time = np.arange(0, opens[-1] + 11, STEP)
    waves = {name: np.zeros_like(time) for name in SAVED}
    waves["clk"] = np.where((time - 1.25) % 2.5 < 1.25, 1.0, 0.0) * VDD
    waves["XK.bl"] = np.full_like(time, VDD)
    waves["XK.blb"] = np.full_like(time, VDD)
    waves["XK.xsa_out_p"] = np.full_like(time, VDD)
    waves["XK.xsa_out_n"] = np.full_like(time, VDD)
    dout = 0.0
    for (word, margin, value), start in zip(reads, opens):
        rise = start + WORDLINE
        sense = start + 1.25 * (1 + margin) + SAE
        fall = start + 1.25 * (1 + margin) + WORDLINE_OFF
        waves[f"WL{word}"] = np.maximum(waves[f"WL{word}"], VDD * ramp(time, rise, True) * ramp(time, fall, False))
        waves["SAE"] = np.maximum(waves["SAE"], VDD * ramp(time, sense, True) * ramp(time, sense + 1.25, False))
        developed = np.clip(np.minimum(time, fall) - rise - LAG, 0, None) * rates[value]
        window = (time >= start) & (time < start + 9.5)
        side = "XK.blb" if value != sign_flip else "XK.bl"
        waves[side] = np.where(window, VDD - developed, waves[side])
        split_mv = 1e3 * rates[value] * (min(sense, fall) - rise - LAG)
        latch = sense + sense_delay(split_mv)
        node = "XK.xsa_out_n" if value else "XK.xsa_out_p"
        low = ramp(time, latch, True) * ramp(time, sense + 1.25, False)
        waves[node] = np.where(window, VDD * (1 - low), waves[node])
        waves["dout"] = np.where(time >= latch + OUTPUT[value], VDD * value, waves["dout"])
        dout = value
    data = np.column_stack([column for name in SAVED for column in (time * 1e-9, waves[name])])
    np.savetxt(folder / "front.txt", data)
    return opens, dout


def fitted(folder, **options):
    opens, _ = synthetic(folder, **options)
    small = sense_delay(model_bench.SENSE_REF_MV) + OUTPUT[1]
    return model_bench.fit_front(folder, SAVED, opens, VDD, small)


def test_known_front_end(tmp_path):
    found = fitted(tmp_path)
    assert found["wordline_ns"] == pytest.approx(WORDLINE + LAG, abs=0.02)
    assert found["wordline_off_ns"] == pytest.approx(WORDLINE_OFF, abs=0.01)
    assert found["sae_ns"] == pytest.approx(SAE, abs=0.01)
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


def test_split_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="wrong sign"):
        fitted(tmp_path, sign_flip=True)


def test_missing_read_fails(tmp_path):
    opens, _ = synthetic(tmp_path)
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.fit_front(tmp_path, SAVED, opens[:-1] + [opens[-1] + 40], VDD, 1.0)


def test_truncated_waves_fail(tmp_path):
    opens, _ = synthetic(tmp_path)
    lines = (tmp_path / "front.txt").read_text().splitlines()
    (tmp_path / "front.txt").write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(WaveError):
        model_bench.fit_front(tmp_path, SAVED, opens, VDD, 1.0)


def test_wire_loads_sum_each_net():
    column = "\n".join([".subckt brv_column SAE WL0 VSS", "C1 SAE VSS 1.5f", "C2 SAE WL0 0.5f", "C3 WL0 VSS 2e-15", ".ends"])
    loads = model_bench.wire_loads(column)
    assert loads["SAE"] == pytest.approx(2.0e-15)
    assert loads["WL0"] == pytest.approx(2.5e-15)


def test_unread_capacitor_fails():
    with pytest.raises(model_bench.BenchError, match="unread"):
        model_bench.wire_loads(".subckt brv_column A\nC1 A VSS big\n.ends")
