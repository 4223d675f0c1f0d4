# ----------------------------------------------------------------------------
# trim.py   Start-up trim, then the filter response at the chosen code
# ----------------------------------------------------------------------------
import numpy as np

from harness import Bench, SpiceError, fail, measure, report, trim

NOISE = "noise v(out_ip,out_in) vip lin 3 6.3e6 6.5e6"


def db(gain):
    return 20 * np.log10(np.abs(gain))


def main():
    bench = Bench()
    result = bench.trim_ac()
    report("code", result.code)

    # wanted and image drives
    bench.set_drive(wanted=1.0)
    frequency, wanted_i, wanted_q = bench.sweep()
    bench.set_drive(image=1.0)
    _, image_i, image_q = bench.sweep()

    # differential output per volt of vdda
    bench.set_drive(supply=1.0)
    _, supply_i, _ = bench.sweep()

    wanted_db = db(wanted_i)
    report("fc_mhz", measure.centre_frequency(frequency, wanted_db) / 1e6)
    report("ripple_db", measure.ripple_db(frequency, wanted_db))
    report("irr_db", measure.image_rejection_db(frequency, wanted_db, db(image_i),
                                                db(wanted_q), db(image_q)))
    report("psrr_db", measure.supply_rejection_db(frequency, wanted_db, db(supply_i)))
    report("gain_db", float(np.interp(measure.CENTRE, frequency, wanted_db)))

    # the input source carries the wanted drive's I half, so onoise is what counts
    bench.set_drive(wanted=1.0)
    bench.run(NOISE)
    bench.run(f"setplot {bench.spectrum_plot()}")
    noise_frequency = np.real(bench.vector("frequency"))
    onoise = np.abs(bench.vector("onoise_spectrum"))
    report("noise_nv", measure.input_noise_nv(noise_frequency, onoise,
                                              np.interp(noise_frequency, frequency, wanted_db)))


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, trim.TrimError, ValueError) as error:
        fail(str(error))
