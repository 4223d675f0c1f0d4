# ----------------------------------------------------------------------------
# crossings.py   Trim and loop benches at the crossings of the ranges
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

from corners import ROOT, header, netlist, supply

FOLDER    = ROOT / "build" / "crossings"
CROSSINGS = ("ss:high:125:1.62", "ff:high:125:1.62", "ff:low:125:1.62",
             "ss:low:-40:1.62", "ff:high:125:1.98", "tt:high:125:1.8")
FIGURE    = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.M)


def loop(spec, model, cells):
    body = (ROOT / "benches" / "loop.spice").read_text().replace("$ROOT", str(ROOT))
    title, rest = body.split("\n", 1)
    deck = FOLDER / f"loop_{spec.replace(':', '_')}.spice"
    deck.write_text(f"{title}\n.include {model}\n.include {cells}\n{rest}")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    figures = FIGURE.findall(run.stdout)
    if run.returncode or not figures:
        raise RuntimeError(f"loop deck failed at {spec}")
    return figures


def trim(spec, model, cells):
    environment = {**os.environ, "SIGNOFF_HEADER": str(model), "SIGNOFF_NETLIST": str(cells),
                   "SIGNOFF_VDD": str(supply(spec)), "SIGNOFF_VCCD": str(supply(spec))}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=ROOT,
                         capture_output=True, text=True, env=environment)
    figures = FIGURE.findall(run.stdout)
    if run.returncode or not figures:
        raise RuntimeError(f"trim bench failed at {spec}: {run.stderr[-400:]}")
    return figures


def crossing(spec):
    model, cells = header(spec, FOLDER), FOLDER / "cells.spice"
    figures = trim(spec, model, cells) + loop(spec, model, cells)
    keep = ("code", "fc_mhz", "ripple_db", "irr_db", "gain_db", "pm_deg", "cm_pm_deg",
            "tail_margin_mv")
    worst = {}
    for name, value in figures:
        if name in keep:
            value = float(value)
            lower = name in ("pm_deg", "cm_pm_deg", "tail_margin_mv", "irr_db")
            if name not in worst or (value < worst[name] if lower else value > worst[name]):
                worst[name] = value
    return spec, worst


def main():
    netlist(FOLDER)
    with ProcessPoolExecutor(max_workers=len(CROSSINGS)) as pool:
        results = list(pool.map(crossing, CROSSINGS))
    names = ("code", "fc_mhz", "ripple_db", "irr_db", "gain_db", "pm_deg", "cm_pm_deg",
             "tail_margin_mv")
    print("crossing," + ",".join(names))
    for spec, worst in results:
        print(spec + "," + ",".join(f"{worst.get(name, float('nan')):.4g}" for name in names))


if __name__ == "__main__":
    main()
