# ----------------------------------------------------------------------------
# logic.py   trim_ctrl testbenches in Icarus
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from kirq.logic import LogicError, count, simulate    # noqa: E402

SOURCES     = [ROOT / "rtl" / "trim_ctrl.sv"]
TESTBENCHES = {"mismatches":      ROOT / "benches" / "logic" / "trim_ctrl_tb.sv",
               "unknown_outputs": ROOT / "benches" / "logic" / "trim_ctrl_reset_tb.sv"}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    figures = {name: count(simulate(SOURCES, testbench, folder), name)
               for name, testbench in TESTBENCHES.items()}
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        raise SystemExit(1)
