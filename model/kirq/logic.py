# ----------------------------------------------------------------------------
# logic.py   Icarus runs of the trim logic testbenches
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

TIMEOUT_S     = 300
ERROR_CONTEXT = 20


class LogicError(RuntimeError):
    pass


# A testbench prints its count once as "name = N". Any other line that
# begins with the name is garbled output and fails the run.
def count(output, name):
    lines = [line.strip() for line in output.splitlines()
             if re.match(rf"{re.escape(name)}\b", line.strip())]
    if not lines:
        raise LogicError(f"no '{name} = N' line in the testbench output")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} lines begin with {name}: " + " | ".join(lines))
    found = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not found:
        raise LogicError(f"garbled line '{lines[0]}'")
    return int(found.group(1))


def run(command, log, timeout=TIMEOUT_S):
    tool = shutil.which(command[0])
    if tool is None:
        raise LogicError(f"{command[0]} is not on PATH")
    try:
        result = subprocess.run([tool, *map(str, command[1:])], capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {timeout} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).splitlines()[-ERROR_CONTEXT:]
        raise LogicError(f"{command[0]} exited with {result.returncode}:\n" + "\n".join(tail))
    return result.stdout


# compiled and run in folder, leaving the program and both logs there
def simulate(sources, testbench, folder, timeout=TIMEOUT_S):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    testbench = Path(testbench)
    program = folder / f"{testbench.stem}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", program, *sources, testbench],
        folder / f"{testbench.stem}.compile.log", timeout)
    return run(["vvp", "-n", program], folder / f"{testbench.stem}.log", timeout)
