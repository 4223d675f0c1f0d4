# ----------------------------------------------------------------------------
# test_layout_records.py   Threshold gradient of the drawn op-amp's records
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import layout_records                              # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
OWNERS = {(NFET, "ga", frozenset(("da", "s"))): "XA",
          (NFET, "gb", frozenset(("db", "s"))): "XB",
          (PFET, "gc", frozenset(("dc", "vdda"))): "XC"}
PLACE = {"XA": [(0.0, 0.0), (2.0, 4.0)], "XB": [(10.0, 0.0)], "XC": [(10.0, 4.0)]}
MERGED = (f"XM1 da ga s vssa {NFET} w=4 l=0.5 m=2\n"
          f"XM2 s gb db vssa {NFET} w=4 l=0.5 m=1\n"
          f"XM3 dc gc vdda vdda {PFET} w=4 l=0.5 m=1\n"
          f"XM4 s s s vssa {NFET} w=4 l=0.5 m=1\n"
          "Cw0 da db 1f\n")


def offsets(text):
    return {gate: float(value) for gate, value in re.findall(r"^Vgrade\d+ grade\d+ (\S+) dc (\S+)$", text, re.M)}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_gradient_in_x_follows_the_mean_finger_position():
    found = offsets(layout_records.graded(MERGED, 0, PLACE, OWNERS))
    # x from 0 to 10: XA's mean at 1, XB and XC at 10, 1 mV across
    assert found["ga"] == pytest.approx(0.4e-3)
    assert found["gb"] == pytest.approx(-0.5e-3)
    assert found["gc"] == pytest.approx(0.5e-3)


def test_gradient_in_y_uses_the_other_coordinate():
    found = offsets(layout_records.graded(MERGED, 1, PLACE, OWNERS))
    assert found["ga"] == pytest.approx(0.0)
    assert found["gb"] == pytest.approx(0.5e-3)
    assert found["gc"] == pytest.approx(0.5e-3)


def test_gate_moves_behind_its_source_and_the_rest_stays():
    text = layout_records.graded(MERGED, 0, PLACE, OWNERS)
    assert re.search(rf"^Vgrade0 grade0 ga dc \S+\nXM1 da grade0 s vssa {NFET} w=4 l=0.5 m=2$", text, re.M)
    assert f"XM4 s s s vssa {NFET} w=4 l=0.5 m=1" in text
    assert "Cw0 da db 1f" in text


def test_order_of_the_merged_devices_does_not_matter():
    reversed_text = "\n".join(reversed(MERGED.splitlines())) + "\n"
    assert offsets(layout_records.graded(reversed_text, 0, PLACE, OWNERS)) == \
        offsets(layout_records.graded(MERGED, 0, PLACE, OWNERS))


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------
def test_device_without_fingers_is_refused():
    with pytest.raises(SystemExit, match="XB has no finger"):
        layout_records.graded(MERGED, 0, {"XA": PLACE["XA"], "XC": PLACE["XC"]}, OWNERS)


def test_schematic_device_missing_from_the_netlist_is_refused():
    with pytest.raises(SystemExit, match="no merged device for XB"):
        layout_records.graded(MERGED.replace("XM2 s gb db", "XM2 s gx db"), 0, PLACE, OWNERS)


def test_missing_or_empty_finger_list_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(layout_records, "FINGERS", tmp_path / "fingers.txt")
    with pytest.raises(SystemExit, match="missing"):
        layout_records.positions()
    (tmp_path / "fingers.txt").write_text("# header only\n")
    with pytest.raises(SystemExit, match="lists no finger"):
        layout_records.positions()


@pytest.mark.parametrize("line", ["XA 1.0", "XA one 2.0", "XA 1.0 2.0 3.0"])
def test_garbled_finger_line_is_refused(tmp_path, monkeypatch, line):
    monkeypatch.setattr(layout_records, "FINGERS", tmp_path / "fingers.txt")
    (tmp_path / "fingers.txt").write_text(f"# header\n{line}\n")
    with pytest.raises(ValueError):
        layout_records.positions()


# ----------------------------------------------------------------------------
# Port resistance of the resistive extraction
# ----------------------------------------------------------------------------
RESISTIVE = ("Xa outp__t1 g s vssa nfet\n"
             "Xb outp__t2 g s vssa nfet\n"
             "R0 outp outp__n1 2.0\n"
             "R1 outp__n1 outp__t1 4.0\n"
             "R2 outp__t2 outp__n1 8.0\n"
             "R3 outp__t1 outp__stray 1e6\n"
             "R4 vssa__x vssa__y 5.0\n")


def test_port_resistance_shares_the_current_equally():
    found = layout_records.port_resistance(RESISTIVE)
    # 2 Ohm carries all of it, then half through 4 Ohm and half through 8 Ohm
    assert found["outp"] == pytest.approx(2.0 + (4.0 + 8.0) / 4, rel=1e-9)
    assert found["outn"] == 0.0
    assert found["vssa"] == 0.0


def test_lumped_netlist_puts_each_port_in_series():
    text = layout_records.lumped(".subckt opamp inp inn outp outn ncm vcm ibt ibf vdda vssa\n.ends opamp\n",
                                 dict.fromkeys(layout_records.PORTS, 2.5))
    assert ".subckt opamp_core " in text
    assert re.search(r"^Rport_outp outp outp_core 2.5$", text, re.M)
    with pytest.raises(SystemExit):
        layout_records.lumped("* no subcircuit\n", dict.fromkeys(layout_records.PORTS, 1.0))
