# ----------------------------------------------------------------------------
# model_blocks.py   Block testbenches that feed the error model
# ----------------------------------------------------------------------------
import os
import re

import numpy as np

from harness import BITS, ROOT, SOURCE_OHMS, SpiceError, measure, trim
from kirq import model
from kirq.ngspice import Session

FIT_SWEEP   = "ac lin 13 5e6 8e6"
NOISE       = "noise v(nzop,nzon) vnzp lin 3 6.3e6 6.5e6"
GAIN_SWEEP  = "ac lin 3 6.3e6 6.5e6"

STAGE_SOURCES = [f"vs{stage}{side}" for stage in (1, 2, 3) for side in "pn"]
BANK_SOURCES  = [f"vvg{stage}" for stage in (1, 2, 3)]
PLATE_SOURCES = [f"vpl{stage}" for stage in (1, 2, 3)]
INPUT_SOURCES = ["vnzp", "vnzn"]
GAIN_SOURCES  = ["vgain"]
RESISTORS     = {"ladder": "xrseg", "ladder2": "xrseg2", "test": "xrtst",
                 "cross1": "xrx1", "cross2": "xrx2", "cross3": "xrx3",
                 "isolation": "xriso", "zero1": "xrc1", "zero2": "xrc2", "zero3": "xrc3"}


# ----------------------------------------------------------------------------
# Drawn values, read from the filter netlist
# ----------------------------------------------------------------------------
def drawn_values():
    top = (ROOT / "spice" / "kirqtrimfilter.spice").read_text()
    switch = (ROOT / "spice" / "test_switch.spice").read_text()
    bank = (ROOT / "spice" / "input_bank.spice").read_text()
    integrator = (ROOT / "spice" / "integrator.spice").read_text()
    capbank = (ROOT / "spice" / "capbank.spice").read_text()

    def geometry(text, instance, keys=("w", "l")):
        line = re.search(rf"^{re.escape(instance)}\s.*$", text, re.M)
        if not line:
            raise SpiceError(f"{instance} not found in the filter netlist")
        values = dict(re.findall(r"(\w+)=([0-9.]+p?)", line.group(0)))
        if not all(key in values for key in keys):
            raise SpiceError(f"{instance} has no {' '.join(keys)}")
        return [values[key] for key in keys]

    # each stage's drawn bank wraps the schematic capbank at its own cnom
    def bank_size(text, stage):
        body = re.search(rf"^\.subckt capbank_i{stage}\s.*?^\.ends", text, re.M | re.S)
        size = body and re.search(r"\bcnom=([0-9.]+p)", body.group(0))
        if not size:
            raise SpiceError(f"capbank_i{stage} has no cnom in spice/capbank.spice")
        return size.group(1)

    values = {}
    values["wseg"], values["lseg"] = geometry(top, "XR11i_pa")
    values["wseg2"], values["lseg2"] = geometry(top, "XR21i_pa")
    values["win"], values["lin"] = geometry(bank, "XR0")
    values["wtst"], values["ltst"] = geometry(switch, "XRP")
    values["wiso"], values["liso"] = geometry(top, "XRisoip")
    values["wrc"], _ = geometry(integrator.replace("{lrc}", "0"), "XRcp")
    for stage in (1, 2, 3):
        values[f"cnom{stage}"] = bank_size(capbank, stage)
        values[f"lrc{stage}"], = geometry(top, f"Xi{stage}i", ("lrc",))
        _, values[f"lx{stage}"] = geometry(top, f"XRx{stage}i_p")
    return values


# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------
class BlockBench:
    # a header named by the caller gives its own temperature and vccd
    def __init__(self, header=None, netlist=None, vccd=None, temperature=None):
        header = header or os.environ.get("SIGNOFF_HEADER")
        netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner and the cells")
        self.vccd = vccd or float(os.environ.get("SIGNOFF_VCCD", os.environ.get("SIGNOFF_VDD", "1.8")))
        self.temperature = (float(os.environ.get("SIGNOFF_TEMP", "27"))
                            if temperature is None else temperature)
        lines = ["* kirqtrimfilter model block testbenches",
                 f".include {header}", f".include {netlist}",
                 f".include {ROOT / 'spice' / 'integrator.spice'}"]
        lines += [f".param {name}={value}" for name, value in drawn_values().items()]
        lines += (ROOT / "benches" / "model_blocks.spice").read_text().splitlines()[1:]
        lines += [".end"]

        self.session = Session()
        self.session.load(lines)
        self.stages = {}

        # summing-node wire estimate of the integrator, which the banks and
        # the open-loop op-amp do not carry
        wire = re.search(r"^Cwsp\s+\S+\s+\S+\s+([0-9.]+)f", (ROOT / "spice" / "integrator.spice").read_text(), re.M)
        if not wire:
            raise SpiceError("no summing-node wire load Cwsp in the integrator")
        self.wire_capacitance = float(wire.group(1)) * 1e-15

    def run(self, command):
        self.session.command(command)

    def vector(self, name):
        return self.session.vector(name)

    def sources(self, names, level):
        for name in names:
            self.run(f"alter @{name}[acmag] = {level}")

    def set_code(self, code):
        for bit in range(BITS):
            self.run(f"alter vcode{bit} dc = {self.vccd if (code >> bit) & 1 else 0.0}")

    def resistance(self):
        self.run("op")
        values = {}
        for kind, instance in RESISTORS.items():
            current = float(np.real(self.vector(f"v.{instance}.va#branch"))[0])
            values[kind] = 0.1 / -current
        return values

    def gain_values(self):
        """Input bank conductance, slice capacitance and their summing-node load at each gain step."""
        self.sources(GAIN_SOURCES, 1)
        self.run(GAIN_SWEEP)
        self.sources(GAIN_SOURCES, 0)
        omega = 2 * np.pi * np.real(self.vector("frequency"))[1]

        def current(name):
            return complex(self.vector(f"v.{name}#branch")[1])

        conductance, slices, load = [], [], []
        for step in range(model.STEPS):
            bank, bank_sum = current(f"xib{step}.vin"), current(f"xib{step}.vsum")
            plate, slice_sum = current(f"xsl{step}.vpl"), current(f"xsl{step}.vvg")
            conductance.append(bank.real)
            slices.append(plate.imag / omega)
            load.append((bank_sum - bank + slice_sum - plate).imag / omega)
        return conductance, slices, load

    def opamp_gains(self):
        gains = []
        for stage in (1, 2, 3):
            out = self.vector(f"v(o{stage}p)") - self.vector(f"v(o{stage}n)")
            error = self.vector(f"v(sm{stage}n)") - self.vector(f"v(sm{stage}p)")
            gains.append(out / error)
        return np.real(self.vector("frequency")), gains

    def stage_values(self, code, zero_resistance):
        self.set_code(code)
        self.sources(BANK_SOURCES, 0)
        self.sources(STAGE_SOURCES, 0.5)
        self.run(FIT_SWEEP)
        frequency, band = self.opamp_gains()

        self.sources(STAGE_SOURCES, 0)
        self.sources(BANK_SOURCES, 1)
        self.sources(INPUT_SOURCES, 0.5)
        self.run(FIT_SWEEP)
        banks = [self.vector(f"i(vpl{stage})") for stage in (1, 2, 3)]
        grounded = [-self.vector(f"i(vvg{stage})") - bank for stage, bank in zip((1, 2, 3), banks)]
        opamp_input = -2 * self.vector("i(vnzp)")
        self.sources(BANK_SOURCES, 0)
        self.sources(INPUT_SOURCES, 0)

        # the plate driven, vg held: the plate's own admittance to ground
        self.sources(PLATE_SOURCES, 1)
        self.run(FIT_SWEEP)
        plates = [-self.vector(f"i(vpl{stage})") - self.vector(f"i(vvg{stage})") for stage in (1, 2, 3)]
        self.sources(PLATE_SOURCES, 0)

        self.run(NOISE)
        self.run(f"setplot noise{self.noise_plot() - 1}")
        spectrum = np.abs(self.vector("inoise_spectrum"))
        noise = float(spectrum[len(spectrum) // 2])

        stages = []
        centre = int(np.argmin(np.abs(frequency - measure.CENTRE)))
        omega = 2 * np.pi * frequency[centre]
        for index in range(3):
            admittance = banks[index][centre]
            summing = opamp_input[centre] + grounded[index][centre]
            stages.append(model.Stage(
                capacitance=float(admittance.imag / (2 * np.pi * frequency[centre])),
                switch_resistance=float(np.real(1 / admittance)),
                zero_resistance=zero_resistance[index],
                opamp=model.Opamp.fit(frequency, band[index]),
                summing_capacitance=float(summing.imag / omega) + self.wire_capacitance,
                summing_conductance=float(summing.real),
                noise=noise,
                plate_capacitance=float(plates[index][centre].imag / omega)))
        self.stages[code] = tuple(stages)
        return self.stages[code]

    def noise_plot(self):
        current = self.session.plot()
        if not current.startswith("noise"):
            raise SpiceError(f"no noise plot, current plot is {current}")
        return int(current[len("noise"):])


# ----------------------------------------------------------------------------
# Model at this corner
# ----------------------------------------------------------------------------
class Blocks(dict):
    """Stage values by code, simulated on first use."""

    def __init__(self, bench, zero_resistance):
        super().__init__()
        self.bench = bench
        self.zero_resistance = zero_resistance

    def __missing__(self, code):
        self[code] = self.bench.stage_values(code, self.zero_resistance)
        return self[code]

    def __contains__(self, code):
        return 0 <= code <= 31


def corner_model(bench):
    resistance = bench.resistance()
    resistance["ladder"] *= 2
    resistance["ladder2"] *= 2
    zero = [resistance.pop(f"zero{stage}") for stage in (1, 2, 3)]
    isolation = resistance.pop("isolation")
    conductance, slices, load = bench.gain_values()
    blocks = model.Blocks(resistance=resistance, stages=Blocks(bench, zero),
                          branches=model.group_branches(conductance), slices=tuple(slices),
                          input_capacitance=tuple(load), temperature=bench.temperature,
                          source_resistance=SOURCE_OHMS, isolation=isolation)
    return model.Filter(blocks=blocks, code=trim.FIRST_PROBE)
