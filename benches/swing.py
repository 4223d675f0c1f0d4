# ----------------------------------------------------------------------------
# swing.py   Open capbank branches under full swing at fast_hot
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from corners import ROOT, header, netlist, supply
from harness import Bench, SpiceError, fail, response_figures, trim
from kirq import drift, measure

FOLDER      = ROOT / "build" / "swing"
FAST_HOT    = "ff:low:125:1.98"
CROSSING    = "ff:high:125:1.98"
TYPICAL     = "tt:nom:27:1.8"
HELD_CODE   = 11
WORKERS     = 2

TONE        = 11.0e6
DRIVE       = 0.53
SETTLE      = 3.0e-6
SPAN        = 20.0e-6
WIDTH       = 1.0e-6
STEP        = 2.0e-9

SWING       = 0.6
DRIFT       = 0.020
COMPRESSION = 0.5
DISTORTION  = 3.0

INTEGRATORS = ("i1i", "i2i", "i3i", "i1q", "i2q", "i3q")
BANKS       = ("p", "n")
BITS        = 5
OUTPUTS     = [f"o{name[1]}{name[2]}" for name in INTEGRATORS]
LABELS      = ("floating", "shorted")
SCHEMATIC   = ("capbank_i1", "capbank_i2", "capbank_i3")
NODES       = [f"xf.xb{name[1:]}{side}.xbank.mid{bit}"
               for name in INTEGRATORS for side in BANKS for bit in range(BITS)]


def banks_of(name):
    return [node for node in NODES if node.startswith(f"xf.xb{name[1:]}")]


# ----------------------------------------------------------------------------
# Cell netlists, present bank and floating bank
# ----------------------------------------------------------------------------
# Both banks are schematics, so that the two runs differ only in the open
# branch. The floating bank's revision has no drawn sizes, so it takes the
# present ones without their drawn fixed part.
def cell_netlists(revision):
    present = netlist(FOLDER / "shorted", schematic_cells=SCHEMATIC)
    committed = subprocess.run(["git", "show", f"{revision}:spice/capbank.spice"], cwd=ROOT,
                               check=True, capture_output=True, text=True).stdout
    text = present.read_text()
    bank = (ROOT / "spice" / "capbank.spice").read_text()
    if bank not in text:
        raise SpiceError("capbank is missing from the cell netlist")
    floating = FOLDER / "floating" / "cells.spice"
    floating.parent.mkdir(parents=True, exist_ok=True)
    sizes = bank[bank.index(".ends capbank") + len(".ends capbank"):]
    floating.write_text(text.replace(bank, committed + re.sub(r" nfix=\d+", "", sizes)))
    return {"floating": floating, "shorted": present}


def filter_at(spec, cells, label):
    return Bench(header=header(spec, FOLDER / label), netlist=cells, vdd=supply(spec))


# ----------------------------------------------------------------------------
# Swing run at code 0
# ----------------------------------------------------------------------------
# in_q lags in_i, as in the trim and tone benches
def drive(bench, level):
    phases = {"vip": 90, "vin": 270, "vqp": 0, "vqn": 180}
    for name, phase in phases.items():
        bench.run(f"alter @{name}[sin] = [ 0 {level / 2} {TONE} 0 0 {phase} ]")


def linear_levels(bench):
    bench.set_drive(wanted=DRIVE)
    bench.run(f"ac lin 3 {TONE * 0.99} {TONE * 1.01}")
    levels = {}
    for output in OUTPUTS:
        gain = bench.vector(f"v(xf.{output}p)") - bench.vector(f"v(xf.{output}n)")
        levels[output] = 2 * float(np.abs(gain[1]))
    bench.set_drive()
    return levels


def swing(label, cells):
    bench = filter_at(FAST_HOT, cells, label)
    bench.write_code(0)
    if bench.read_code() != 0:
        raise SpiceError("code 0 not applied")
    linear = linear_levels(bench)

    # ngspice cuts a command line at about 1000 characters, so save in groups
    bench.run("save " + " ".join(f"v(xf.{output}{side})" for output in OUTPUTS for side in BANKS))
    for name in INTEGRATORS:
        bench.run("save " + " ".join(f"v({node})" for node in banks_of(name)))
    drive(bench, DRIVE)
    stop = SETTLE + SPAN
    bench.run(f"tran {STEP:g} {stop + 10 * STEP:g} 0 {STEP:g}")
    times = np.real(bench.vector("time"))

    outputs = {}
    for output in OUTPUTS:
        positive = np.real(bench.vector(f"v(xf.{output}p)"))
        negative = np.real(bench.vector(f"v(xf.{output}n)"))
        difference = positive - negative
        level = 2 * measure.tone_amplitude(times, difference, TONE, stop - WIDTH, stop)
        sides = drift.extremes(times, positive, SETTLE, stop) + \
            drift.extremes(times, negative, SETTLE, stop)
        outputs[output] = {
            "linear_vpp": linear[output],
            "vpp": drift.peak_to_peak(times, difference, SETTLE, stop),
            "compression_db": float(20 * np.log10(linear[output] / level)),
            "distortion_pct": drift.distortion_pct(times, difference, TONE, stop - WIDTH, stop),
            "low_v": min(sides),
            "high_v": max(sides),
        }

    nodes = {}
    for node in NODES:
        voltage = np.real(bench.vector(f"v({node})"))
        low, high = drift.extremes(times, voltage, SETTLE, stop)
        nodes[node] = {
            "low_v": low,
            "high_v": high,
            "first_v": drift.cycle_mean(times, voltage, TONE, SETTLE, SETTLE + WIDTH),
            "last_v": drift.cycle_mean(times, voltage, TONE, stop - WIDTH, stop),
            "drift_mv": 1e3 * drift.mean_drift(times, voltage, TONE, SETTLE, stop, WIDTH),
        }
    return {"outputs": outputs, "nodes": nodes, "vdd": bench.vdd}


