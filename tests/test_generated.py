import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent

GENERATED = [
    (["tools/macro_bench.py", "pattern", "tests/cases/zeros87.txt"], "benches/macro_pattern.sp"),
    (["tools/macro_bench.py", "access"], "benches/macro_access.sp"),
    (["tools/macro_netlist.py"], "spice/brv_macro.spice"),
    (["tools/leakage_array.py", "tests/cases/zeros87.txt"], "benches/leakage.sp"),
]


@pytest.mark.parametrize("command, committed", GENERATED, ids=[committed for _, committed in GENERATED])
def test_committed_file_is_generated(tmp_path, command, committed):
    out = tmp_path / Path(committed).name
    subprocess.run([sys.executable, *command, str(out)], cwd=ROOT, check=True)
    assert out.read_text() == (ROOT / committed).read_text()
    if committed == "benches/macro_access.sp":
        assert out.with_suffix(".json").read_text() == (ROOT / "benches/macro_access.json").read_text()
