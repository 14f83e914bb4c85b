import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import plots  # noqa: E402
from brevane.snm import SweepError, lobes  # noqa: E402
from brevane.waves import WaveError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
GRID = np.linspace(0.0, VDD, 1201)


def step(threshold):
    return np.where(GRID < threshold, VDD, 0.0)


# sweeps CSV

ACCESS_CSV = """# written by tools/sweeps.py (make sweeps) at commit abc1234: bench macro_access
mode,temp_c,vdd_v,access_ns,split_mv
default,-40,1.14,2.7,98.5
default,-40,1.26,2.3,140.0
"""
POWER_CSV = """# written by tools/sweeps.py (make sweeps) at commit abc1234: bench macro_power
mode,temp_c,vdd_v,read_power_uw,failure
default,25,1.14,410,
default,25,1.26,480,
"""


def test_sweep_csv_reads_rows_and_run(tmp_path):
    path = tmp_path / "access.csv"
    path.write_text(ACCESS_CSV)
    rows, run = plots.read_sweep_csv(path, plots.ACCESS, text_columns={"mode"})
    assert [row["access_ns"] for row in rows] == [2.7, 2.3]
    assert rows[1]["vdd_v"] == 1.26 and rows[0]["mode"] == "default"
    assert run.startswith("tools/sweeps.py (make sweeps) at commit abc1234")


@pytest.mark.parametrize("text", [
    ACCESS_CSV.replace("access_ns,", "access,"),
    ACCESS_CSV.replace("2.3,140.0", "2.3"),
    ACCESS_CSV.replace("98.5", "nan"),
    ACCESS_CSV.replace("98.5", "9 8"),
    ACCESS_CSV.splitlines()[0] + "\n" + ACCESS_CSV.splitlines()[1] + "\n",
    "\n".join(ACCESS_CSV.splitlines()[1:]) + "\n",
    "",
])
def test_garbled_sweep_csv_fails(tmp_path, text):
    path = tmp_path / "access.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_sweep_csv(path, plots.ACCESS, text_columns={"mode"})


def standby_csv(rows):
    header = ",".join(plots.STANDBY)
    lines = [",".join(str(value) for value in row) for row in rows]
    return "# written by tools/sweeps.py (make sweeps) at commit abc1234: bench macro_idle\n" + "\n".join([header] + lines) + "\n"


def test_standby_plot_from_a_known_sweep(tmp_path):
    path = tmp_path / "standby.csv"
    parts = len(plots.STANDBY) - 2
    path.write_text(standby_csv([[temp, 1.2] + [float(index + 1) for index in range(parts)] for temp in (-40, 25, 85)]))
    plots.main(["standby", str(path), "--out", str(tmp_path / "standby.png")])
    assert (tmp_path / "standby.png").stat().st_size > 0


def test_standby_plot_of_the_old_record_fails(tmp_path):
    path = tmp_path / "standby.csv"
    path.write_text("# written by tools/sweeps.py (make sweeps) at commit abc1234\nclock,temp_c,vdd_v,standby_macro_ua\n"
                    "running,25,1.2,19.5\n")
    assert plots.main(["standby", str(path), "--out", str(tmp_path / "standby.png")]) == 1
    assert not (tmp_path / "standby.png").exists()


@pytest.mark.parametrize("missing", ["access.csv", "power.csv"])
def test_missing_access_or_power_sweep_fails(tmp_path, missing):
    for name, text in (("access.csv", ACCESS_CSV), ("power.csv", POWER_CSV)):
        if name != missing:
            (tmp_path / name).write_text(text)
    assert plots.main(["access", str(tmp_path / "access.csv"), "--power", str(tmp_path / "power.csv"),
                       "--out", str(tmp_path / "access.png")]) == 1
    assert not (tmp_path / "access.png").exists()


def test_access_plot_from_a_known_sweep(tmp_path):
    (tmp_path / "access.csv").write_text(ACCESS_CSV)
    (tmp_path / "power.csv").write_text(POWER_CSV)
    assert plots.main(["access", str(tmp_path / "access.csv"), "--power", str(tmp_path / "power.csv"),
                       "--out", str(tmp_path / "access.png")]) == 0
    assert (tmp_path / "access.png").stat().st_size > 1000


