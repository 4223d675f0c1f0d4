# ----------------------------------------------------------------------------
# layout_records.py   Wire resistance and threshold gradient of the drawn op-amp
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from corners import ROOT, header
from corners import netlist as signoff_netlist
from crossings import command, loop

FOLDER   = ROOT / "build" / "layout_records"
CORNER   = "tt:nom:27:1.8"
WORKERS  = 2
GRADIENT = 1e-3
FINGERS  = ROOT / "build" / "layout" / "opamp" / "fingers.txt"
DEVICE   = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__([np])fet\S*) (.*)$")

TRIM  = ("fc_mhz", "ripple_db", "psrr_db", "irr_db", "gain_db")
LOOP  = ("pm_deg", "gm_db", "cm_pm_deg", "cm_gm_db")


# ----------------------------------------------------------------------------
# Cell netlists
# ----------------------------------------------------------------------------
# the sign-off cell netlist, with the drawn op-amp's netlist swapped for opamp
def cells(folder, opamp):
    path = signoff_netlist(folder)
    drawn = (ROOT / "build" / "layout" / "opamp.spice").read_text()
    text = path.read_text()
    if drawn not in text:
        raise SystemExit("layout_records.py: the cell netlist has no drawn op-amp to replace")
    path.write_text(text.replace(drawn, opamp))
    return path


# signoff's own extraction of the drawn op-amp with wire resistance, in a tree of its own
def resistive():
    tree = FOLDER / "extraction"
    shutil.rmtree(tree, ignore_errors=True)
    (tree / "signoff").mkdir(parents=True)
    (tree / "build" / "layout").mkdir(parents=True)
    shutil.copytree(ROOT / "spice", tree / "spice")
    shutil.copy(ROOT / "build" / "layout" / "opamp.gds", tree / "build" / "layout")
    config = (ROOT / "signoff" / "opamp.toml").read_text()
    config = config.replace('schematic = "spice/opamp.spice"',
                            'schematic = "spice/opamp.spice"\nparasitics = "rc"')
    if 'parasitics = "rc"' not in config:
        raise SystemExit("layout_records.py: signoff/opamp.toml names no schematic to follow")
    (tree / "signoff" / "opamp.toml").write_text(config)
    run = subprocess.run(["signoff", "extract", "signoff/opamp.toml"], cwd=tree, capture_output=True, text=True)
    netlist = tree / "build" / "extracted" / "opamp.spice"
    if run.returncode or not netlist.is_file():
        raise SystemExit(f"layout_records.py: resistive extraction failed: {run.stdout[-400:]}{run.stderr[-400:]}")
    text = netlist.read_text()
    if not re.search(r"(?m)^R", text):
        raise SystemExit("layout_records.py: the resistive extraction holds no resistor")
    return text


# The resistive extraction keeps every finger and contact as a node of its own
# (about 21,000 resistors), which no filter bench finishes in hours. Each port
# of the op-amp is therefore given the resistance that its metal and contacts
# put between the pin and its device terminals, all drawing an equal share of
# the current, in series with the capacitance-only netlist.
PORTS = ("inp", "inn", "outp", "outn", "ncm", "vcm", "ibt", "ibf", "vdda", "vssa")


def port_resistance(text):
    resistors = [line.split()[1:4] for line in text.splitlines() if line.startswith("R")]
    terminals = {node for line in text.splitlines() if line.startswith("X") for node in line.split()[1:5]}
    found = {}
    for port in PORTS:
        branches = [(a, b, float(value)) for a, b, value in resistors
                    if a.split("__")[0] == port and b.split("__")[0] == port]
        # nodes that reach the pin through the net's own resistors
        reached, frontier = {port}, [port]
        while frontier:
            node = frontier.pop()
            for a, b, _ in branches:
                for x, y in ((a, b), (b, a)):
                    if x == node and y not in reached:
                        reached.add(y)
                        frontier.append(y)
        nodes = sorted(reached - {port})
        ends = [node for node in nodes if node in terminals]
        if not branches or not ends:
            found[port] = 0.0
            continue
        index = {node: k for k, node in enumerate(nodes)}
        conductance = np.zeros((len(nodes), len(nodes)))
        for a, b, value in branches:
            for x, y in ((a, b), (b, a)):
                if x in index:
                    conductance[index[x], index[x]] += 1 / value
                    if y in index:
                        conductance[index[x], index[y]] -= 1 / value
        current = np.zeros(len(nodes))
        current[[index[node] for node in ends]] = 1 / len(ends)
        voltage = np.linalg.solve(conductance, current)
        found[port] = float(voltage[[index[node] for node in ends]].mean())
    return found