# ----------------------------------------------------------------------------
# Ripple at the low and the middle of the code range
# ----------------------------------------------------------------------------
def crossing_ripple(label, cells):
    bench = filter_at(CROSSING, cells, label)
    code = bench.trim_ac().code
    figures = response_figures(bench)
    return {"code": code, "fc_mhz": figures["fc_mhz"], "ripple_db": figures["ripple_db"]}


def held_ripple(label, cells):
    bench = filter_at(TYPICAL, cells, label)
    bench.write_code(HELD_CODE)
    code = bench.read_code()
    if code != HELD_CODE:
        raise SpiceError(f"code {HELD_CODE} not applied, read {code}")
    figures = response_figures(bench)
    return {"code": code, "fc_mhz": figures["fc_mhz"], "ripple_db": figures["ripple_db"]}


RUNS = {"swing": swing, "crossing": crossing_ripple, "held": held_ripple}


def job(kind, label, cells):
    start = time.process_time()
    result = RUNS[kind](label, cells)
    result["cpu_s"] = time.process_time() - start
    return kind, label, result


# ----------------------------------------------------------------------------
# Verdict and record
# ----------------------------------------------------------------------------
def misses(result):
    found = []
    for output, figures in result["outputs"].items():
        if figures["vpp"] < SWING:
            found.append(f"{output} reaches {figures['vpp']:.3f} V pk-pk")
        if figures["compression_db"] > COMPRESSION or figures["distortion_pct"] > DISTORTION:
            found.append(f"{output} clips")
    for node, figures in result["nodes"].items():
        if figures["low_v"] < 0 or figures["high_v"] > result["vdd"]:
            found.append(f"{node} leaves the rails")
        if abs(figures["drift_mv"]) >= 1e3 * DRIFT:
            found.append(f"{node} drifts by {figures['drift_mv']:.1f} mV")
    return found


def worst_node(nodes, names):
    return max(names, key=lambda node: abs(nodes[node]["drift_mv"]))


def paragraph(text):
    return textwrap.wrap(text, 78) + [""]


def heading(number, title):
    text = f"{number}. {title}"
    return [text, "=" * len(text), ""]


def table(title, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in rows:
        lines.append("   * - " + "\n     - ".join(row))
    return lines + [""]


def millivolts(value):
    return f"{round(value, 2) + 0.0:.2f}"


def head():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          check=True, capture_output=True, text=True).stdout.strip()