def test_access_plot_fails_on_a_power_record_without_power(tmp_path):
    (tmp_path / "access.csv").write_text(ACCESS_CSV)
    (tmp_path / "power.csv").write_text(POWER_CSV.replace("read_power_uw", "power"))
    assert plots.main(["access", str(tmp_path / "access.csv"), "--power", str(tmp_path / "power.csv"),
                       "--out", str(tmp_path / "access.png")]) == 1


# butterfly squares

@pytest.mark.parametrize("trip_b, trip_a", [(0.4, 0.5), (0.5, 0.4)])
def test_squares_match_the_lobes_in_both_orders(trip_b, trip_a):
    curves = (GRID, step(trip_b), GRID, step(trip_a))
    squares = plots.lobe_squares(*curves)
    snm0, snm1 = lobes(*curves)
    assert squares[0][2] == pytest.approx(snm0, abs=1e-9)
    assert squares[1][2] == pytest.approx(snm1, abs=1e-9)
    assert squares[0][2] == pytest.approx(trip_b, abs=2e-3)
    assert squares[1][2] == pytest.approx(trip_a, abs=2e-3)


def test_squares_of_a_finite_gain_curve_by_hand():
    # the case worked in the SNM tests: stored 0 from (0, 0.5) with side 0.475, stored 1 from
    # (0.775, 0.075) with side 0.425
    ramp = np.clip(VDD - 3.0 * (GRID - 0.4), 0.0, VDD)
    (x0, y0, side0), (x1, y1, side1) = plots.lobe_squares(GRID, ramp, GRID, step(0.5))
    assert (x0, y0, side0) == pytest.approx((0.0, 0.5, 0.475), abs=3e-3)
    assert (x1, y1, side1) == pytest.approx((0.775, 0.075, 0.425), abs=3e-3)


def test_squares_sit_in_their_own_lobe():
    (x0, y0, side0), (x1, y1, side1) = plots.lobe_squares(GRID, step(0.4), GRID, step(0.5))
    # stored 0 is A low and B high, stored 1 the other way round
    assert x0 + side0 / 2 < y0 + side0 / 2
    assert x1 + side1 / 2 > y1 + side1 / 2


def test_one_lobe_has_no_square():
    falling = VDD - GRID
    with pytest.raises(plots.PlotError):
        plots.lobe_squares(GRID, falling * 0.5, GRID, VDD - 0.5 * GRID)


def test_butterfly_of_a_garbled_sweep_fails(tmp_path):
    with pytest.raises(SweepError):
        plots.plot_butterfly(CASES / "snm_garbled", tmp_path / "b.png", run="test")
    with pytest.raises(SweepError):
        plots.plot_butterfly(CASES / "snm_truncated", tmp_path / "b.png", run="test")


def test_butterfly_plot_gives_the_lobes(tmp_path):
    snm0, snm1 = plots.plot_butterfly(CASES / "snm_unequal", tmp_path / "b.png", run="test")
    assert (snm0, snm1) == pytest.approx(lobes(*_sweeps(CASES / "snm_unequal")))


def _sweeps(folder):
    from brevane import snm
    a, b = snm.read_sweep(folder / snm.FORCE_A, "a", "b")
    c, d = snm.read_sweep(folder / snm.FORCE_B, "b", "a")
    return a, b, c, d


# one read

@pytest.mark.parametrize("name, word", [("access_slow_first", 3), ("access_slow_second", 12)])
def test_read_plot_takes_the_slowest_read(tmp_path, name, word):
    address, bit, access_ns, _ = plots.plot_read(CASES / name, tmp_path / "r.png", CASES / name / "schedule.json", run="test")
    assert address == word
    assert bit == 3
    assert access_ns == pytest.approx(1.63, abs=0.002)


def test_read_plot_gives_the_known_split(tmp_path):
    case = CASES / "access_known"
    _, _, access_ns, split = plots.plot_read(case, tmp_path / "r.png", case / "schedule.json", run="test")
    assert access_ns == pytest.approx(1.15, abs=0.002)
    assert split == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("name", ["access_truncated", "access_stuck"])
def test_read_plot_of_a_bad_run_fails(tmp_path, name):
    with pytest.raises(WaveError):
        plots.plot_read(CASES / name, tmp_path / "r.png", CASES / name / "schedule.json", run="test")


def test_read_plot_without_waves_fails(tmp_path):
    with pytest.raises(WaveError):
        plots.plot_read(tmp_path, tmp_path / "r.png", CASES / "access_known" / "schedule.json", run="test")


