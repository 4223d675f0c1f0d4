# ----------------------------------------------------------------------------
# harness.py   Filter testbench shared by the command benches
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from kirq import measure, trim                    # noqa: E402
from kirq.ngspice import Session, SpiceError      # noqa: E402

BITS          = 5
STEPS         = 4
SOURCE_OHMS   = 100.0
LOGIC_OHMS    = 1.0e3
SWEEP         = "ac lin 201 4e6 9e6"
TRIM_SWEEP    = "ac lin 3 6.4e6 8.4e6"
NOISE         = "noise v(out_ip,out_in) vip lin 3 6.3e6 6.5e6"
EDGE_AT       = 10e-9
HEALTHY_SPAN  = 0.2
OUTPUTS       = [f"o{stage}{channel}{side}" for stage in "123" for channel in "iq" for side in "pn"]
EDGE          = 0.2e-9


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
BENCH = """
* Source stepping finds the operating point several times faster than gmin
* stepping here; the operating point is checked after every code write.
.options gminsteps=0

* supplies
Vdda   vdda 0 {vdd}
Vssa   vssa 0 0

* mixer, holding its common mode at the vcm pin, two tones in series
Emix   mixcm 0 vcm 0 1
Vip    sip   mixcm dc 0 ac 0.5 0   sin(0 0 6e6)
Vin    sin   mixcm dc 0 ac 0.5 180 sin(0 0 6e6)
Vqp    sqp   mixcm dc 0 ac 0.5 -90 sin(0 0 6e6)
Vqn    sqn   mixcm dc 0 ac 0.5 90  sin(0 0 6e6)
Vip2   sip2  sip   dc 0 sin(0 0 6.8e6)
Vin2   sin2  sin   dc 0 sin(0 0 6.8e6)
Vqp2   sqp2  sqp   dc 0 sin(0 0 6.8e6)
Vqn2   sqn2  sqn   dc 0 sin(0 0 6.8e6)
Rip    sip2  in_ip {ohms}
Rin    sin2  in_in {ohms}
Rqp    sqp2  in_qp {ohms}
Rqn    sqn2  in_qn {ohms}

* test tone generator
Vtp    stp   mixcm dc 0 ac 0 sin(0 0 6.4e6)
Vtn    stn   mixcm dc 0 ac 0 sin(0 0 6.4e6)
Vtp2   stp2  stp   dc 0 sin(0 0 8.4e6)
Vtn2   stn2  stn   dc 0 sin(0 0 8.4e6)
Rtp    stp2  tst_p {ohms}
Rtn    stn2  tst_n {ohms}
"""

IDEAL_LOGIC = """
* trim logic outputs on vccd, 0.2 ns edges
Vcode4 scode4 0 dc 0 pwl(0 0 1 0)
Vcode3 scode3 0 dc 0 pwl(0 0 1 0)
Vcode2 scode2 0 dc 0 pwl(0 0 1 0)
Vcode1 scode1 0 dc 0 pwl(0 0 1 0)
Vcode0 scode0 0 dc 0 pwl(0 0 1 0)
Vcal   scal   0 dc 0 pwl(0 0 1 0)
Vgain2 sgain2 0 dc 0 pwl(0 0 1 0)
Vgain1 sgain1 0 dc 0 pwl(0 0 1 0)
Vgain0 sgain0 0 dc 0 pwl(0 0 1 0)
Rcode4 scode4 code4 {logic}
Rcode3 scode3 code3 {logic}
Rcode2 scode2 code2 {logic}
Rcode1 scode1 code1 {logic}
Rcode0 scode0 code0 {logic}
Rcal   scal   cal_en {logic}
Rgain2 sgain2 gain_en2 {logic}
Rgain1 sgain1 gain_en1 {logic}
Rgain0 sgain0 gain_en0 {logic}
"""

LOGIC_DECK  = ROOT / "benches" / "trim_logic.spice"
LOGIC_RTL   = ROOT / "rtl" / "trim_ctrl.sv"
LOGIC_BUILD = ROOT / "build" / "rtl" / "trim_ctrl.vvp"


