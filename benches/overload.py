# ----------------------------------------------------------------------------
# overload.py   Start-up trim, then recovery from overload bursts
# ----------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from harness import BITS, OUTPUTS, ROOT, SOURCE_OHMS, Bench, SpiceError, fail, measure, report, trim

TONE          = 6.4e6
TONE_VPP      = 0.1
STEP          = 5.0e-9

# The bursts sit at the lower band edge and its image. It is the in-band
# frequency nearest the 4.3 MHz at which the I2 loop comes closest to -180 deg.
BURST_TONE    = 5.4e6
BURST_START   = 5.0e-6
BURST_LENGTH  = 10.0e-6
RAMP          = 0.5e-6
AFTER         = 10.0e-6

BURST_END     = BURST_START + BURST_LENGTH
RAMP_START    = BURST_START - RAMP / 2
RUN           = BURST_END + AFTER
FLAT          = (BURST_START + RAMP, BURST_END - RAMP)
PROBES        = ("in_ip", "in_in", "out_ip", "out_in", "xf.o1ip", "xf.o1in", "xf.o2ip", "xf.o2in")
ENVELOPE_STEP = 0.25e-6
PIN_SHARE     = 0.95

# Each burst source is a Norton current across its side's 100 Ohm source
# resistor, so the pins still see 100 Ohm. Its edges are raised-cosine ramps,
# with BURST_START and BURST_END at their half-way points. Vqsign sets the Q
# burst lagging I (wanted) or leading it (image).
BURST_DECK = """
* overload burst, rail to rail on every input
.param burst_amps = {{vdd / 2 / {ohms}}}
Vqsign qsign 0 dc 1
Benv   benv 0 v = time < {rise} ? 0 :
+ time < {rise} + {ramp} ? 0.5 - 0.5 * cos(pi * (time - {rise}) / {ramp}) :
+ time < {fall} ? 1 :
+ time < {fall} + {ramp} ? 0.5 + 0.5 * cos(pi * (time - {fall}) / {ramp}) : 0
Bbip   sip2 in_ip i = {{burst_amps}} * v(benv) * sin(2 * pi * {tone} * time)
Bbin   sin2 in_in i = -{{burst_amps}} * v(benv) * sin(2 * pi * {tone} * time)
Bbqp   sqp2 in_qp i = -{{burst_amps}} * v(qsign) * v(benv) * cos(2 * pi * {tone} * time)
Bbqn   sqn2 in_qn i = {{burst_amps}} * v(qsign) * v(benv) * cos(2 * pi * {tone} * time)
"""

# An image burst at 0 dB overloads nothing, since I1 passes only 0.12 of an
# image there. At +18 dB it passes 0.94, and 0.64 V peak-to-peak of image
# fills I1, while the gain control, which sees the image only after its
# rejection, holds the step.
BURSTS = {"inband": (0, 1.0), "image": (3, -1.0)}


def burst_lines():
    text = BURST_DECK.format(ohms=SOURCE_OHMS, tone=BURST_TONE, ramp=RAMP,
                             rise=RAMP_START, fall=BURST_END - RAMP / 2)
    return text.splitlines()


# small wanted tone on the harness's first sources, Q lagging I, at the same
# output level at every step
def start_tone(bench, step):
    side = TONE_VPP / 4 / 2 ** step
    for source, phase in (("vip", 0), ("vin", 180), ("vqp", -90), ("vqn", 90)):
        bench.run(f"alter @{source}[sin] = [ 0 {side} {TONE} 0 0 {phase} ]")


def peak_to_peak(time, signal, span):
    inside = (time >= span[0]) & (time <= span[1])
    return float(signal[inside].max() - signal[inside].min())


def save_envelope(time, out_i, level, name):
    centres = np.arange(RAMP_START, RUN - 1e-6, ENVELOPE_STEP)
    envelope = measure.tone_envelope(time, out_i, TONE, centres)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build"))
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["# written by benches/overload.py: 6.4 MHz envelope of out_i against its level before the burst",
             "time_us,envelope_v,deviation_db"]
    lines += [f"{centre * 1e6:.3f},{value:.6g},{20 * np.log10(value / level):.3f}"
              for centre, value in zip(centres, envelope)]
    (folder / f"envelope_{name}.csv").write_text("\n".join(lines) + "\n")


def burst(bench, code, name, step, quadrature):
    bench.set_gain(step)
    if bench.read_code() != code:
        raise trim.TrimError(f"code {code} lost before the {name} burst")
    bench.run(f"alter vqsign dc = {quadrature}")
    start_tone(bench, step)
    bench.run(f"tran {STEP:g} {RUN:g} 0 {STEP:g}")
    time = np.real(bench.vector("time"))
    voltage = {node: np.real(bench.vector(f"v({node})")) for node in PROBES}
    out_i = voltage["out_ip"] - voltage["out_in"]

    # the burst as it reached the pins and the outputs
    burst_in = peak_to_peak(time, voltage["in_ip"] - voltage["in_in"], FLAT)
    report(f"{name}_in_vpp", burst_in)
    if burst_in < PIN_SHARE * 2 * bench.vdd:
        raise SpiceError(f"{name} burst reached in_i with {burst_in:.3f} V peak-to-peak, "
                         f"not rail to rail at {bench.vdd:g} V")
    for node, label in (("xf.o1i", "i1"), ("xf.o2i", "i2"), ("out_i", "out")):
        signal = voltage[f"{node}p"] - voltage[f"{node}n"] if node != "out_i" else out_i
        report(f"{name}_{label}_vpp", peak_to_peak(time, signal, FLAT))

    # the envelope is kept for a filter that does not recover as well
    level = measure.tone_amplitude(time, out_i, TONE,
                                   RAMP_START - measure.REFERENCE_CYCLES / TONE, RAMP_START)
    save_envelope(time, out_i, level, name)
    recovery = measure.recovery_time(time, out_i, TONE, RAMP_START, BURST_END)
    report(f"{name}_tone_vpp", 2 * recovery.level)
    report(f"{name}_recovery_us", recovery.seconds * 1e6)
    for source in ("vip", "vin", "vqp", "vqn"):
        bench.run(f"alter @{source}[sin] = [ 0 0 {TONE} 0 0 0 ]")
    return recovery.seconds


def main():
    bench = Bench(extra=burst_lines())
    result = bench.trim_ac()
    report("code", result.code)

    # the operating point check before each burst reads every output and the code
    saved = set(PROBES) | {f"xf.{node}" for node in OUTPUTS} | {f"xf.t{bit}" for bit in range(BITS)}
    bench.run("save " + " ".join(f"v({node})" for node in sorted(saved)))
    seconds = [burst(bench, result.code, name, step, quadrature) for name, (step, quadrature) in BURSTS.items()]
    report("recovery_us", max(seconds) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, trim.TrimError, ValueError) as error:
        fail(str(error))
