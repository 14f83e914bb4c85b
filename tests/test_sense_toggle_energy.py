import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).parent.parent / "benches" / "sense_offset.sp"

# a constant 10 uA from vdd_sa over the window from 1.5 to 9.95 ns, halved for two reads
KNOWN_FJ = 1.2 * 10e-6 * 8.45e-9 / 2 * 1e15


def toggle_block():
    """The deck's control preamble and its toggling reads, as the bench holds them."""
    text = BENCH.read_text()
    preamble = text[text.index(".control\n") + len(".control\n"):text.index("* one read of a 100 mV split")]
    reads = text[text.index("* two reads of opposite values"):text.index("* bisection over")]
    return preamble + reads


def run(tmp_path, dout):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    sources = "\n".join(f"{name} {node} 0 pwl(0 0 1n 0)" for name, node in
                        (("VSAE_SRC", "sae_src"), ("VISO_SRC", "iso_src"), ("VSET_IN", "set_in"),
                         ("VSET_BL", "set_bl"), ("VSET_BLB", "set_blb")))
    deck = f"""toggling energy on known signals
.param vdd=1.2
.csparam vdd_level={{vdd}}
VDD_SA vdd_sa 0 {{vdd}}
ILOAD vdd_sa 0 dc 10u
{sources}
{dout}
.control
{toggle_block()}
.endc
.end
"""
    path = tmp_path / "toggle.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(sa_energy_toggle\w*_fj) = (\S+)", output, re.M)}
    return figures, output


def test_known_energy_both_splits(tmp_path):
    figures, _ = run(tmp_path, "VDOUT dout 0 pwl(0 0 2.2n 0 2.25n 1.2 6.5n 1.2 6.55n 0)")
    assert figures["sa_energy_toggle_fj"] == pytest.approx(KNOWN_FJ, rel=0.01)
    assert figures["sa_energy_toggle_150_fj"] == pytest.approx(KNOWN_FJ, rel=0.01)


def test_dout_falling_first_fails(tmp_path):
    figures, output = run(tmp_path, "VDOUT dout 0 pwl(0 1.2 2.2n 1.2 2.25n 0 6.5n 0 6.55n 1.2 7.5n 1.2 7.55n 0)")
    assert not figures
    assert "did not change on both reads" in output


def test_dout_that_never_falls_fails(tmp_path):
    figures, _ = run(tmp_path, "VDOUT dout 0 pwl(0 0 2.2n 0 2.25n 1.2)")
    assert not figures


def test_dout_high_at_the_end_fails(tmp_path):
    figures, output = run(tmp_path, "VDOUT dout 0 pwl(0 0 2.2n 0 2.25n 1.2 6.5n 1.2 6.55n 0 9.0n 0 9.05n 1.2)")
    assert not figures
    assert "did not change on both reads" in output


def test_missing_dout_fails(tmp_path):
    figures, _ = run(tmp_path, "")
    assert not figures
