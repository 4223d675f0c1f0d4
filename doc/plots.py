# ----------------------------------------------------------------------------
# plots.py   Datasheet figures from fresh simulations
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from corners import header, netlist, supply       # noqa: E402
from harness import STEPS, Bench, db, response_figures   # noqa: E402
from kirq import ladder, model, trim               # noqa: E402
from model_blocks import BlockBench, corner_model  # noqa: E402

FOLDER  = ROOT / "build" / "plots"
FIGURES = ROOT / "doc" / "figures"
CORNERS = (("tt", "tt:nom:27:1.8"), ("slow_cold", "ss:high:-40:1.62"),
           ("fast_hot", "ff:low:125:1.98"))
CODES   = list(range(0, 32, 3)) + [31]
DIES    = ROOT / "build" / "model_records" / "dies.csv"


def responses():
    cells = netlist(FOLDER)
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, spec in CORNERS:
        bench = Bench(header=header(spec, FOLDER), netlist=cells, vdd=supply(spec))
        code = bench.trim_ac().code
        result = response_figures(bench)
        frequency = result["frequency"] / 1e6
        line, = axis.plot(frequency, result["wanted_db"], label=f"{name}, code {code}")
        axis.plot(frequency, result["image_db"], color=line.get_color(), linestyle=":")
    axis.axvspan(5.4, 7.4, color="0.92")
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("out_i per input (dB)")
    axis.set_title("Wanted (solid) and image (dotted) after trim")
    axis.grid(True, color="0.85")
    axis.legend(loc="center", fontsize=8)
    figure.tight_layout()
    figure.savefig(FIGURES / "response.png")


# every gain step at the code trimmed at 0 dB, tt
def steps():
    spec = "tt:nom:27:1.8"
    bench = Bench(header=header(spec, FOLDER), netlist=netlist(FOLDER), vdd=supply(spec))
    code = bench.trim_ac().code
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for step in range(STEPS):
        bench.set_gain(step)
        bench.read_code()
        result = response_figures(bench)
        axis.plot(result["frequency"] / 1e6, result["wanted_db"], label=f"+{6 * step} dB step")
    axis.axvspan(5.4, 7.4, color="0.92")
    axis.set_ylim(-60, 25)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("out_i per input (dB)")
    axis.set_title(f"Wanted response at every gain step, tt, code {code}")
    axis.grid(True, color="0.85")
    axis.legend(loc="lower center", fontsize=8)
    figure.tight_layout()
    figure.savefig(FIGURES / "steps.png")


# the loop bench itself, at tt and code 0, for I1 and I3 on the drawn op-amp
def loops():
    model, cells = header("tt:nom:27:1.8", FOLDER), netlist(FOLDER)
    body = (ROOT / "benches" / "loop.spice").read_text().replace("$ROOT", str(ROOT))
    body = body.replace("foreach code 0 31", "foreach code 0")
    body = body.replace("foreach k 1i 2i 3i 1q 2q 3q", "foreach k 1i 3i")
    title, rest = body.split("\n", 1)
    deck = FOLDER / "loop_plot.spice"
    deck.write_text(f"{title}\n.include {model}\n.include {cells}\n{rest}")
    subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, check=True, capture_output=True)

    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    for integrator in ("1i", "3i"):
        for mode, name in (("dm", "differential"), ("cm", "common mode")):
            data = np.loadtxt(FOLDER / f"loop_{mode}_{integrator}_0.txt")
            loop = data[:, 1] + 1j * data[:, 2]
            label = f"I{integrator[0]}{integrator[1].upper()}, {name}"
            gain.semilogx(data[:, 0], 20 * np.log10(np.abs(loop)), label=label)
            phase.semilogx(data[:, 0], np.degrees(np.unwrap(np.angle(loop))))
    gain.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Loop gain of the drawn op-amps in place, tt, code 0")
    gain.legend(fontsize=8)
    for axis in (gain, phase):
        axis.grid(True, color="0.85")
    figure.tight_layout()
    figure.savefig(FIGURES / "loop.png")


# model and transistors at tt, from the model bench's own blocks and search
def model_figures():
    spec = "tt:nom:27:1.8"
    blocks = BlockBench(header=header(spec, FOLDER), netlist=netlist(FOLDER),
                        vccd=supply(spec), temperature=27.0)
    filter_model, result = model.trimmed(corner_model(blocks), trim.search)
    ratios = {code: filter_model.at(code).tone_ratio_db() for code in CODES}
    blocks.session.clear()

    bench = Bench(header=header(spec, FOLDER), netlist=netlist(FOLDER), vdd=supply(spec))
    bench.set_trim_mode(True)
    bench.set_drive(test=1.0)
    measured = {}
    for code in CODES:
        bench.write_code(code)
        if bench.read_code() != code:
            raise SystemExit(f"code {code} not applied")
        measured[code] = bench.ac_trim_ratio(code)
    bench.set_trim_mode(False)
    bench.write_code(result.code)
    bench.read_code()
    bench.set_drive(wanted=1.0)
    frequency, out_i, _ = bench.sweep()

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.plot(CODES, [measured[code] for code in CODES], "o-", label="transistors")
    axis.plot(CODES, [ratios[code] for code in CODES], "x--", label="model")
    axis.axhline(trim.TARGET_DB, color="0.5", linewidth=0.8, label="target")
    axis.set_xlabel("trim code")
    axis.set_ylabel("6.4 MHz over 8.4 MHz tone (dB)")
    axis.set_title("Trim ratio against code, tt")
    axis.grid(True, color="0.85")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(FIGURES / "trim_ratio.png")

    modelled = db(filter_model.wanted(frequency)[0])
    simulated = db(out_i)
    figure, (gain, error) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    gain.plot(frequency / 1e6, simulated, label="transistors")
    gain.plot(frequency / 1e6, modelled, "--", label="model")
    gain.set_ylim(-25, 2)
    gain.set_ylabel("out_i per input (dB)")
    gain.set_title(f"Model against transistors, tt, code {result.code}")
    gain.legend(fontsize=8)
    error.plot(frequency / 1e6, modelled - simulated)
    error.axhspan(-0.5, 0.5, color="0.92")
    error.set_ylim(-1, 1)
    error.set_ylabel("model - transistors (dB)")
    error.set_xlabel("frequency (MHz)")
    for axis in (gain, error):
        axis.axvspan(5.4, 7.4, color="0.95")
        axis.grid(True, color="0.85")
    figure.tight_layout()
    figure.savefig(FIGURES / "model.png")


# trim residual of the model dies of make model-records
def residuals():
    if not DIES.is_file():
        raise SystemExit(f"{DIES.relative_to(ROOT)} is missing, run make model-records")
    rows = np.genfromtxt(DIES, delimiter=",", names=True, dtype=None, encoding=None)
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, _ in CORNERS:
        values = rows["residual_db"][rows["corner"] == name]
        values = values[np.isfinite(values)]
        axis.hist(values, bins=40, histtype="step", label=f"{name}, {values.size} dies")
    axis.set_xlabel("kept ratio minus target (dB)")
    axis.set_ylabel("dies")
    axis.set_title("Trim residual over model dies")
    axis.grid(True, color="0.85")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(FIGURES / "residual.png")


def main():
    FIGURES.mkdir(parents=True, exist_ok=True)
    responses()
    steps()
    loops()
    model_figures()
    residuals()


if __name__ == "__main__":
    main()
