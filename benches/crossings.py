# ----------------------------------------------------------------------------
# crossings.py   Trim, gain and loop benches at the crossings
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

from corners import ROOT, header, netlist

FOLDER    = ROOT / "build" / "crossings"
WORKERS   = 4
CENTRE    = 6.4
TOLERANCE = 0.02
FIGURE    = re.compile(r"^(\w+) += ([-+0-9.eE]+)$", re.M)

# process:passives:temperature:vdda[:vccd]
CROSSINGS = ("ss:high:125:1.62", "ff:high:125:1.62", "ff:low:125:1.62",
             "ss:low:-40:1.62", "ff:high:125:1.98", "tt:high:125:1.8",
             "tt:nom:27:1.98:1.62", "tt:nom:27:1.62:1.98",
             "ss:high:-40:1.98:1.62", "ff:low:125:1.62:1.98")

NAMES  = ("code", "fc_mhz", "centre_error_pct", "ripple_db", "irr_db", "gain_db",
          "gain_step_error_db", "gain_fc_error_pct", "gain_ripple_db", "gain_irr_db",
          "gain_noise_top_nv", "pm_deg", "cm_pm_deg", "gm_db", "cm_gm_db", "tail_margin_mv",
          "driver_delay_ns")
LOWEST = ("irr_db", "gain_irr_db", "pm_deg", "cm_pm_deg", "gm_db", "cm_gm_db", "tail_margin_mv")
GAIN   = ("step_error_db", "fc_error_pct", "ripple_db", "irr_db", "noise_top_nv")


def supplies(spec):
    fields = spec.split(":")
    vdda = float(fields[3])
    return vdda, float(fields[4]) if len(fields) > 4 else vdda


def folder_of(spec):
    path = FOLDER / spec.replace(":", "_")
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


def ngspice(deck, folder, what):
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    if run.returncode:
        raise RuntimeError(f"{what} failed: {run.stdout[-400:]}{run.stderr[-400:]}")
    return run.stdout


def loop(spec, model, cells, folder):
    body = (ROOT / "benches" / "loop.spice").read_text().replace("$ROOT", str(ROOT))
    title, rest = body.split("\n", 1)
    deck = folder / "loop.spice"
    deck.write_text(f"{title}\n.include {model}\n.include {cells}\n{rest}")
    ngspice(deck, folder, f"loop deck at {spec}")
    margins = subprocess.run([sys.executable, str(ROOT / "benches" / "loop_margins.py")],
                             env={**os.environ, "SIGNOFF_DIR": str(folder)},
                             capture_output=True, text=True)
    if margins.returncode:
        raise RuntimeError(f"loop margins failed at {spec}: {margins.stderr[-400:]}")
    return FIGURE.findall(margins.stdout)


def command(name, spec, model, cells):
    vdda, vccd = supplies(spec)
    environment = {**os.environ, "SIGNOFF_HEADER": str(model), "SIGNOFF_NETLIST": str(cells),
                   "SIGNOFF_VDD": str(vdda), "SIGNOFF_VCCD": str(vccd)}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py")], cwd=ROOT,
                         capture_output=True, text=True, env=environment)
    figures = FIGURE.findall(run.stdout)
    if run.returncode or not figures:
        raise RuntimeError(f"{name} bench failed at {spec}: {run.stderr[-400:]}")
    return figures


# the block testbenches include the typical models by a fixed path
def block(name, spec, model, folder):
    text = (ROOT / "benches" / "blocks" / f"{name}.spice").read_text()
    text = text.replace(".include build/models/tt.spice", f".include {model}")
    text = text.replace(".include spice/", f".include {ROOT}/spice/")
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    return FIGURE.findall(ngspice(deck, folder, f"{name} at {spec}"))


# a crossing whose trim fails is recorded as failed, and the run goes on
def crossing(spec):
    folder = folder_of(spec)
    model, cells = header(spec, folder), FOLDER / "cells.spice"
    try:
        figures = command("trim", spec, model, cells)
        figures += [(f"gain_{name}", value) for name, value in command("gain", spec, model, cells)
                    if name in GAIN]
    except RuntimeError as error:
        return spec, {"failed": str(error).splitlines()[-1]}
    figures += loop(spec, model, cells, folder)
    figures += block("opamp_tail_tb", spec, model, folder)
    delays = [float(value) * 1e9 for name, value in block("trim_driver_tb", spec, model, folder)
              if re.fullmatch(r"(rise|fall|delay)_t?b?_pair0", name)]
    worst = {"driver_delay_ns": max(delays)}
    for name, value in figures:
        if name in NAMES:
            value = float(value)
            lower = name in LOWEST
            if name not in worst or (value < worst[name] if lower else value > worst[name]):
                worst[name] = value
    worst["centre_error_pct"] = (worst["fc_mhz"] / CENTRE - 1) * 100
    return spec, worst


def main():
    netlist(FOLDER)
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(crossing, CROSSINGS))
    print("crossing," + ",".join(NAMES) + ",centre_within_2pct")
    for spec, worst in results:
        if "failed" in worst:
            print(spec + "," + ",".join("-" for _ in NAMES) + ",trim failed: "
                  + worst["failed"].replace(",", ";"))
            continue
        inside = abs(worst["centre_error_pct"]) <= TOLERANCE * 100
        print(spec + "," + ",".join(f"{worst.get(name, float('nan')):.4g}" for name in NAMES)
              + ("," + ("yes" if inside else "no")))


if __name__ == "__main__":
    main()
