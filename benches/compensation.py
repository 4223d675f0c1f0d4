# ----------------------------------------------------------------------------
# compensation.py   Trim bench with each part of the compensation removed
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

from corners import ROOT, header, netlist

FOLDER   = ROOT / "build" / "compensation"
CASES    = ROOT / "tests" / "cases"
TREE     = ("spice", "benches", "model", "build/layout")
WORKERS  = 3
CENTRE   = 6.4
FIGURE   = re.compile(r"^(\w+) += ([-+0-9.eE]+)$", re.M)

CORNERS  = {"tt": 1.8, "slow_cold": 1.62, "fast_hot": 1.98}
VARIANTS = ("as_built", "rc_shorted", "fixed_bias")
NAMES    = ("code", "fc_mhz", "centre_error_pct", "ripple_db", "irr_db")


# ----------------------------------------------------------------------------
# Variant trees
# ----------------------------------------------------------------------------
# The as-built filter is copied as well, to run through the same paths as the
# patched variants.
def tree(variant):
    root = FOLDER / variant
    shutil.rmtree(root, ignore_errors=True)
    for part in TREE:
        shutil.copytree(ROOT / part, root / part, ignore=shutil.ignore_patterns("__pycache__"))

    if variant != "as_built":
        with open(CASES / f"compensation_{variant}.patch") as patch:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=root, stdin=patch, check=True)
    netlist(root, root=root)
    return root


# ----------------------------------------------------------------------------
# Trim bench at one corner
# ----------------------------------------------------------------------------
# the first line of the bench's own message, else the last line of a traceback
def failure(log):
    lines = log.strip().splitlines() or ["trim bench gave no figures and no message"]
    own = [line for line in lines if line.startswith("error: ")]
    return own[0][len("error: "):] if own else lines[-1]


def run(variant, corner, model):
    root = FOLDER / variant
    folder = root / corner
    folder.mkdir()
    vdd = str(CORNERS[corner])
    environment = {**os.environ, "SIGNOFF_HEADER": str(model),
                   "SIGNOFF_NETLIST": str(root / "cells.spice"),
                   "SIGNOFF_VDD": vdd, "SIGNOFF_VCCD": vdd}
    bench = subprocess.run([sys.executable, str(root / "benches" / "trim.py")], cwd=folder,
                           capture_output=True, text=True, env=environment)
    (folder / "trim.log").write_text(bench.stdout + bench.stderr)

    figures = {name: float(value) for name, value in FIGURE.findall(bench.stdout)}
    if bench.returncode or "fc_mhz" not in figures:
        return variant, corner, {"failed": failure(bench.stderr)}
    figures["centre_error_pct"] = (figures["fc_mhz"] / CENTRE - 1) * 100
    return variant, corner, figures


def main():
    models = {corner: header(corner, FOLDER / "models") for corner in CORNERS}
    for variant in VARIANTS:
        tree(variant)

    jobs = [(variant, corner, models[corner]) for variant in VARIANTS for corner in CORNERS]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run, *zip(*jobs)))

    print("variant,corner," + ",".join(NAMES) + ",failure")
    for variant, corner, figures in results:
        if "failed" in figures:
            print(f"{variant},{corner}," + ",".join("-" for _ in NAMES) + ","
                  + figures["failed"].replace(",", ";"))
            continue
        values = [f"{int(figures['code'])}"] + [f"{figures[name]:.4g}" for name in NAMES[1:]]
        print(f"{variant},{corner}," + ",".join(values) + ",")


if __name__ == "__main__":
    main()
