# ----------------------------------------------------------------------------
# gain.py   Trim at 0 dB, then every gain step without a new trim
# ----------------------------------------------------------------------------
import numpy as np

from harness import (SOURCE_OHMS, STEPS, Bench, SpiceError, fail, input_noise, measure, report,
                     response_figures, trim)

STEP_DB = 20 * np.log10(2)
SWING   = 0.6
NODES   = [f"xf.o{stage}{channel}" for stage in "123" for channel in "iq"]


# Largest input, peak-to-peak differential, that keeps every integrator output
# within SWING over the passband, and with a wanted drive the resistance seen
# from in_ip at 6.4 MHz behind its 100 Ohm source.
def input_limits(bench, **drive):
    bench.set_drive(**drive)
    frequency, _, _ = bench.sweep()
    inside = (frequency >= measure.PASSBAND[0]) & (frequency <= measure.PASSBAND[1])
    peak = max(float(np.max(np.abs(bench.vector(f"v({node}p)") - bench.vector(f"v({node}n)"))[inside]))
               for node in NODES)
    pin = bench.vector("v(in_ip)")
    current = (bench.vector("v(sip2)") - pin) / SOURCE_OHMS
    bench.set_drive()
    return SWING / peak, float(np.interp(measure.CENTRE, frequency, np.real(pin / current)))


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
        figures["input_vpp"], resistance = input_limits(bench, wanted=1.0)
        figures["input_kohm"] = resistance / 1e3
        figures["image_input_vpp"], _ = input_limits(bench, image=1.0)
        rows.append(figures)
        for name in ("gain_db", "fc_mhz", "ripple_db", "irr_db", "psrr_db", "noise_nv",
                     "input_kohm", "input_vpp", "image_input_vpp"):
            head, unit = name.rsplit("_", 1)
            report(f"{head}{step}_{unit}", figures[name])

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
