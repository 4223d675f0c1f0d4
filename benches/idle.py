# ----------------------------------------------------------------------------
# idle.py   Start-up trim, then the supply current with quiet inputs
# ----------------------------------------------------------------------------
import numpy as np

from harness import Bench, SpiceError, fail, report, trim

RUN    = 2.0e-6
WINDOW = 1.0e-6


def main():
    bench = Bench()
    result = bench.trim_ac()
    report("code", result.code)

    # a transient, because a failed operating point would pass silently
    bench.run("save i(vdda)")
    bench.run(f"tran 5n {RUN:g} 0 5n")
    time = np.real(bench.vector("time"))
    current = -np.real(bench.vector("i(vdda)"))
    last = time >= RUN - WINDOW
    mean = np.trapezoid(current[last], time[last]) / (time[last][-1] - time[last][0])
    report("idd_ma", mean * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, trim.TrimError, ValueError) as error:
        fail(str(error))