# offset samples

def offset_folder(tmp_path, values, corner="ff_hot"):
    folder = tmp_path / "sense_offset"
    for number, value in enumerate(values, 1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"sae_dout_ps = 180.1\noffset_mv = {value}\nsa_energy_fj = 90\n")
    return folder


def test_offset_samples_in_sample_order(tmp_path):
    values = [float(value) for value in range(-5, 7)]
    corner, found = plots.offset_samples(offset_folder(tmp_path, values))
    assert corner == "ff_hot"
    assert list(found) == values


def test_offset_plot_gives_mean_and_sigma(tmp_path):
    mean, sigma = plots.plot_offset(offset_folder(tmp_path, [-4.0, 0.0, 4.0, 8.0]), tmp_path / "o.png", run="test")
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(np.std([-4, 0, 4, 8], ddof=1))


@pytest.mark.parametrize("log", ["sae_dout_ps = 180\n", "offset_mv = -\n", "offset_mv = 1\noffset_mv = 2\n",
                                 "offset_mv = inf\n"])
def test_garbled_offset_sample_fails(tmp_path, log):
    folder = offset_folder(tmp_path, [1.0, 2.0, 3.0])
    (folder / "ff_hot_sample_2" / "run.log").write_text(log)
    with pytest.raises(plots.PlotError):
        plots.offset_samples(folder)


def test_offset_sample_without_log_fails(tmp_path):
    folder = offset_folder(tmp_path, [1.0, 2.0, 3.0])
    (folder / "ff_hot_sample_3" / "run.log").unlink()
    with pytest.raises(plots.PlotError):
        plots.offset_samples(folder)


def test_offset_samples_of_two_corners_fail(tmp_path):
    folder = offset_folder(tmp_path, [1.0, 2.0])
    (folder / "tt_sample_1").mkdir()
    (folder / "tt_sample_1" / "run.log").write_text("offset_mv = 1\n")
    with pytest.raises(plots.PlotError):
        plots.offset_samples(folder)


def test_no_offset_samples_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.offset_samples(tmp_path)


# rows table

LIMITS = """
kind = "models"
[[spec]]
name = "access_time"
figure = "macro_access.access_ns"
max = 4.0
unit = "ns"
about = "Clock edge to valid output"

[[spec]]
name = "access_time_stretch"
figure = "macro_access.access_ns"
max = 2.5
unit = "ns"
about = "Clock edge to valid output (stretch)"
stretch = true

[[spec]]
name = "read_snm_1"
figure = "snm.read_snm1_mv"
min = 50
unit = "mV"
about = "Read SNM, stored 1"

[[spec]]
name = "read_power"
figure = "macro_power.read_power_uw"
max = 500
unit = "uW"
about = "Read power"

[[spec]]
name = "model_agreement"
figure = "model.access_error_pct"
max = 10
unit = "%"
about = "Model against transistors"
"""

CONFIG = """
include = "{include}"
[vars]
stimulus = "benches"
[[cell]]
name = "brv_column"
layout = "build/layout/brv_column.gds"
[[bench]]
name = "macro_access"
deck = "$stimulus/macro_access.sp"
[[bench]]
name = "macro_power"
deck = "$stimulus/macro_power.sp"
[[bench]]
name = "snm"
deck = "benches/snm.sp"
[[bench]]
name = "model"
command = "python3 tools/model_bench.py"
[[spec]]
name = "sense_offset_nominal"
figure = "snm.read_snm0_mv"
min = -6
max = 6
unit = "mV"
about = "Own row"
"""


ENERGY_LOG = """energy_array_fj = -1.6
energy_bitlines_fj = 562.8
energy_sense_fj = 2899.4
energy_control_fj = 1750.7
energy_decoder_fj = 441.1
energy_sequencer_fj = 1031.0
read_power_uw = 668.34
bit_errors = 0
"""


def report(figures, items, notes, values):
    return {"version": "1.6c", "name": "test", "figures": figures, "inputs": {},
            "checks": {"spec": {"status": "open", "items": items, "notes": notes}}}, values


