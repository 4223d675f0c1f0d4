# ----------------------------------------------------------------------------
# tone.py   Trim from transient test tones, then wanted against image
# ----------------------------------------------------------------------------
import numpy as np

from harness import Bench, SpiceError, fail, measure, report, trim

SETTLE  = 5.0e-6
WINDOW  = 2.5e-6
STEP    = 2.0e-9
TONE    = 0.05


class ToneBench(Bench):
    def __init__(self):
        super().__init__()
        self.code = None
        self.run("save v(out_ip) v(out_in) v(xf.t0) v(xf.t1) v(xf.t2) v(xf.t3) v(xf.t4)")

    def tones(self, test=0.0, signal=0.0):
        for name, tone in (("vtp", 6.4e6), ("vtp2", 8.4e6)):
            self.run(f"alter @{name}[sin] = [ 0 {test / 2} {tone} 0 0 0 ]")
            self.run(f"alter @{name.replace('p', 'n', 1)}[sin] = [ 0 {test / 2} {tone} 0 0 180 ]")

        # +6.0 MHz wanted (Q lags I) and -6.8 MHz image (Q leads I)
        phases = {"vip": 90, "vin": 270, "vqp": 0, "vqn": 180,
                  "vip2": 90, "vin2": 270, "vqp2": 180, "vqn2": 0}
        for name, phase in phases.items():
            tone = 6.8e6 if name.endswith("2") else 6.0e6
            self.run(f"alter @{name}[sin] = [ 0 {signal / 2} {tone} 0 0 {phase} ]")

    def transient(self):
        self.run(f"tran {STEP:g} {SETTLE + WINDOW + 10 * STEP:g} 0 {STEP:g}")
        return np.real(self.vector("time")), np.real(self.vector("v(out_ip)") - self.vector("v(out_in)"))

    # a write steps the code with real edges, then the filter settles for 5 us
    def write(self, code):
        previous = code if self.code is None else self.code
        self.write_code(previous, step_to=code)
        self.code = code
        self.time, self.out_i = self.transient()

    def read_back(self):
        code = 0
        for bit in range(5):
            if float(np.real(self.vector(f"v(xf.t{bit})"))[-1]) > self.vdd / 2:
                code |= 1 << bit
        return code

    def probe(self, code):
        return measure.trim_ratio_db(self.time, self.out_i, SETTLE, SETTLE + WINDOW)


def main():
    bench = ToneBench()
    bench.set_trim_mode(True)
    bench.tones(test=TONE)
    result = trim.search(bench.probe, bench.write, bench.read_back)
    report("code", result.code)

    bench.set_trim_mode(False)
    bench.tones(signal=TONE)
    bench.write_code(result.code)
    time, out_i = bench.transient()
    report("image_rejection_db", measure.tone_image_rejection_db(time, out_i, SETTLE, SETTLE + WINDOW))
    wanted = measure.tone_amplitude(time, out_i, 6.0e6, SETTLE, SETTLE + WINDOW)
    report("gain_db", 20 * np.log10(wanted / TONE))


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, trim.TrimError, ValueError) as error:
        fail(str(error))
