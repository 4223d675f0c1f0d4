# ----------------------------------------------------------------------------
# results.py   README results table from the last sign-off run
# ----------------------------------------------------------------------------
import csv
import json
import subprocess
import sys
import time
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT   = Path(__file__).resolve().parent.parent
RUN    = ROOT / "build" / "signoff" / "kirqtrimfilter"
README = ROOT / "README.md"
CONFIG = ROOT / "signoff" / "kirqtrimfilter.toml"
LIMITS = ROOT / "signoff" / "kirqtrimfilter.limits.toml"
TABLE  = ROOT / "doc" / "characteristics.rst"
STEPS_TABLE = ROOT / "doc" / "gain_steps.rst"
START  = "<!-- results -->"
END    = "<!-- end results -->"
CORNERS = ("tt", "slow_cold", "fast_hot")

# where each bench's figures come from, for the datasheet
SOURCES = {"logic": "RTL in Icarus", "flow": "routed trim_ctrl, OpenROAD",
           "model": "model against the transistors"}

# printed figures that no row judges, by bench, with their datasheet names
FIGURES = (("trim", "code", "Trim code kept", ""),
           ("trim", "gain_db", "Passband gain at 6.4 MHz, after trim", "dB"),
           ("trim", "tilt_db", "Passband tilt, gain at 7.4 MHz less gain at 5.4 MHz", "dB"),
           ("tone", "gain_db", "Gain of the +6.0 MHz tone after the co-simulated trim", "dB"),
           ("overload", "inband_out_vpp", "out_i during the in-band overload burst, peak-to-peak differential", "V"),
           ("overload", "image_i1_vpp", "I1 during the image burst at +18 dB, peak-to-peak differential", "V"),
           ("model", "wt1_mhz", "wt of the I1 op-amp in place, at the kept code", "MHz"),
           ("model", "wt2_mhz", "wt of the I2 op-amp in place, at the kept code", "MHz"),
           ("model", "wt3_mhz", "wt of the I3 op-amp in place, at the kept code", "MHz"),
           ("model", "excess_phase1_deg", "Excess phase of the I1 op-amp at 6.4 MHz", "deg"),
           ("model", "excess_phase3_deg", "Excess phase of the I3 op-amp at 6.4 MHz", "deg"),
           ("model", "zero_match1", "Rc of I1 over the Rc that clears its s^2 term", ""),
           ("model", "zero_match3", "Rc of I3 over the Rc that clears its s^2 term", ""),
           ("model", "model_ripple_db", "Passband ripple of the trimmed model", "dB"),
           ("model", "model_noise_nv", "Input-referred noise at 6.4 MHz, model", "nV/rtHz"))


def rows():
    lines = (RUN / "spec" / "table.md").read_text().splitlines()[2:]
    for line in lines:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"results.py: unexpected table line: {line}")
        yield cells


# each run folder is written from its first file to its last, one thread a run
def bench_seconds():
    seconds = defaultdict(float)
    runs = defaultdict(int)
    folders = [(folder.parent.name, folder) for folder in (RUN / "spec").glob("*/*")]
    folders += [(f"fault {folder.parts[-5]}", folder)
                for folder in (RUN / "faults").glob("*/run/spec/*/*")]
    for name, folder in sorted(folders):
        times = [path.stat().st_mtime for path in folder.iterdir()]
        seconds[name] += max(times) - min(times)
        runs[name] += 1
    return seconds, runs


# every filter bench simulates the blocks that have a layout key as extracted
def netlist():
    cells = tomllib.loads(CONFIG.read_text()).get("cell", [])
    drawn = [cell["name"] for cell in cells if cell.get("layout")]
    if not drawn:
        return "schematic"
    if len(drawn) == len(cells):
        return "every leaf block extracted, integrators and top level schematic"
    return "extracted " + " and ".join(drawn) + ", other blocks schematic"


def run_label(markup="``"):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    day = time.strftime("%Y-%m-%d", time.gmtime((RUN / "report.json").stat().st_mtime))
    return f"{markup}signoff run signoff/kirqtrimfilter.toml{markup} at commit {commit}, {day}"


def table():
    report = json.loads((RUN / "report.json").read_text())
    name = run_label("`")

    out = [f"Rows of {name}, verdict SIGNOFF {report['verdict']}:", "",
           "| Row | Limit | Worst | Unit | Corner | Netlist | Status |", "|---|---|---|---|---|---|---|"]
    source = netlist()
    benches = {row["about"]: row["figure"].split(".")[0] for row in specification_rows()}
    for row, limit, worst, unit, where, _, _, status in rows():
        taken = SOURCES.get(benches.get(row), source) if worst else "-"
        out.append(f"| {row} | {limit} | {worst or '-'} | {unit} | {where or '-'} | {taken} | {status} |")

    seconds, runs = bench_seconds()
    out += ["", f"Time of each bench in the same run, summed over its runs (one thread each):", "",
            "| Bench | Runs | Minutes |", "|---|---|---|"]
    for bench in sorted(seconds):
        out.append(f"| {bench} | {runs[bench]} | {seconds[bench] / 60:.1f} |")
    out.append(f"| all | {sum(runs.values())} | {sum(seconds.values()) / 60:.1f} |")
    return "\n".join(out)


# ----------------------------------------------------------------------------
# Datasheet characteristics
# ----------------------------------------------------------------------------
def values():
    table = defaultdict(list)
    with open(RUN / "spec" / "values.csv", newline="") as handle:
        for entry in csv.DictReader(handle):
            table[entry["row"]].append(entry)
    return table


