# ----------------------------------------------------------------------------
# linearity.py   Two-tone IM3 at every gain step, compression at 0 dB
# ----------------------------------------------------------------------------
import numpy as np

from harness import BITS, OUTPUTS, SOURCE_OHMS, STEPS, Bench, SpiceError, fail, measure, report, trim

PAIRS         = {"mid": (6.2e6, 6.6e6), "edge": (7.0e6, 7.4e6)}
TONE_PEAK     = 0.15

# At tt a 4 ns step gave the IM3 of a 1 ns step within 0.1 dB, and 4 us of
# settling that of 3 us within 0.05 dB, at a third of the run time.
STEP          = 4.0e-9
SETTLE        = 3.0e-6
RECORD        = 5.0e-6
RUN           = SETTLE + RECORD
PHASES        = {"vip": 0, "vin": 180, "vqp": -90, "vqn": 90}

# Compression is found in one run. The drive grows as exp(GROWTH * t), which a
# linear filter passes as the same exponential scaled by a constant, so the
# output with the growth divided out is a steady tone until the filter
# compresses, with no settling at each level. The first window after
# RAMP_SETTLE is the linear reference.
RAMP_TONE     = 6.4e6
RAMP_START    = 0.1
RAMP_DB_US    = 3.0
RAMP_SETTLE   = 3.0e-6
RAMP_RUN      = 14.0e-6
GROWTH        = RAMP_DB_US * 1e6 * np.log(10) / 20

# Norton sources across the 100 Ohm source resistors, as in the overload
# bench, held at zero until vramp is raised
RAMP_DECK = """
* compression ramp, Q lagging I
Vramp  ramp 0 dc 0
Brip   sip2 in_ip i = v(ramp) * {amps} * exp({growth} * time) * sin(2 * pi * {tone} * time)
Brin   sin2 in_in i = -v(ramp) * {amps} * exp({growth} * time) * sin(2 * pi * {tone} * time)
Brqp   sqp2 in_qp i = -v(ramp) * {amps} * exp({growth} * time) * cos(2 * pi * {tone} * time)
Brqn   sqn2 in_qn i = v(ramp) * {amps} * exp({growth} * time) * cos(2 * pi * {tone} * time)
"""


def ramp_lines():
    amps = RAMP_START / 4 / SOURCE_OHMS
    return RAMP_DECK.format(amps=f"{amps:g}", growth=f"{GROWTH:g}", tone=f"{RAMP_TONE:g}").splitlines()


# ----------------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------------
def tone_gains(bench, tones):
    bench.set_drive(wanted=1.0)
    frequency, out_i, _ = bench.sweep(f"ac lin 3 {tones[0]:g} {tones[1]:g}")
    bench.set_drive()
    if not np.allclose(frequency[::2], tones, rtol=1e-9):
        raise SpiceError(f"tone sweep gave {frequency}")
    return np.abs(out_i[::2])


def set_tones(bench, tones, sides):
    for suffix, tone, side in zip(("", "2"), tones, sides):
        for source, phase in PHASES.items():
            bench.run(f"alter @{source}{suffix}[sin] = [ 0 {side:g} {tone:g} 0 0 {phase} ]")


def out_i(bench):
    time = np.real(bench.vector("time"))
    return time, np.real(bench.vector("v(out_ip)")) - np.real(bench.vector("v(out_in)"))


def two_tone_run(bench, tones):
    # each source carries half the differential input amplitude
    sides = TONE_PEAK / tone_gains(bench, tones) / 2
    set_tones(bench, tones, sides)
    try:
        bench.run(f"tran {STEP:g} {RUN:g} 0 {STEP:g}")
    finally:
        set_tones(bench, tones, (0.0, 0.0))
    # the record is the last RECORD of the run, measured back from the final
    # point, because SETTLE + RECORD can round past it
    time, voltage = out_i(bench)
    start = time[-1] - RECORD
    inside = time >= start
    swing = float(voltage[inside].max() - voltage[inside].min())
    return measure.im3_dbc(time, voltage, tones, start, time[-1]), swing


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------
def compression(bench):
    bench.run("alter vramp dc = 1")
    try:
        bench.run(f"tran {STEP:g} {RAMP_RUN:g} 0 {STEP:g}")
    finally:
        bench.run("alter vramp dc = 0")
    time, voltage = out_i(bench)
    point = measure.compression_point(time, voltage, RAMP_TONE, GROWTH, RAMP_SETTLE, time[-1])
    return RAMP_START * np.exp(GROWTH * point.seconds), 2 * point.level


def main():
    bench = Bench(extra=ramp_lines())
    result = bench.trim_ac()
    report("code", result.code)

    # read_code needs the code and stage outputs at each operating point
    kept = ["out_ip", "out_in", "out_qp", "out_qn"] + [f"xf.t{bit}" for bit in range(BITS)] + [f"xf.{node}" for node in OUTPUTS]
    bench.run("save " + " ".join(f"v({node})" for node in kept))

    # every step at the start-up code
    figures, swings = [], []
    for step in range(STEPS):
        bench.set_gain(step)
        bench.read_code()
        for name, tones in PAIRS.items():
            im3, swing = two_tone_run(bench, tones)
            report(f"im3_step{step}_{name}_dbc", im3)
            figures.append(im3)
            swings.append(swing)
    report("im3_dbc", max(figures))
    report("out_vpp", min(swings))

    bench.set_gain(0)
    bench.read_code()
    input_vpp, output_vpp = compression(bench)
    report("p1db_in_vpp", input_vpp)
    report("p1db_out_vpp", output_vpp)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, trim.TrimError, ValueError) as error:
        fail(str(error))