def lumped(merged, resistance):
    core = merged.replace(".subckt opamp ", ".subckt opamp_core ", 1)
    if core == merged:
        raise SystemExit("layout_records.py: the merged netlist has no opamp subcircuit")
    inner = " ".join(f"{port}_core" for port in PORTS)
    lines = [core, f".subckt opamp {' '.join(PORTS)}", f"Xcore {inner} opamp_core"]
    for port in PORTS:
        lines.append(f"Rport_{port} {port} {port}_core {max(resistance[port], 1e-3):.6g}")
    lines.append(".ends opamp")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Threshold gradient by position
# ----------------------------------------------------------------------------
def positions():
    if not FINGERS.is_file():
        raise SystemExit(f"layout_records.py: {FINGERS} is missing; run make layout")
    found = {}
    for line in FINGERS.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, x, y = line.split()
        found.setdefault(name, []).append((float(x), float(y)))
    if not found:
        raise SystemExit(f"layout_records.py: {FINGERS} lists no finger")
    return found


# terminals of each schematic transistor, to find it again among merged devices
def signatures():
    found = {}
    for line in (ROOT / "spice" / "opamp.spice").read_text().splitlines():
        match = DEVICE.match(" ".join(line.split(";")[0].split()))
        if match:
            name, drain, gate, source, bulk, model = match.groups()[:6]
            found[(model, gate, frozenset((drain, source)))] = name
    return found


# Each transistor's threshold magnitude rises by the gradient at the mean
# position of its fingers, as a source in series with its gate.
def graded(text, axis, place=None, owners=None):
    place = positions() if place is None else place
    owners = signatures() if owners is None else owners
    coordinates = [point[axis] for points in place.values() for point in points]
    low, high = min(coordinates), max(coordinates)
    centre, span = (low + high) / 2, high - low
    lines, moved = [], set()
    for index, line in enumerate(text.splitlines()):
        match = DEVICE.match(line)
        key = match and (match.group(6), match.group(3), frozenset((match.group(2), match.group(4))))
        if not match or key not in owners:
            lines.append(line)
            continue
        name = owners[key]
        points = place.get(name)
        if not points:
            raise SystemExit(f"layout_records.py: {name} has no finger in {FINGERS}")
        mean = sum(point[axis] for point in points) / len(points)
        shift = GRADIENT * (mean - centre) / span
        sign = -1 if match.group(7) == "n" else 1
        inner = f"grade{index}"
        label, drain, gate, source, bulk, model, kind, rest = match.groups()
        lines.append(f"{label} {drain} {inner} {source} {bulk} {model} {rest}")
        lines.insert(-1, f"Vgrade{index} {inner} {gate} dc {sign * shift:.6g}")
        moved.add(name)
    missing = set(owners.values()) - moved
    if missing:
        raise SystemExit(f"layout_records.py: no merged device for {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def figures(variant, opamp, benches):
    folder = FOLDER / variant
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    model, netlist = header(CORNER, folder / "models"), cells(folder, opamp)
    found = {}
    if "trim" in benches:
        found.update((name, float(value)) for name, value in command("trim", CORNER, model, netlist))
    if "loop" in benches:
        for name, value in loop(CORNER, model, netlist, folder):
            found[name] = min(float(value), found.get(name, float("inf")))
    return variant, found


def main(record):
    merged = (ROOT / "build" / "layout" / "opamp.spice").read_text()
    if record == "rc":
        resistance = port_resistance(resistive())
        for port in PORTS:
            print(f"{port} = {resistance[port]:.4g}", file=sys.stderr)
        jobs = [("capacitance only with fingers merged", merged, ("trim", "loop")),
                ("with the port resistance of the resistive extraction", lumped(merged, resistance),
                 ("trim", "loop"))]
        names = TRIM + LOOP
    elif record == "gradient":
        jobs = [("none", merged, ("trim",)),
                ("1 mV across x", graded(merged, 0), ("trim",)),
                ("1 mV across y", graded(merged, 1), ("trim",))]
        names = TRIM
    else:
        raise SystemExit("usage: layout_records.py rc|gradient")
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(figures, *zip(*[(re.sub(r"\W+", "_", variant), text, benches)
                                                for variant, text, benches in jobs])))
    print(("extraction," if record == "rc" else "gradient,") + ",".join(names))
    for (variant, _, _), (_, found) in zip(jobs, results):
        missing = [name for name in names if name not in found]
        if missing:
            raise SystemExit(f"layout_records.py: {variant} gave no {', '.join(missing)}")
        print(variant + "," + ",".join(f"{found[name]:.4g}" for name in names))


if __name__ == "__main__":
    main(*sys.argv[1:])
