# ----------------------------------------------------------------------------
# trim_laws.py   Trim tone ratio at every code, by corner
# ----------------------------------------------------------------------------
import subprocess
from concurrent.futures import ProcessPoolExecutor

from corners import ROOT, header, netlist
from harness import BITS, Bench, trim

FOLDER  = ROOT / "build" / "trim_laws"
CASES   = ROOT / "tests" / "cases"
WORKERS = 2
CODES   = range(1 << BITS)

# corner: vdda
CORNERS = {"tt": 1.8, "slow_cold": 1.62, "fast_hot": 1.98, "ss:high:125:1.62": 1.62}


def law_path(corner):
    return CASES / f"trim_law_{corner.replace(':', '_').replace('.', 'p')}.csv"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT,
                          check=True, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "layout", "benches", "model"],
                             cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()
    return f"{head} with uncommitted changes" if changed else head


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------
# The probe is the trim bench's own, in trim mode with the test drive, and
# every code is read back before its ratio is taken.
def law(corner, cells):
    model = header(corner, FOLDER / "models")
    bench = Bench(header=str(model), netlist=str(cells), vdd=CORNERS[corner])
    bench.set_trim_mode(True)
    bench.set_drive(test=1.0)

    ratios = []
    for code in CODES:
        bench.write_code(code)
        applied = bench.read_code()
        if applied != code:
            raise trim.TrimError(f"{corner}: code {code} written, {applied} read back")
        ratios.append(bench.ac_trim_ratio(code))
    return corner, ratios


def main():
    cells = netlist(FOLDER)
    made_at = commit()
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(law, CORNERS, [cells] * len(CORNERS)))

    for corner, ratios in results:
        lines = [f"# Trim tone ratio (6.4 MHz over 8.4 MHz at out_i, AC, test drive) at every code, {corner}",
                 f"# Written by benches/trim_laws.py (make trim-laws) at commit {made_at}",
                 "code,ratio_db"]
        lines += [f"{code},{ratio:.4f}" for code, ratio in zip(CODES, ratios)]
        law_path(corner).write_text("\n".join(lines) + "\n")
        print(f"{corner}: " + " ".join(f"{ratio:.1f}" for ratio in ratios))


if __name__ == "__main__":
    main()