# trim_ctrl in Icarus through d_cosim, built by make rtl
def cosim_logic():
    if not LOGIC_BUILD.is_file():
        raise SpiceError(f"{LOGIC_BUILD.relative_to(ROOT)} is missing, run make rtl")
    if LOGIC_BUILD.stat().st_mtime < LOGIC_RTL.stat().st_mtime:
        raise SpiceError(f"{LOGIC_BUILD.relative_to(ROOT)} is older than "
                         f"{LOGIC_RTL.relative_to(ROOT)}, run make rtl")

    # ngspice lowers the case of a model's strings, and Icarus then cannot
    # open a path with capitals, so it gets the path from the working folder
    path = os.path.relpath(LOGIC_BUILD)
    if path != path.lower():
        raise SpiceError(f"{path} holds capitals, which ngspice would lower; "
                         "run the bench from the project folder")
    return [f".param logic_ohms={LOGIC_OHMS:g}",
            f'.model trim_ctrl d_cosim simulation="ivlng" sim_args=["{path}"]',
            f".include {LOGIC_DECK}"]


def deck(extra=(), header=None, netlist=None, cosim=False):
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner and the cells")
    lines = ["* kirqtrimfilter testbench",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'spice' / 'integrator.spice'}",
             f".include {ROOT / 'spice' / 'kirqtrimfilter.spice'}",
             f".include {ROOT / 'benches' / 'filter_load.spice'}"]
    lines += BENCH.format(vdd="{vdd}", ohms=SOURCE_OHMS).splitlines()
    lines += cosim_logic() if cosim else IDEAL_LOGIC.format(logic=LOGIC_OHMS).splitlines()
    lines += list(extra)
    lines += [".end"]
    return lines


