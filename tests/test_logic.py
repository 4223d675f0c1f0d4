# ----------------------------------------------------------------------------
# test_logic.py   Trim logic bench and its output parsing
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from kirq.logic import LogicError, count, simulate

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

with open(CASES / "logic_outputs.toml", "rb") as handle:
    OUTPUTS = tomllib.load(handle)["output"]

GOOD = [case for case in OUTPUTS if "count" in case]
BAD  = [case for case in OUTPUTS if "count" not in case]


@pytest.mark.parametrize("case", GOOD, ids=[case["case"] for case in GOOD])
def test_count_reads_its_line(case):
    assert count(case["text"], case["name"]) == case["count"]


@pytest.mark.parametrize("case", BAD, ids=[case["case"] for case in BAD])
def test_count_refuses_bad_output(case):
    with pytest.raises(LogicError):
        count(case["text"], case["name"])


def test_simulate_needs_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicError, match="iverilog"):
        simulate([ROOT / "rtl" / "trim_ctrl.sv"], ROOT / "benches" / "logic" / "trim_ctrl_tb.sv",
                 tmp_path)


def test_bench_passes_on_the_rtl(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["mismatches = 0", "unknown_outputs = 0"]
