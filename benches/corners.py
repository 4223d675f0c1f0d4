# ----------------------------------------------------------------------------
# corners.py   Model headers and cell netlist for runs outside sign-off
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
CELLS = ("opamp", "bias_tuned", "bias_fixed", "capbank_i1", "capbank_i2", "capbank_i3", "gain_slice",
         "input_bank", "trim_driver", "vcm_gen", "test_switch")


# the schematic file of each cell, where it is not the cell's own name
def schematic(cell, root=ROOT):
    return root / "spice" / f"{'capbank' if cell.startswith('capbank_') else cell}.spice"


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


# every leaf block is simulated extracted, as in sign-off; the cells in
# schematic_cells are taken from their schematics instead
def netlist(folder, root=ROOT, schematic_cells=()):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    sources = []
    for cell in CELLS:
        source = (schematic(cell, root) if cell in schematic_cells
                  else root / "build" / "layout" / f"{cell}.spice")
        if not source.is_file():
            raise SystemExit(f"{source} is missing; run make layout")
        if source not in sources:
            sources.append(source)
    path.write_text("".join(source.read_text() for source in sources))
    return path


def supply(spec):
    return float(spec.split(":")[3])