def good_report():
    figures = {"spec.access_time": 2.7067, "spec.access_time_stretch": 2.7067, "spec.read_snm_1": 184.7593,
               "spec.read_power": 612.0, "spec.sense_offset_nominal": 0.5}
    items = [{"name": "access_time", "status": "pass", "text": "2.7067 ns"},
             {"name": "read_snm_1", "status": "pass", "text": "184.76 mV"},
             {"name": "read_power", "status": "fail", "text": "612 uW", "pending": "over"},
             {"name": "model_agreement", "status": "fail", "text": "no bench", "pending": "not built"},
             {"name": "sense_offset_nominal", "status": "pass", "text": "0.5 mV"}]
    notes = ["stretch row access_time_stretch, missed on the schematic: 2.7067 ns (at most 2.5) at ss_cold vdd=1.14"]
    values = ("row,where,value,unit,netlist\n"
              "access_time,tt vdd=1.14,2.3,ns,schematic\naccess_time,ss_cold vdd=1.14,2.7067,ns,schematic\n"
              "access_time_stretch,ss_cold vdd=1.14,2.7067,ns,schematic\n"
              "read_snm_1,\"tt, 3sigma of 30 samples\",240.1,mV,schematic\n"
              "read_snm_1,\"fs_hot, 3sigma of 30 samples\",184.7593,mV,schematic\n"
              "read_power,tt,612.0,uW,schematic\n"
              "sense_offset_nominal,tt,0.5,mV,schematic\nsense_offset_nominal,ff_hot,0.5,mV,schematic\n")
    return report(figures, items, notes, values)


def write_project(tmp_path, content=None, values=None, name="test"):
    limits = tmp_path / "test.limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / f"{name}.toml"
    config.write_text(CONFIG.format(include=limits))
    content, table = good_report() if content is None else (content, values)
    folder = tmp_path / "signoff" / name
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(content if isinstance(content, str) else json.dumps(content))
    (folder / "spec" / "values.csv").write_text(table)
    (folder / "spec" / "macro_power" / "tt").mkdir(parents=True)
    (folder / "spec" / "macro_power" / "tt" / "run.log").write_text(ENERGY_LOG)
    return config, tmp_path / "signoff"


def rows_of(tmp_path, **arguments):
    config, signoff = write_project(tmp_path, **arguments)
    [(_, run, lines)] = plots.rows_tables([config], "run of test", signoff)
    assert run == "run of test"
    return {line["name"]: line for line in lines}


def test_rows_take_worst_corner_status_and_source(tmp_path):
    rows = rows_of(tmp_path)
    assert rows["access_time"]["worst"] == "2.707 ns"
    assert rows["access_time"]["where"] == "ss_cold vdd=1.14"
    assert rows["access_time"]["limit"] == "at most 4 ns"
    assert rows["access_time"]["status"] == "met"
    assert rows["access_time"]["source"] == "extracted column"
    assert rows["access_time_stretch"]["status"] == "missed (stretch)"
    assert rows["read_snm_1"]["where"] == "fs_hot, 3 sigma of 30 samples"
    assert rows["read_snm_1"]["source"] == "schematic"
    assert rows["read_snm_1"]["limit"] == "at least 50 mV"
    assert rows["read_power"]["status"] == "missed (open)"
    assert rows["model_agreement"]["status"] == "not measured (open)"
    assert rows["model_agreement"]["worst"] == "-"
    assert rows["sense_offset_nominal"]["limit"] == "-6 to 6 mV"
    assert rows["sense_offset_nominal"]["where"] == "every corner"
    assert rows["sense_offset_nominal"]["specification"] is False
    assert rows["access_time"]["specification"] is True


def test_rows_write_rst_and_markdown(tmp_path, capsys):
    config, signoff = write_project(tmp_path)
    out = tmp_path / "rows.rst"
    plots.write_rows(out, "run of test", configs=[config], signoff=signoff)
    text = out.read_text()
    assert text.splitlines()[0].startswith(".. generated by tools/plots.py rows from ")
    assert "report.json (run of test)" in text.splitlines()[0]
    assert "   * - ``access_time``: Clock edge to valid output" in text
    assert ".. energy split" in text
    assert "     - 2899 fJ" in text
    capsys.readouterr()
    plots.write_rows(out, "run of test", markdown=True, configs=[config], signoff=signoff)
    markdown = capsys.readouterr().out
    assert "| `access_time`: Clock edge to valid output | at most 4 ns | 2.707 ns | ss_cold vdd=1.14 |" in markdown
    assert "| Sequencer, synthesized gates | 1031 fJ | 103.1 uW |" in markdown
    assert "| Total | 6683 fJ | 668.3 uW |" in markdown


