# ----------------------------------------------------------------------------
# test_merge.py   Finger merge of extracted netlists
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

MERGE = Path(__file__).resolve().parent.parent / "layout" / "merge.tcl"
NFET  = "sky130_fd_pr__nfet_01v8"


def merged(tmp_path, text):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(text)
    subprocess.run(["tclsh", str(MERGE), str(source), str(target)], check=True)
    return [line for line in target.read_text().splitlines() if line.startswith("XM")]


def sizes(line):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


def test_fingers_between_the_same_nets_become_one_multiple(tmp_path):
    lines = merged(tmp_path, f"X0 a g b s {NFET} ad=1 pd=4 as=3 ps=8 w=4 l=0.5\n"
                             f"X1 b g a s {NFET} ad=5 pd=12 as=7 ps=16 w=4 l=0.5\n")
    assert len(lines) == 1
    found = sizes(lines[0])
    # a collects 1 and 7, b collects 3 and 5, over two fingers
    assert (found["ad"], found["as"]) == (pytest.approx(4.0), pytest.approx(4.0))
    assert (found["pd"], found["ps"]) == (pytest.approx(10.0), pytest.approx(10.0))
    assert found["m"] == 2 and found["mult"] == 2


def test_unequal_sides_keep_their_own_areas_in_both_orders(tmp_path):
    one = sizes(merged(tmp_path, f"X0 a g b s {NFET} ad=1 pd=4 as=3 ps=8 w=4 l=0.5\n")[0])
    two = sizes(merged(tmp_path, f"X0 b g a s {NFET} ad=3 pd=8 as=1 ps=4 w=4 l=0.5\n")[0])
    assert one == two
    assert (one["ad"], one["as"]) == (pytest.approx(1.0), pytest.approx(3.0))


def test_shorted_dummy_counts_its_diffusion_once(tmp_path):
    found = sizes(merged(tmp_path, f"X0 t t t s {NFET} ad=1 pd=4 as=3 ps=8 w=4 l=0.5\n"
                                   f"X1 t t t s {NFET} ad=2 pd=6 as=2 ps=6 w=4 l=0.5\n")[0])
    # 8 um2 and 24 um of diffusion over two fingers, split between the sides
    assert (found["ad"], found["as"]) == (pytest.approx(2.0), pytest.approx(2.0))
    assert (found["pd"], found["ps"]) == (pytest.approx(6.0), pytest.approx(6.0))
    assert found["m"] == 2


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        subprocess.run(["tclsh", str(MERGE), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                       check=True, capture_output=True)
