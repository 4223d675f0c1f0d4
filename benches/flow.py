# ----------------------------------------------------------------------------
# flow.py   Timing and violations of the routed trim logic
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "flow" / "run.sh"
SDC     = ROOT / "flow" / "trim_ctrl" / "constraint.sdc"
STAGE   = Path("sky130hd") / "trim_ctrl" / "base"
CORNERS = ("slow", "fast")

SESSION = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_spef {results}/6_final.spef
set ::clock_tree_built 1
read_sdc {sdc}

check_setup -verbose
report_checks -path_delay min_max -group_path_count 3 -fields {{slew cap}} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# nets with two or more terminals and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
    if {{[$net getSigType] in {{POWER GROUND}}}} continue
    if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
    if {{[$net getWire] eq "NULL"}} {{ incr unrouted }}
}}
puts "unrouted nets $unrouted"
"""


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def corner_libraries(log):
    found = dict(re.findall(r"^read_liberty -corner (\S+) (\S+)$", log, re.MULTILINE))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"the flow log names no Liberty for {', '.join(missing)}")
    return {corner: found[corner] for corner in CORNERS}


def drc_violations(report):
    # An empty report is the router's way of saying it found nothing.
    if not report.strip():
        return 0
    count = len(re.findall(r"^violation type: ", report, re.MULTILINE))
    if count == 0:
        raise FlowError("the DRC report holds text but no violation")
    return count


def antenna_violations(log):
    # The last count is that of the check after the final antenna repair.
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not counts:
        raise FlowError("the route log holds no antenna check")
    return int(counts[-1])


def session_figures(log):
    figures = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        values = re.findall(rf"^worst slack {side} (\S+)$", log, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"the timing log holds {len(values)} worst {name} slacks, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"worst {name} slack '{values[0]}' is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no {name} path was timed (slack {values[0]})")
        figures[name] = value
    unrouted = re.findall(r"^unrouted nets (\d+)$", log, re.MULTILINE)
    if len(unrouted) != 1:
        raise FlowError("the timing log holds no count of unrouted nets")
    figures["unrouted"] = int(unrouted[0])
    return figures


def worst_over_corners(sessions):
    if set(sessions) != set(CORNERS):
        raise FlowError(f"timed corners {sorted(sessions)}, expected {list(CORNERS)}")
    return {
        "setup": min(figures["setup"] for figures in sessions.values()),
        "hold": min(figures["hold"] for figures in sessions.values()),
        "unrouted": max(figures["unrouted"] for figures in sessions.values()),
    }


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_flow(work):
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(["bash", str(SCRIPT), str(work)], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow failed (exit {result.returncode}), see {work / 'flow.log'}")


def time_corner(work, corner, liberty):
    results = work / "results" / STAGE
    script = work / f"timing_{corner}.tcl"
    script.write_text(SESSION.format(liberty=liberty, results=results, sdc=SDC))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(script)],
                            capture_output=True, text=True, cwd=work)
    log = result.stdout + result.stderr
    (work / f"timing_{corner}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\[ERROR|^Error", log, re.MULTILINE):
        raise FlowError(f"timing at the {corner} corner failed, see {work / f'timing_{corner}.log'}")
    return session_figures(log)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    run_flow(work)

    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    libraries = corner_libraries(read_report(logs / "6_report.log"))
    sessions = {corner: time_corner(work, corner, libraries[corner]) for corner in CORNERS}
    worst = worst_over_corners(sessions)

    drc = drc_violations(read_report(reports / "5_route_drc.rpt"))
    antennas = antenna_violations(read_report(logs / "5_2_route.log"))

    for corner, figures in sessions.items():
        print(f"{corner}: setup {figures['setup']:.4f} ns, hold {figures['hold']:.4f} ns", file=sys.stderr)
    print(f"drc {drc}, antennas {antennas}, unrouted {worst['unrouted']}", file=sys.stderr)

    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"violations = {drc + antennas + worst['unrouted']}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        raise SystemExit(1)
