# ----------------------------------------------------------------------------
# trim.py   Start-up trim, then the filter response at the chosen code
# ----------------------------------------------------------------------------
import numpy as np

from harness import Bench, SpiceError, fail, measure, report, response_figures, trim

NOISE   = "noise v(out_ip,out_in) vip lin 3 6.3e6 6.5e6"
FIGURES = ("fc_mhz", "ripple_db", "tilt_db", "irr_db", "psrr_db", "gain_db")


def main():
    bench = Bench()
    result = bench.trim_ac()
    report("code", result.code)

    figures = response_figures(bench)
    for name in FIGURES:
        report(name, figures[name])

    # vip carries the I half of the wanted drive, so only onoise is used
    bench.set_drive(wanted=1.0)
    bench.run(NOISE)
    bench.run(f"setplot {bench.spectrum_plot()}")
    frequency = np.real(bench.vector("frequency"))
    onoise = np.abs(bench.vector("onoise_spectrum"))
    gain_db = np.interp(frequency, figures["frequency"], figures["wanted_db"])
    report("noise_nv", measure.input_noise_nv(frequency, onoise, gain_db))


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, trim.TrimError, ValueError) as error:
        fail(str(error))
