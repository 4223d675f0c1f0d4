# ----------------------------------------------------------------------------
# gain.py   Trim at 0 dB, then every gain step without a new trim
# ----------------------------------------------------------------------------
import numpy as np

from harness import STEPS, Bench, SpiceError, fail, measure, report, response_figures, trim

NOISE   = "noise v(out_ip,out_in) vip lin 3 6.3e6 6.5e6"
STEP_DB = 20 * np.log10(2)


def input_noise(bench, figures):
    # vip carries the I half of the wanted drive, so only onoise is used
    bench.set_drive(wanted=1.0)
    bench.run(NOISE)
    bench.run(f"setplot {bench.spectrum_plot()}")
    frequency = np.real(bench.vector("frequency"))
    onoise = np.abs(bench.vector("onoise_spectrum"))
    gain_db = np.interp(frequency, figures["frequency"], figures["wanted_db"])
    bench.set_drive()
    return measure.input_noise_nv(frequency, onoise, gain_db)


def main():
    bench = Bench()
    result = bench.trim_ac()
    report("code", result.code)

    # every step at the start-up code, as a gain control would change it
    rows = []
    for step in range(STEPS):
        bench.set_gain(step)
        bench.read_code()
        figures = response_figures(bench)
        figures["noise_nv"] = input_noise(bench, figures)
        rows.append(figures)
        for name in ("gain_db", "fc_mhz", "ripple_db", "irr_db", "psrr_db", "noise_nv"):
            report(f"{name[:-3] if name.endswith('_db') else name.rsplit('_', 1)[0]}{step}_"
                   f"{name.rsplit('_', 1)[1]}", figures[name])

    steps = [later["gain_db"] - earlier["gain_db"] for earlier, later in zip(rows, rows[1:])]
    for step, value in enumerate(steps, start=1):
        report(f"step{step}_db", value)
    report("step_error_db", max(abs(value - STEP_DB) for value in steps))
    report("fc_error_pct", max(abs(row["fc_mhz"] / (measure.CENTRE / 1e6) - 1) for row in rows) * 100)
    report("ripple_db", max(row["ripple_db"] for row in rows))
    report("irr_db", min(row["irr_db"] for row in rows))
    report("noise_top_nv", rows[-1]["noise_nv"])


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, trim.TrimError, ValueError) as error:
        fail(str(error))
