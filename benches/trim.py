# ----------------------------------------------------------------------------
# trim.py   Start-up trim, then the filter response at the chosen code
# ----------------------------------------------------------------------------
from harness import Bench, SpiceError, fail, input_noise, report, response_figures, trim

FIGURES = ("fc_mhz", "ripple_db", "tilt_db", "irr_db", "psrr_db", "gain_db")


def main():
    bench = Bench()
    result = bench.trim_ac()
    report("code", result.code)

    figures = response_figures(bench)
    for name in FIGURES:
        report(name, figures[name])

    report("noise_nv", input_noise(bench, figures))


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, trim.TrimError, ValueError) as error:
        fail(str(error))
