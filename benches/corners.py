# ----------------------------------------------------------------------------
# corners.py   Model headers and cell netlist for runs outside sign-off
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
CELLS = ("opamp", "bias_tuned", "bias_fixed", "capbank", "trim_driver", "vcm_gen", "test_switch")


def header(spec, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{spec.replace(':', '_')}.spice"
    text = subprocess.run(["sh", str(ROOT / "benches" / "blocks" / "header.sh"), spec],
                          check=True, capture_output=True, text=True).stdout
    path.write_text(text)
    return path


def netlist(folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text("".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS))
    return path


def supply(spec):
    return float(spec.split(":")[3])
