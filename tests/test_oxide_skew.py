import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "oxide_skew.py"
spec = importlib.util.spec_from_file_location("oxide_skew", SCRIPT)
oxide_skew = importlib.util.module_from_spec(spec)
spec.loader.exec_module(oxide_skew)

HEADER = """* fs_hot sample 3
.lib /kit/models/cornerMOSlv.lib mos_fs{suffix}
.lib /kit/models/cornerMOShv.lib mos_fs{suffix}
.lib /kit/models/cornerRES.lib res_typ{suffix}
.option seed=3
.temp 85
"""


@pytest.mark.parametrize("suffix", ["", "_mismatch"])
def test_header_sets_each_oxide(suffix):
    text = oxide_skew.skewed_header(HEADER.format(suffix=suffix), "ff", "ss")
    assert f"cornerMOSlv.lib mos_ff{suffix}\n" in text
    assert f"cornerMOShv.lib mos_ss{suffix}\n" in text
    assert f"cornerRES.lib res_typ{suffix}\n" in text
    assert ".temp 85" in text

    text = oxide_skew.skewed_header(HEADER.format(suffix=suffix), "ss", "ff")
    assert f"cornerMOSlv.lib mos_ss{suffix}\n" in text
    assert f"cornerMOShv.lib mos_ff{suffix}\n" in text


def test_header_without_hv_fails():
    header = "\n".join(line for line in HEADER.format(suffix="").splitlines() if "MOShv" not in line)
    with pytest.raises(oxide_skew.SkewError):
        oxide_skew.skewed_header(header, "ff", "ss")


def test_skew_goes_before_unit():
    assert oxide_skew.tagged("read_snm1_mv", "lvfast") == "read_snm1_lvfast_mv"
    assert oxide_skew.tagged("write0_ps", "lvslow") == "write0_lvslow_ps"


def test_figures_skip_flags():
    text = "write0_ps = 212.5\nerror: write 1 did not flip the cell\nwrite1_ps = failed\n"
    assert oxide_skew.figures(text) == [("write0_ps", "212.5")]


def test_missing_environment_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert oxide_skew.main(["benches/snm.sp"]) != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_deck_body_takes_root(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/spice/brv_macro.spice\n.model m d_cosim(simulation=\"${ROOT}/lib.so\")\n.end\n")
    body = oxide_skew.deck_body(deck, Path("/project"))
    assert body == [".include /project/spice/brv_macro.spice", ".model m d_cosim(simulation=\"/project/lib.so\")"]


def include_case(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "column.spice").write_text(".subckt brv_column a b\n.ends\n")
    (tmp_path / "spice" / "macro.spice").write_text(".SUBCKT brv_macro a b\nxc a b brv_column\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/spice/macro.spice\n.include $ROOT/spice/column.spice\nx1 a b brv_macro\n.end\n")
    return deck


def test_include_of_a_provided_cell_is_left_out(tmp_path):
    deck = include_case(tmp_path)
    body = oxide_skew.deck_body(deck, tmp_path, frozenset({"brv_column", "brv_ctrl_driver"}))
    assert body == [f".include {tmp_path}/spice/macro.spice", "x1 a b brv_macro"]


def test_include_kept_without_provided_cells(tmp_path):
    deck = include_case(tmp_path)
    assert len(oxide_skew.deck_body(deck, tmp_path)) == 3
    assert len(oxide_skew.deck_body(deck, tmp_path, frozenset({"brv_ctrl_driver"}))) == 3


def test_missing_include_fails(tmp_path):
    deck = include_case(tmp_path)
    (tmp_path / "spice" / "column.spice").unlink()
    with pytest.raises(oxide_skew.SkewError):
        oxide_skew.deck_body(deck, tmp_path, frozenset({"brv_column"}))


def test_missing_kit_cells_fail(tmp_path):
    with pytest.raises(oxide_skew.SkewError):
        oxide_skew.kit_cells({"PDK_ROOT": str(tmp_path)})
    with pytest.raises(oxide_skew.SkewError):
        oxide_skew.kit_cells({})