def record(path, revision, results):
    swings = {label: results[("swing", label)] for label in LABELS}
    nodes = {label: swings[label]["nodes"] for label in LABELS}
    title = "Open capacitor-bank branches under full swing"
    lines = ["=" * len(title), title, "=" * len(title), "",
             f".. Written by benches/swing.py {revision} (make swing) at {head()}; do not edit.", ""]

    # design
    lines += heading(1, "Design")
    lines += paragraph(
        "An open branch of the capacitor bank (code bit low) is shorted from its inner node "
        "to the plate by a transmission gate, an NMOS and a PMOS on the code lines, "
        "so the branch holds no charge and its inner node follows the plate over "
        "the whole swing. The floating bank of revision "
        f"{revision} left its inner nodes to junction leakage, which pulls them toward vssa "
        "at fast_hot.")

    # drive and outputs
    lines += heading(2, "Drive and output levels")
    lines += paragraph(
        "The whole filter is held at code 0, with every branch open, at fast_hot (ff, res "
        f"and cap low, 125 C, 1.98 V). A quadrature tone of {TONE / 1e6:g} MHz and "
        f"{DRIVE:g} V differential amplitude drives in_i and in_q. At that frequency and code "
        "I1 and I3 swing alike and I2, which is scaled down by 1.66, about 0.7 times as much, "
        f"so I1 and I3 go past the swing that I2 reaches. Each output must reach {SWING:g} V "
        f"pk-pk differential without clipping, that is with less than {COMPRESSION:g} dB of "
        f"compression against the AC response and less than {DISTORTION:g} % of second and "
        "third harmonics, both taken over the last microsecond. The levels reached are "
        "given in the following table, and the side levels are those of the shorted bank.")
    rows = [["Output", "AC (V pk-pk)", "Floating (V pk-pk)", "Shorted (V pk-pk)",
             "Compression (dB)", "Distortion (%)", "Lowest side (V)", "Highest side (V)"]]
    for output in OUTPUTS:
        floating = swings["floating"]["outputs"][output]
        shorted = swings["shorted"]["outputs"][output]
        rows.append([output, f"{shorted['linear_vpp']:.3f}", f"{floating['vpp']:.3f}",
                     f"{shorted['vpp']:.3f}", f"{shorted['compression_db']:.3f}",
                     f"{shorted['distortion_pct']:.3f}", f"{shorted['low_v']:.3f}",
                     f"{shorted['high_v']:.3f}"])
    lines += table("Integrator outputs at code 0, fast_hot", rows)

    # inner nodes
    lines += heading(3, "Inner nodes")
    drifting = {label: sum(abs(figures["drift_mv"]) >= 1e3 * DRIFT
                           for figures in nodes[label].values()) for label in LABELS}
    lines += paragraph(
        f"Each inner node (mid0 to mid4 of both banks) is followed for {SPAN * 1e6:g} us after "
        f"{SETTLE * 1e6:g} us of settling. Its drift is the mean over the last microsecond less "
        "the mean over the first, each over whole cycles, and it must stay under "
        f"{DRIFT * 1e3:g} mV with the node between the rails. The node of each integrator that "
        "drifts most is given in the following table with its lowest and highest level.")
    rows = [["Integrator", "Floating node", "Drift (mV)", "Range (V)",
             "Shorted node", "Drift (mV)", "Range (V)"]]
    for name in INTEGRATORS + ("all",):
        names = NODES if name == "all" else banks_of(name)
        row = [name]
        for label in LABELS:
            node = worst_node(nodes[label], names)
            figures = nodes[label][node]
            row += [node.rsplit(".", 1)[1], millivolts(figures["drift_mv"]),
                    f"{figures['low_v']:.3f} to {figures['high_v']:.3f}"]
        rows.append(row)
    lines += table("Worst inner node of each integrator over the swing run", rows)
    lines += paragraph(
        f"{drifting['floating']} of the {len(NODES)} inner nodes of the floating bank drift by "
        f"{DRIFT * 1e3:g} mV or more, against {drifting['shorted']} of the shorted bank.")

    # ripple
    lines += heading(4, "Ripple at codes 0 and 11")
    lines += paragraph(
        "An open branch loads the plate through the junctions of its inner node, and a "
        "closed one through the junction and overlap of its off short. The ripple from 5.4 "
        f"to 7.4 MHz at a crossing that trims to code 0 ({CROSSING}) and at tt with code "
        f"{HELD_CODE} held is given in the following table.")
    rows = [["Case", "Bank", "Code", "Centre (MHz)", "Ripple (dB)"]]
    for kind, case in (("crossing", f"{CROSSING}, trimmed"), ("held", f"{TYPICAL}, held")):
        for label in LABELS:
            figures = results[(kind, label)]
            rows.append([case, label, str(figures["code"]), f"{figures['fc_mhz']:.4f}",
                         f"{figures['ripple_db']:.3f}"])
    lines += table("Ripple with the floating and the shorted bank", rows)

    # run time
    lines += heading(5, "Run time")
    lines += paragraph("The CPU time of each run, on one thread, is given in the following table.")
    rows = [["Run", "Floating (s)", "Shorted (s)"]]
    for kind in RUNS:
        rows.append([kind] + [f"{results[(kind, label)]['cpu_s']:.0f}" for label in LABELS])
    lines += table("CPU time of each run", rows)

    path.write_text("\n".join(lines).rstrip() + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(revision, path):
    cells = cell_netlists(revision)
    work = [(kind, label) for kind in RUNS for label in LABELS]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(job, kind, label, cells[label]) for kind, label in work]
        results = {(kind, label): result
                   for kind, label, result in (future.result() for future in futures)}

    print("bank,node,low_v,high_v,first_v,last_v,drift_mv")
    for label in LABELS:
        for node, figures in results[("swing", label)]["nodes"].items():
            print(f"{label},{node}," + ",".join(
                f"{figures[name]:.4f}" for name in ("low_v", "high_v", "first_v", "last_v")) +
                f",{figures['drift_mv']:.2f}")
    record(path, revision, results)

    for label in LABELS:
        nodes = results[("swing", label)]["nodes"]
        node = worst_node(nodes, NODES)
        print(f"worst {label}: {node} drifts {nodes[node]['drift_mv']:.2f} mV, "
              f"{nodes[node]['low_v']:.3f} to {nodes[node]['high_v']:.3f} V", file=sys.stderr)

    found = misses(results[("swing", "shorted")])
    if found:
        fail("; ".join(found))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        fail("usage: swing.py REVISION RST, REVISION holding the floating capbank")
    try:
        main(sys.argv[1], ROOT / sys.argv[2])
    except (SpiceError, trim.TrimError, ValueError, subprocess.CalledProcessError) as error:
        fail(str(error))
