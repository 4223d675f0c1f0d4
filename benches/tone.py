# ----------------------------------------------------------------------------
# tone.py   Trim through trim_ctrl, then wanted against image tones
# ----------------------------------------------------------------------------
import math
import os
from pathlib import Path

import numpy as np

from harness import BITS, ROOT, Bench, SpiceError, fail, measure, report, trim
from kirq.cosim import Transient

SETTLE      = 5.0e-6
WINDOW      = 2.5e-6
STEP        = 2.0e-9
TONE        = 0.05
RESET_CODE  = 10

# The run always ends at a stop, well before this length.
LENGTH      = 100e-6

# clock bursts at 50 MHz
CYCLE       = 20e-9
EDGE        = 1e-9
BURST       = 8
DATA_AT     = 2e-9
PORT_AT     = 25e-9
POLL_AT     = 15e-9
RESET       = (10e-9, 60e-9)
RELEASE     = 2
RESET_READ  = 120e-9
GAIN_BITS   = 2


class ToneBench(Bench):
    def __init__(self):
        super().__init__(cosim=True)
        probes = [f"v(trim_code{bit})" for bit in range(BITS)] + ["v(logic_cal_en)"]
        probes += [f"v(gain{bit})" for bit in range(GAIN_BITS)]
        self.run("save v(out_ip) v(out_in) " + " ".join(probes))

        self.transient = Transient(self.session, STEP, LENGTH)
        waveform = self.transient.waveform
        self.clk = waveform("vclk", 0.0)
        self.rst_n = waveform("vrst_n", self.vccd)
        self.cal_req = waveform("vcal_req", 0.0)
        self.trim_we = waveform("vtrim_we", 0.0)
        self.wdata = [waveform(f"vwdata{bit}", 0.0) for bit in range(BITS)]
        self.cursor = 0.0
        self.sequence = []

    def note(self, text, time=None):
        time = self.transient.now if time is None else time
        self.sequence.append(f"{time * 1e6:8.3f} us  {text}")

    # ------------------------------------------------------------------------
    # Ports as the baseband reads them
    # ------------------------------------------------------------------------
    def high(self, node):
        return float(np.real(self.vector(f"v({node})"))[-1]) > self.vccd / 2

    def read_back(self):
        return sum(1 << bit for bit in range(BITS) if self.high(f"trim_code{bit}"))

    def cal_en(self):
        return self.high("logic_cal_en")

    def gain(self):
        return sum(1 << bit for bit in range(GAIN_BITS) if self.high(f"gain{bit}"))

    # ------------------------------------------------------------------------
    # Clock bursts
    # ------------------------------------------------------------------------
    # The next step starts on a 10 ns grid after the present time, so that no
    # corner it sets lies in the past.
    def advance(self):
        grid = CYCLE / 2
        self.cursor = math.ceil(self.transient.now / grid + 1e-6) * grid

    def burst(self, ports, done):
        start = self.cursor
        for cycle in range(BURST):
            rise = start + CYCLE / 2 + cycle * CYCLE
            self.clk.set(rise, self.vccd, EDGE)
            self.clk.set(rise + CYCLE / 2, 0.0, EDGE)
        ports(start)

        met = None
        for cycle in range(BURST):
            self.transient.run_to(start + cycle * CYCLE + POLL_AT)
            if done():
                met = self.transient.now
                break
        self.transient.run_to(start + BURST * CYCLE + CYCLE / 2)
        self.advance()
        return met

    # ------------------------------------------------------------------------
    # Trim sequence
    # ------------------------------------------------------------------------
    # Two clock edges after rst_n rises release the reset synchroniser, so
    # that cal_req takes its usual two edges in the first burst.
    def reset(self):
        low, high = RESET
        self.rst_n.set(low, 0.0, EDGE)
        self.rst_n.set(high, self.vccd, EDGE)
        for cycle in range(RELEASE):
            rise = high + CYCLE / 2 + cycle * CYCLE
            self.clk.set(rise, self.vccd, EDGE)
            self.clk.set(rise + CYCLE / 2, 0.0, EDGE)
        self.transient.run_to(RESET_READ)
        self.note("rst_n released", high)
        code = self.read_back()
        if code != RESET_CODE or self.cal_en():
            raise trim.TrimError(f"trim_code reads {code} after reset, not {RESET_CODE}, "
                                 f"or cal_en is high")
        gain = self.gain()
        if gain != 0:
            raise trim.TrimError(f"gain reads {gain} after reset, not 0")
        self.advance()

    def request(self, on):
        level = self.vccd if on else 0.0
        met = self.burst(lambda start: self.cal_req.set(start + PORT_AT, level, EDGE),
                         lambda: self.cal_en() == on)
        state = "high" if on else "low"
        if met is None:
            raise trim.TrimError(f"cal_en never went {state} within {BURST} clock cycles")
        self.note(f"cal_en {state}", met)

    def write(self, code):
        def ports(start):
            for bit in range(BITS):
                self.wdata[bit].set(start + DATA_AT, self.vccd if (code >> bit) & 1 else 0.0, EDGE)
            self.trim_we.set(start + PORT_AT, self.vccd, EDGE)
            self.trim_we.set(start + PORT_AT + CYCLE, 0.0, EDGE)

        met = self.burst(ports, lambda: self.read_back() == code)
        self.note(f"write {code}, " + ("read back" if met else "no read-back"), met)

    # the clock stands still while the filter settles and is measured
    def window(self):
        start = self.cursor + SETTLE
        stop = start + WINDOW
        self.transient.run_to(stop + STEP)
        self.advance()
        time = np.real(self.vector("time"))
        out_i = np.real(self.vector("v(out_ip)") - self.vector("v(out_in)"))
        return time, out_i, start, stop

    def probe(self, code):
        time, out_i, start, stop = self.window()
        ratio = measure.trim_ratio_db(time, out_i, start, stop)
        self.note(f"code {code} measured from {start * 1e6:.3f} us, {ratio:.3f} dB", stop)
        return ratio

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

    def save_sequence(self):
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build"))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sequence.log").write_text("\n".join(self.sequence) + "\n")


def main():
    bench = ToneBench()
    try:
        run(bench)
    finally:
        bench.save_sequence()


def run(bench):
    bench.tones(test=TONE)
    bench.reset()
    bench.request(True)
    result = trim.search(bench.probe, bench.write, bench.read_back)

    # the code is final only once read back with cal_en still high
    bench.write(result.code)
    if bench.read_back() != result.code or not bench.cal_en():
        raise trim.TrimError(f"final code {result.code} not read back in trim mode")
    bench.request(False)
    report("code", result.code)

    bench.tones(signal=TONE)
    bench.note("wanted and image tones on")
    time, out_i, start, stop = bench.window()
    if bench.read_back() != result.code or bench.cal_en() or bench.gain() != 0:
        raise trim.TrimError("code, trim mode or gain moved during the tone measurement")
    bench.note(f"tones measured from {start * 1e6:.3f} us", stop)

    report("image_rejection_db", measure.tone_image_rejection_db(time, out_i, start, stop))
    wanted = measure.tone_amplitude(time, out_i, 6.0e6, start, stop)
    report("gain_db", 20 * np.log10(wanted / TONE))


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, trim.TrimError, ValueError) as error:
        fail(str(error))
