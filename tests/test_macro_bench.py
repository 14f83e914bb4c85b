import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import macro_bench as mb  # noqa: E402


def changes(points):
    return [when for (when, value), (_, before) in zip(points[1:], points) if value != before]


def test_inputs_change_at_the_setup_and_the_hold_in_turn():
    accesses = [("r", 15, None), ("w", 0, 0x5555), ("r", 0, None)]
    signals, opens = mb.stimulus(accesses)
    assert opens == [mb.edge_time(mb.FIRST_ACCESS + number) for number in range(3)]
    # word 15, 0 and 0: address bit 0 changes for the first access at its setup and for the second at its hold
    assert changes(signals["addr0"]) == pytest.approx([opens[0] - mb.SETUP, opens[0] + mb.HOLD])
    assert changes(signals["we"]) == pytest.approx([opens[0] + mb.HOLD, opens[2] - mb.SETUP])
    assert changes(signals["cen"]) == pytest.approx([opens[0] - mb.SETUP, opens[2] + mb.HOLD])


def test_a_reset_in_a_write_falls_inside_the_access_and_rises_in_the_low_half():
    signals, opens = mb.stimulus([("r", 1, None), ("reset", 9, 0xFFFF)])
    falls_and_rises = changes(signals["rst_n"])
    assert falls_and_rises[:2] == pytest.approx([mb.RESET_END, opens[1] + mb.RESET_DELAY])
    # released after CLK falls at the widest duty, and before the next edge
    assert opens[1] + 0.6 * mb.PERIOD < falls_and_rises[2] < opens[1] + mb.PERIOD


def test_a_word_cut_short_by_a_reset_is_never_expected():
    start = {9: 0x1234, 0: 0xAAAA}
    assert mb.expected_reads([("reset", 9, 0xFFFF), ("r", 0, None)], start) == {1: 0xAAAA}
    with pytest.raises(ValueError):
        mb.expected_reads([("reset", 9, 0xFFFF), ("r", 9, None)], start)


def test_power_reads_flip_every_dout_and_step_three_or_four_address_bits():
    words = {address: 0xAAAA if address & 1 else 0x5555 for address in range(mb.WORDS)}
    reads = mb.POWER_READS
    assert sorted(reads[1:]) == list(range(mb.WORDS))
    for before, after in zip(reads, reads[1:]):
        assert words[before] ^ words[after] == 0xFFFF
        assert bin(before ^ after).count("1") in (3, 4)


def test_clock_duty_and_stop():
    points = mb.clock(0.4, 3)
    highs = [(rise, fall) for (rise, up), (fall, _) in zip(points[1::2], points[2::2]) if up]
    assert [fall - rise for rise, fall in highs] == pytest.approx([0.4 * mb.PERIOD] * 3)
    stopped = mb.clock(0.5, 10, stop=mb.edge_time(2))
    assert len(stopped) == 1 + 2 * 2


def test_a_pattern_file_of_the_wrong_length_is_refused(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0000\n" * 15)
    with pytest.raises(SystemExit):
        mb.read_pattern(path)