def test_energy_of_a_known_log(tmp_path):
    (tmp_path / "run.log").write_text(ENERGY_LOG)
    energy, power = plots.read_energy(tmp_path)
    assert energy["sense"] == pytest.approx(2899.4)
    assert energy["bitlines"] == pytest.approx(562.8)
    assert list(energy) == ["array", "bitlines", "sense", "control", "decoder", "sequencer"]
    assert power == pytest.approx(668.34)


@pytest.mark.parametrize("log", [ENERGY_LOG.replace("energy_sense_fj = 2899.4\n", ""),
                                 ENERGY_LOG.replace("2899.4", "2899.4.1"),
                                 ENERGY_LOG.replace("668.34", "1336.68"),
                                 ENERGY_LOG.replace("562.8", "nan"), ""])
def test_garbled_energy_log_fails(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(plots.PlotError):
        plots.read_energy(tmp_path)


def test_missing_energy_run_fails(tmp_path):
    config, signoff = write_project(tmp_path)
    (signoff / "test" / "spec" / "macro_power" / "tt" / "run.log").unlink()
    with pytest.raises(plots.PlotError):
        plots.write_rows(tmp_path / "rows.rst", "run", configs=[config], signoff=signoff)


def test_missing_report_fails(tmp_path):
    config, signoff = write_project(tmp_path)
    (signoff / "test" / "report.json").unlink()
    with pytest.raises(plots.PlotError):
        plots.rows_tables([config], "run", signoff)


def test_missing_values_fail(tmp_path):
    config, signoff = write_project(tmp_path)
    (signoff / "test" / "spec" / "values.csv").unlink()
    with pytest.raises(plots.PlotError):
        plots.rows_tables([config], "run", signoff)


def test_garbled_report_fails(tmp_path):
    text = json.dumps(good_report()[0])[:-40]
    config, signoff = write_project(tmp_path, content=text, values=good_report()[1])
    with pytest.raises(plots.PlotError):
        plots.rows_tables([config], "run", signoff)


def edited(change):
    content, values = good_report()
    change(content)
    return {"content": content, "values": values}


@pytest.mark.parametrize("change", [
    lambda report: report["checks"]["spec"]["items"].pop(0),
    lambda report: report["checks"]["spec"].update(notes=[]),
    lambda report: report["figures"].update({"spec.access_time": 2.5}),
    lambda report: report["figures"].update({"spec.access_time": "fast"}),
    lambda report: report["checks"]["spec"]["items"][0].update(status="n/a"),
    lambda report: report.update(name="other"),
    lambda report: report["checks"].pop("spec"),
])
def test_report_that_disagrees_fails(tmp_path, change):
    with pytest.raises(plots.PlotError):
        rows_of(tmp_path, **edited(change))


def test_report_of_changed_inputs_names_no_commit(tmp_path):
    content, values = good_report()
    content["inputs"] = {"benches/snm.sp": "0" * 64}
    config, signoff = write_project(tmp_path, content=content, values=values)
    with pytest.raises(plots.PlotError, match="has changed since the run"):
        plots.rows_tables([config], None, signoff)


# area

def test_channel_width_of_a_known_netlist(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt block A Y VDD VSS\n"
                    "XMN Y A VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2\n"
                    "XMP Y A VDD VDD sg13_hv_pmos w=0.9u l=0.40u\n"
                    "XINNER A Y VDD VSS other_block\n"
                    "XC Y VSS cparasitic c=5f\n.ends\n")
    assert plots.channel_width(path) == pytest.approx(2.9)


@pytest.mark.parametrize("text", [".subckt block A\n.ends\n", "XMN Y A VSS VSS sg13_lv_nmos l=0.13u\n"])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "block.spice"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.channel_width(path)


def test_synth_area_is_read_once(tmp_path):
    path = tmp_path / "synth_stat.txt"
    path.write_text("   Chip area for module '\\brv_sequencer': 1505.952000\n")
    assert plots.synth_area(path) == pytest.approx(1505.952)
    path.write_text("no area\n")
    with pytest.raises(plots.PlotError):
        plots.synth_area(path)
    with pytest.raises(plots.PlotError):
        plots.synth_area(tmp_path / "absent.txt")
