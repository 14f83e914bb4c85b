import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import flow  # noqa: E402


def path(port, arrival, kind):
    return "\n".join([f"Startpoint: reg_{port} (rising edge-triggered flip-flop clocked by clk)",
                      f"Endpoint: {port} (output port)", "Path Group: path delay", f"Path Type: {kind}", "",
                      "    Delay      Time   Description", f"   0.3000    {arrival:.4f} ^ {port} (out)",
                      f"             {arrival:.4f}   data arrival time", "", f"   1.0000    1.0000   {kind}_delay", ""])


def log(addresses, wordline, period=10.0):
    lines = [] if period is None else [f"period {period}"]
    return "\n".join(lines + [path(f"ADDR_Q[{bit}]", value, "max") for bit, value in enumerate(addresses)] +
                     [path("WLEN", wordline, "min")])


@pytest.mark.parametrize("addresses", [[9.70, 9.62, 9.61, 9.60], [9.60, 9.61, 9.62, 9.70]])
def test_latest_address_sets_the_lead(addresses):
    assert flow.addr_q_lead(log(addresses, 0.75), "slow") == pytest.approx(1.05)


def test_lead_is_taken_over_one_period():
    assert flow.addr_q_lead(log([4.5, 4.5, 4.6, 4.5], 0.4, period=5.0), "slow") == pytest.approx(0.8)


def test_lagging_address_is_negative():
    assert flow.addr_q_lead(log([9.5, 9.5, 10.9, 9.5], 0.8), "slow") == pytest.approx(-0.1)


def test_missing_port_fails():
    text = "period 10.0\n" + "\n".join(path(f"ADDR_Q[{bit}]", 9.5, "max") for bit in range(3)) + path("WLEN", 0.8, "min")
    with pytest.raises(flow.FlowError, match=r"ADDR_Q\[3\]"):
        flow.addr_q_lead(text, "slow")


def test_missing_period_fails():
    with pytest.raises(flow.FlowError, match="period"):
        flow.addr_q_lead(log([9.5, 9.5, 9.5, 9.5], 0.8, period=None), "slow")


def reopen_log(addresses, wordline):
    return "\n".join([path(f"ADDR_Q[{bit}]", value, "min") for bit, value in enumerate(addresses)] +
                     [path("WLEN", wordline, "max")])


@pytest.mark.parametrize("addresses", [[6.10, 6.40, 6.30, 6.20], [6.40, 6.30, 6.20, 6.10]])
def test_earliest_address_sets_the_reopening(addresses):
    assert flow.addr_q_reopen(reopen_log(addresses, 5.3), "fast") == pytest.approx(0.8)


def test_address_back_before_the_wordline_closes_is_negative():
    assert flow.addr_q_reopen(reopen_log([6.1, 5.2, 6.1, 6.1], 5.3), "fast") == pytest.approx(-0.1)


def test_reopening_without_wordline_fails():
    text = "\n".join(path(f"ADDR_Q[{bit}]", 6.0, "min") for bit in range(4))
    with pytest.raises(flow.FlowError, match="WLEN"):
        flow.addr_q_reopen(text, "fast")


def drc_report(tmp_path, text):
    folder = tmp_path / "reports" / "ihp-sg13g2" / flow.DESIGN / "base"
    folder.mkdir(parents=True)
    (folder / "5_route_drc.rpt").write_text(text)


def test_route_markers_are_counted(tmp_path):
    marker = "violation type: Metal Spacing\n\tsrcs: net:VDD net:PRE_N\n\tbbox = (1, 2) - (3, 4) on Layer Metal3\n"
    drc_report(tmp_path, marker * 3)
    assert flow.route_violations(tmp_path) == 3


def test_clean_route_reads_zero(tmp_path):
    drc_report(tmp_path, "")
    assert flow.route_violations(tmp_path) == 0


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(tmp_path)


def reset_log(addresses, wordline):
    return "\n".join([path(f"ADDR_Q[{bit}]", value, "min") for bit, value in enumerate(addresses)] +
                     [path("WLEN", wordline, "max")])


@pytest.mark.parametrize("addresses", [[0.80, 0.95, 0.90, 0.85], [0.95, 0.90, 0.85, 0.80]])
def test_earliest_address_sets_the_reset_lead(addresses):
    assert flow.reset_lead(reset_log(addresses, 0.6), "slow") == pytest.approx(0.2)


def test_address_cleared_before_the_wordline_closes_is_negative():
    assert flow.reset_lead(reset_log([0.9, 0.5, 0.9, 0.9], 0.6), "slow") == pytest.approx(-0.1)


def pin_log(setup, hold, skip=None):
    lines = ["budget 1.0 1.2"]
    for name in flow.PINS:
        if name != skip:
            lines += [f"pin {name} max {setup[name] if isinstance(setup, dict) else setup}",
                      f"pin {name} min {hold}"]
    return "\n".join(lines) + "\n"


def test_pin_times_are_budget_less_slack():
    setup = {name: 0.25 for name in flow.PINS}
    setup["din"] = -0.1
    times = flow.pin_times(pin_log(setup, 0.5), "slow")
    assert times["setup_cen_ns"] == pytest.approx(0.75)
    assert times["setup_din_ns"] == pytest.approx(1.1)
    assert times["hold_addr_ns"] == pytest.approx(0.7)


def test_pin_without_paths_fails():
    with pytest.raises(flow.FlowError, match="rst_n"):
        flow.pin_times(pin_log(0.2, 0.3, skip="rst_n"), "slow")
    with pytest.raises(flow.FlowError, match="cen"):
        flow.pin_times(pin_log(0.2, 0.3).replace("pin cen max 0.2", "pin cen max none"), "slow")


def test_missing_budget_fails():
    with pytest.raises(flow.FlowError, match="budget"):
        flow.pin_times(pin_log(0.2, 0.3).replace("budget 1.0 1.2\n", ""), "slow")


def test_slacks_are_read_and_missing_ones_fail():
    assert flow.slacks("worst slack max 0.1396\nworst slack min 0.3017\n", "slow") == {
        "setup_slack": pytest.approx(0.1396), "hold_slack": pytest.approx(0.3017)}
    with pytest.raises(flow.FlowError, match="min"):
        flow.slacks("worst slack max 0.1396\n", "slow")


def test_worst_pulse_width_is_taken():
    table = ("Pin                                      Width     Width     Slack\n"
             "ADDR_Q[0]$_DFF_PN0_/CLK (high)          0.4947    3.9332    3.4384 (MET)\n"
             "data_low[1]$_DFF_PN0_/CLK (low)         0.5100    0.4000   -0.1100 (VIOLATED)\n")
    assert flow.pulse_width(table, "slow") == pytest.approx(-0.11)
    swapped = "\n".join(reversed(table.splitlines()))
    assert flow.pulse_width(swapped, "slow") == pytest.approx(-0.11)


def test_missing_pulse_width_fails():
    with pytest.raises(flow.FlowError, match="pulse width"):
        flow.pulse_width("worst slack max 0.1\n", "slow")