def specification_rows():
    rows = []
    for path in (LIMITS, CONFIG):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


# Each corner's judged value is its worst one, and min, typ and max are taken
# over the corners, or over the samples of a mismatch row.
def characteristics(run_name):
    measured = values()
    source = netlist()
    out = [".. Written by doc/results.py (make results) from the sign-off run; do not edit.", "",
           f".. list-table:: Characteristics from {run_name}", "   :header-rows: 1", "",
           "   * - " + "\n     - ".join(("Parameter", "Conditions", "Min", "Typ", "Max",
                                         "Limit", "Unit", "Source"))]
    for row in specification_rows():
        entries = measured.get(row["name"])
        if not entries:
            raise SystemExit(f"results.py: no values for row {row['name']}")
        lowest = "min" in row and "max" not in row
        bench = row["figure"].split(".")[0]
        if row.get("samples"):
            judged = [float(entry["value"]) for entry in entries]
            typical = float(np.median(judged))
            conditions = f"tt, {row['samples']} mismatch samples"
        else:
            by_corner = defaultdict(list)
            for entry in entries:
                by_corner[entry["where"]].append(float(entry["value"]))
            judged_at = {corner: (min(found) if lowest else max(found))
                         for corner, found in by_corner.items()}
            judged = list(judged_at.values())
            typical = judged_at.get("tt", float("nan"))
            conditions = ", ".join(corner for corner in CORNERS if corner in judged_at)
            if bench in SOURCES:
                conditions = "one run"
        limit = " to ".join(f"{row[key]:g}" for key in ("min", "max") if key in row)
        if "min" in row and "max" not in row:
            limit = f"at least {row['min']:g}"
        elif "max" in row and "min" not in row:
            limit = f"at most {row['max']:g}"
        if row.get("stretch"):
            limit += " (stretch)"
        cells = [row.get("about", row["name"]), conditions, f"{min(judged):.4g}", f"{typical:.4g}",
                 f"{max(judged):.4g}", limit, row.get("unit", "-"), SOURCES.get(bench, source)]
        out.append("   * - " + "\n     - ".join(cells))

    out += ["", f".. list-table:: Other figures of {run_name}", "   :header-rows: 1", "",
            "   * - " + "\n     - ".join(("Figure", "tt", "slow_cold", "fast_hot", "Unit", "Source"))]
    for bench, name, about, unit in FIGURES:
        found = [printed(bench, corner).get(name) for corner in CORNERS]
        if None in found:
            raise SystemExit(f"results.py: {bench}.{name} is not printed at every corner")
        where = "model bench, from block benches" if bench == "model" else source
        out.append("   * - " + "\n     - ".join([about, *(f"{value:.4g}" for value in found),
                                                  unit or "-", where]))
    return "\n".join(out) + "\n"


def printed(bench, corner):
    log = RUN / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise SystemExit(f"results.py: {log.relative_to(ROOT)} is missing")
    figures = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            figures[name] = float(value)
    return figures


# the gain bench's and the linearity bench's figures of every step
STEP_FIGURES = (("Gain at 6.4 MHz", "dB", lambda gain, linear, step: gain[f"gain{step}_db"]),
                ("Step from the step below", "dB",
                 lambda gain, linear, step: gain[f"step{step}_db"] if step else None),
                ("Input resistance per side at 6.4 MHz", "kOhm",
                 lambda gain, linear, step: gain[f"input{step}_kohm"]),
                ("Largest wanted input, 0.6 V at every integrator", "V pk-pk",
                 lambda gain, linear, step: gain[f"input{step}_vpp"]),
                ("Largest image input, 0.6 V at every integrator", "V pk-pk",
                 lambda gain, linear, step: gain[f"image_input{step}_vpp"]),
                ("Input-referred noise at 6.4 MHz", "nV/rtHz",
                 lambda gain, linear, step: gain[f"noise{step}_nv"]),
                ("IM3, worst of mid-band and upper band edge", "dBc",
                 lambda gain, linear, step: max(linear[f"im3_step{step}_mid_dbc"],
                                                linear[f"im3_step{step}_edge_dbc"])))


def gain_steps(run_name):
    gain = {corner: printed("gain", corner) for corner in CORNERS}
    linear = {corner: printed("linearity", corner) for corner in CORNERS}
    out = [".. Written by doc/results.py (make results) from the sign-off run; do not edit.", "",
           f".. list-table:: Gain steps from {run_name}", "   :header-rows: 1", "",
           "   * - " + "\n     - ".join(("Parameter", "Step", "Min", "Typ", "Max", "Unit"))]
    for about, unit, pick in STEP_FIGURES:
        for step in range(4):
            found = [pick(gain[corner], linear[corner], step) for corner in CORNERS]
            if found[0] is None:
                continue
            cells = [about, f"+{6 * step} dB", f"{min(found):.4g}", f"{found[0]:.4g}",
                     f"{max(found):.4g}", unit]
            out.append("   * - " + "\n     - ".join(cells))
    return "\n".join(out) + "\n"


def main():
    text = README.read_text()
    if START not in text or END not in text:
        raise SystemExit("results.py: README has no results markers")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    README.write_text(f"{head}{START}\n{table()}\n{END}{tail}")
    TABLE.write_text(characteristics(run_label()))
    STEPS_TABLE.write_text(gain_steps(run_label()))


if __name__ == "__main__":
    sys.exit(main())
