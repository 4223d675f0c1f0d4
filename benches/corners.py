# ----------------------------------------------------------------------------
# corners.py   Model headers and cell netlist for runs outside sign-off
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
CELLS = ("opamp", "bias_tuned", "bias_fixed", "capbank", "gain_slice", "input_bank", "trim_driver",
         "vcm_gen", "test_switch")
DRAWN = ("opamp", "bias_tuned", "bias_fixed", "input_bank", "trim_driver", "vcm_gen", "test_switch")


# a seed turns on the kit's mismatch draws
def header(spec, folder, seed=None):
    folder.mkdir(parents=True, exist_ok=True)
    name = spec.replace(":", "_") + ("" if seed is None else f"_seed{seed}")
    path = folder / f"{name}.spice"
    arguments = [spec] if seed is None else [spec, str(seed)]
    text = subprocess.run(["sh", str(ROOT / "benches" / "blocks" / "header.sh"), *arguments],
                          check=True, capture_output=True, text=True).stdout
    path.write_text(text)
    return path


# the drawn blocks are simulated extracted, as in sign-off
def netlist(folder, root=ROOT):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    parts = []
    for cell in CELLS:
        source = root / "build" / "layout" / f"{cell}.spice" if cell in DRAWN else root / "spice" / f"{cell}.spice"
        if not source.is_file():
            raise SystemExit(f"{source} is missing; run make layout")
        parts.append(source.read_text())
    path.write_text("".join(parts))
    return path


def supply(spec):
    return float(spec.split(":")[3])