# ----------------------------------------------------------------------------
# Filter under test
# ----------------------------------------------------------------------------
class Bench:
    # a header named by the caller sets vccd to its vdd unless told otherwise
    def __init__(self, extra=(), header=None, netlist=None, vdd=None, vccd=None, cosim=False):
        self.vdd = vdd or float(os.environ.get("SIGNOFF_VDD", "1.8"))
        self.vccd = vccd or vdd or float(os.environ.get("SIGNOFF_VCCD", "1.8"))
        self.session = Session()
        self.session.load(deck(extra, header, netlist, cosim))

    def run(self, command):
        self.session.command(command)

    def vector(self, name):
        return self.session.vector(name)

    def level(self, source, value, step_to=None):
        self.run(f"alter {source} dc = {value}")
        after = value if step_to is None else step_to
        self.run(f"alter @{source}[pwl] = [ 0 {value} {EDGE_AT} {value} "
                 f"{EDGE_AT + EDGE} {after} 1 {after} ]")

    def bit_level(self, code, bit):
        return self.vccd if (code >> bit) & 1 else 0.0

    # the code in force from t = 0, or stepping to a new one early in a transient
    def write_code(self, code, step_to=None):
        for bit in range(BITS):
            after = None if step_to is None else self.bit_level(step_to, bit)
            self.level(f"vcode{bit}", self.bit_level(code, bit), after)

    # gain step 0 to 3 as trim_ctrl decodes it, enable k high above step k
    def set_gain(self, step):
        if not 0 <= step < STEPS:
            raise ValueError(f"gain step {step} is not one of 0 to {STEPS - 1}")
        for enable in range(STEPS - 1):
            self.level(f"vgain{enable}", self.vccd if step > enable else 0.0)

    def read_code(self):
        self.run("op")
        self.check_outputs()
        code = 0
        for bit in range(BITS):
            if float(self.vector(f"v(xf.t{bit})")[0]) > self.vdd / 2:
                code |= 1 << bit
        return code

    # a filter resting away from vcm is a failed operating point, not a result
    def check_outputs(self):
        for node in OUTPUTS:
            level = float(np.real(self.vector(f"v(xf.{node})"))[0])
            if abs(level - self.vdd / 2) > HEALTHY_SPAN:
                raise SpiceError(f"operating point has {node} at {level:.3f} V")

    def set_trim_mode(self, on):
        self.level("vcal", self.vccd if on else 0.0)

    def set_drive(self, wanted=0.0, image=0.0, test=0.0, supply=0.0):
        quadrature = -90 if image == 0.0 else 90
        level = wanted or image
        self.run(f"alter @vip[acmag] = {level / 2}")
        self.run(f"alter @vin[acmag] = {level / 2}")
        self.run(f"alter @vqp[acmag] = {level / 2}")
        self.run(f"alter @vqn[acmag] = {level / 2}")
        self.run(f"alter @vqp[acphase] = {quadrature}")
        self.run(f"alter @vqn[acphase] = {quadrature + 180}")
        self.run(f"alter @vtp[acmag] = {test / 2}")
        self.run(f"alter @vtn[acmag] = {test / 2}")
        self.run("alter @vtn[acphase] = 180")
        self.run(f"alter @vdda[acmag] = {supply}")

    def sweep(self, command=SWEEP):
        self.run(command)
        frequency = np.real(self.vector("frequency"))
        out_i = self.vector("v(out_ip)") - self.vector("v(out_in)")
        out_q = self.vector("v(out_qp)") - self.vector("v(out_qn)")
        return frequency, out_i, out_q

    # noise writes its spectrum first, then the integrated noise
    def spectrum_plot(self):
        current = self.session.plot()
        if not current.startswith("noise"):
            raise SpiceError(f"no noise plot, current plot is {current}")
        return f"noise{int(current[len('noise'):]) - 1}"

    # AC levels of the two trim tones at the test pins
    def ac_trim_ratio(self, code):
        # ngspice gives a single point for "ac lin 2", so the sweep holds a middle one
        frequency, out_i, _ = self.sweep(TRIM_SWEEP)
        frequency, levels = frequency[::2], np.abs(out_i[::2])
        if not np.allclose(frequency, measure.TRIM_TONES, rtol=1e-9):
            raise SpiceError(f"trim sweep gave {frequency}")
        return float(20 * np.log10(levels[0] / levels[1]))

    def trim_ac(self):
        self.set_trim_mode(True)
        self.set_drive(test=1.0)
        result = trim.search(self.ac_trim_ratio, self.write_code, self.read_code)
        self.write_code(result.code)
        if self.read_code() != result.code:
            raise trim.TrimError("final code not applied")
        self.set_trim_mode(False)
        self.set_drive()
        return result


# ----------------------------------------------------------------------------
# Filter figures at the applied code
# ----------------------------------------------------------------------------
def db(gain):
    return 20 * np.log10(np.abs(gain))


def response_figures(bench):
    bench.set_drive(wanted=1.0)
    frequency, wanted_i, wanted_q = bench.sweep()
    bench.set_drive(image=1.0)
    _, image_i, image_q = bench.sweep()

    # differential output per volt of vdda, on both channels
    bench.set_drive(supply=1.0)
    _, supply_i, supply_q = bench.sweep()
    bench.set_drive()

    wanted_db = db(wanted_i)
    return {
        "fc_mhz": measure.centre_frequency(frequency, wanted_db) / 1e6,
        "ripple_db": measure.ripple_db(frequency, wanted_db),
        "tilt_db": measure.tilt_db(frequency, wanted_db),
        "irr_db": measure.image_rejection_db(frequency, wanted_db, db(image_i),
                                             db(wanted_q), db(image_q)),
        "psrr_db": min(measure.supply_rejection_db(frequency, wanted_db, db(supply_i)),
                       measure.supply_rejection_db(frequency, db(wanted_q), db(supply_q))),
        "gain_db": float(np.interp(measure.CENTRE, frequency, wanted_db)),
        "frequency": frequency,
        "wanted_db": wanted_db,
        "image_db": db(image_i),
    }


# input-referred noise at 6.4 MHz, against the wanted response just taken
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


def report(name, value):
    print(f"{name} = {value:.6g}")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    raise SystemExit(1)
