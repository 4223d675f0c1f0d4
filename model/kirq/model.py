# ----------------------------------------------------------------------------
# model.py   Error and noise model of the complex filter
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field, replace

import numpy as np
from scipy import optimize

from kirq.ladder import PASSBAND_TONE, STOPBAND_TONE

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15
STAGES    = 3
NODES     = 2 * STAGES

# Input bank branches that each gain step adds, as the thermometer enables
# connect them: step k has groups 0 to k, so 1, 2, 4 and 8 branches.
GROUP_BRANCHES = (1, 1, 2, 4)
STEPS          = len(GROUP_BRANCHES)

# ----------------------------------------------------------------------------
# Topology
# ----------------------------------------------------------------------------
# Each element is one resistor pair: (name, source, node, sign). A source is
# ("y", stage output) or ("u", drive), with drives in_i, in_q and tst. Nodes and
# outputs count I1 I2 I3 Q1 Q2 Q3. The sign is that of the element's current
# in C s y = F y + D u, where y is the negated integrator output, so that the
# ladder reads as the prototype does.
INPUTS = ("in_i", "in_q", "tst")


def _elements():
    elements = []
    for channel, name in ((0, "i"), (1, "q")):
        base = STAGES * channel
        elements += [
            (f"input_{name}",         ("u", channel),  base + 0, +1),
            (f"termination1_{name}",  ("y", base + 0), base + 0, -1),
            (f"ladder21_{name}",      ("y", base + 1), base + 0, -1),
            (f"ladder12_{name}",      ("y", base + 0), base + 1, +1),
            (f"ladder32_{name}",      ("y", base + 2), base + 1, -1),
            (f"ladder23_{name}",      ("y", base + 1), base + 2, +1),
            (f"termination3_{name}",  ("y", base + 2), base + 2, -1),
        ]
    for stage in range(STAGES):
        elements += [
            (f"cross{stage + 1}_i", ("y", STAGES + stage), stage, -1),
            (f"cross{stage + 1}_q", ("y", stage), STAGES + stage, +1),
        ]
    elements.append(("test", ("u", 2), 0, +1))
    return tuple(elements)


ELEMENTS = _elements()
NAMES    = tuple(element[0] for element in ELEMENTS)


# I2 swings less than the other stages, so the ladder resistors that it
# drives are drawn shorter, like its cross resistor.
def element_kind(name):
    """Block bench value that an element is drawn as."""
    kind = name.rsplit("_", 1)[0] if name != "test" else name
    if kind in ("ladder21", "ladder23"):
        return "ladder2"
    if kind.startswith(("termination", "ladder")):
        return "ladder"
    return kind


# ----------------------------------------------------------------------------
# Op-amp
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Opamp:
    """A(s) = a0 / ((1 + s a0 / wt) (1 + s / p2)), in rad/s."""
    a0: float
    wt: float
    p2: float

    def __post_init__(self):
        for name in ("a0", "wt", "p2"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"op-amp {name} is {value}")

    def inverse_gain(self, s):
        return (1 / self.a0 + s / self.wt) * (1 + s / self.p2)

    @classmethod
    def fit(cls, frequency, gain):
        """Least-squares a0, wt and p2 from the in-place gain over a band.

        1/A = 1/a0 + s (1/wt + 1/(a0 p2)) + s^2/(wt p2), so a line in s fits
        the imaginary part and one in s^2 the real part. With those three
        terms a, b and c, wt is the smaller root of a c wt^2 - b wt + 1 = 0.
        That start, weighted by |A|, is then refined on the error of log A,
        so that the gain (in nepers) and the phase (in radians) weigh as the
        integrators see them.
        """
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        gain = np.asarray(gain)
        if omega.size < 3 or gain.shape != omega.shape or not np.all(np.isfinite(gain)) \
                or np.any(gain == 0):
            raise ValueError("op-amp gain is not usable for a fit")
        inverse = 1 / gain

        # Each point is weighted by |A|, and the columns are scaled to the
        # band, since lstsq cuts off by relative size.
        weight = 1 / np.abs(inverse)
        scale = omega.mean()
        basis = np.stack([np.ones_like(omega), -(omega / scale) ** 2], axis=1) * weight[:, None]
        (conductance, curvature), *_ = np.linalg.lstsq(basis, inverse.real * weight, rcond=None)
        curvature /= scale ** 2
        slope = np.sum((omega * weight) * (inverse.imag * weight)) / np.sum((omega * weight) ** 2)

        discriminant = slope ** 2 - 4 * conductance * curvature
        if conductance <= 0 or curvature <= 0 or slope <= 0 or discriminant <= 0:
            raise ValueError(f"op-amp fit gives 1/a0 {conductance:g}, s term {slope:g} "
                             f"and s^2 term {curvature:g}")
        wt = (slope - np.sqrt(discriminant)) / (2 * conductance * curvature)
        start = np.log([1 / conductance, wt, 1 / (wt * curvature)])

        # parameters in logs keep them positive
        s = 1j * omega

        def error(logs):
            a0, wt, p2 = np.exp(logs)
            log_error = np.log(inverse / ((1 / a0 + s / wt) * (1 + s / p2)))
            return np.concatenate([log_error.real, log_error.imag])

        refined = optimize.least_squares(error, start, xtol=1e-14, ftol=1e-14, gtol=1e-14)
        if not refined.success or not np.all(np.isfinite(refined.x)):
            raise ValueError(f"op-amp fit did not converge: {refined.message}")
        a0, wt, p2 = np.exp(refined.x)
        if p2 < wt / a0:
            raise ValueError(f"op-amp fit puts p2 {p2:g} below the first pole {wt / a0:g}")
        return cls(a0=float(a0), wt=float(wt), p2=float(p2))

    def excess_phase_deg(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        return np.degrees(np.arctan(omega / self.p2))


def integrator_gain(stage, conductance, frequency):
    """y/v of one integrator fed from v through a conductance to its summing node.

    G v + (G + Y + Ys) y / A + Y y = 0, with Y the Rc and bank branch and Ys
    the summing node's own admittance. With A = wt/s and Rc = 1/(C wt) this
    is an ideal integrator of capacitance C + G/wt.
    """
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    branch = s * stage.capacitance / (1 + s * stage.series_resistance() * stage.capacitance)
    summing = stage.summing_conductance + s * stage.summing_capacitance
    inverse = stage.opamp.inverse_gain(s)
    return -conductance / (branch + (conductance + branch + summing) * inverse)


def matched_zero_resistance(stage, conductance):
    """Rc that clears the s^2 term of the integrator's denominator.

    With 1/A = (1/a0 + s/wt)(1 + s/p2), the s^2 term of
    Y + (G + Y + Ys)/A holds (C + Cs)/wt from the bank and the summing node,
    (G + Gs)/(wt p2) from the second pole and -(Rc (C + Cp)/C + Rsw) C^2
    (1 + 1/a0) from the zero. Rc = 1/(C wt) clears only the first part.
    """
    opamp = stage.opamp
    capacitance = stage.capacitance
    term = ((conductance + stage.summing_conductance) / (opamp.wt * opamp.p2)
            + (capacitance + stage.summing_capacitance) * (1 / opamp.wt + 1 / (opamp.a0 * opamp.p2)))
    series = term / (capacitance ** 2 * (1 + 1 / opamp.a0))
    return float((series - stage.switch_resistance) / stage.plate_scale())


# ----------------------------------------------------------------------------
# Blocks at one corner and code
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Stage:
    """One integrator: bank, switches, Rc, op-amp and the summing node's load.

    The summing node's own admittance (op-amp input, bank and wire) is
    summing_conductance + s summing_capacitance, and noise is the op-amp's
    differential input noise density at the band centre. plate_capacitance
    is the plate's own capacitance to ground, between Rc and the bank.
    """
    capacitance: float
    switch_resistance: float
    zero_resistance: float
    opamp: Opamp
    summing_capacitance: float = 0.0
    summing_conductance: float = 0.0
    noise: float = 0.0
    plate_capacitance: float = 0.0

    # With the output an ideal source and the summing node at ground, the
    # branch from the output through Rc, the plate's Cp to ground and the bank
    # passes s C / (1 + s (Rc (C + Cp) + Rsw C) + s^2 Rc Cp Rsw C). The s^2
    # part is under 1e-4 of the s part in band, so Rc counts (C + Cp)/C times.
    def plate_scale(self):
        return 1 + self.plate_capacitance / self.capacitance

    def series_resistance(self, zero_error=0.0):
        """Rc and switches as the one series resistance of the branch."""
        return self.zero_resistance * (1 + zero_error) * self.plate_scale() + self.switch_resistance

    # The bank's transfer admittance is that of a T with small grounded
    # parasitics, so with every branch open its series part can read a
    # fraction of an ohm below zero. Only the whole of Rc and switches must
    # stay positive.
    def __post_init__(self):
        for name in ("capacitance", "zero_resistance", "noise", "switch_resistance",
                     "summing_capacitance", "summing_conductance", "plate_capacitance"):
            value = getattr(self, name)
            if not np.isfinite(value):
                raise ValueError(f"stage {name} is {value}")
        for name in ("capacitance", "zero_resistance"):
            if getattr(self, name) <= 0:
                raise ValueError(f"stage {name} is {getattr(self, name)}")
        if self.noise < 0 or self.summing_capacitance < 0 or self.plate_capacitance < 0:
            raise ValueError("stage noise, summing and plate capacitance must not be negative")
        if self.zero_resistance + self.switch_resistance <= 0:
            raise ValueError(f"stage switch_resistance {self.switch_resistance} cancels Rc")


@dataclass(frozen=True)
class Blocks:
    """Block bench values at one corner; stages[code] holds I1 I2 I3.

    branches is the input bank's branch resistance (segment and switch) of
    each group. slices and input_capacitance are, at each gain step, the C1
    slices still connected beside each I1 and Q1 bank and the capacitance
    that the input bank and the slices put on those summing nodes.
    """
    resistance: dict
    stages: dict
    branches: tuple
    slices: tuple = (0.0,) * STEPS
    input_capacitance: tuple = (0.0,) * STEPS
    temperature: float = 27.0
    source_resistance: float = 0.0
    isolation: float = 250.0
    load_resistance: float = 20e3
    load_capacitance: float = 10e-12

    def __post_init__(self):
        kinds = {element_kind(name) for name in NAMES} - {"input"}
        missing = sorted(kinds - set(self.resistance))
        if missing:
            raise ValueError(f"no resistance for {', '.join(missing)}")
        for kind, value in self.resistance.items():
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"resistance {kind} is {value}")
        for code, stages in self.stages.items():
            if len(stages) != STAGES:
                raise ValueError(f"code {code} has {len(stages)} stages, not {STAGES}")

        for name in ("branches", "slices", "input_capacitance"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (STEPS,) or not np.all(np.isfinite(values)):
                raise ValueError(f"{name} {getattr(self, name)} is not one value for each of {STEPS} steps")
        if min(self.branches) <= 0:
            raise ValueError(f"branches {self.branches} must be positive")
        if np.any(np.diff(self.slices) > 0) or min(self.input_capacitance) < 0:
            raise ValueError(f"slices {self.slices} must fall with the step and "
                             f"input_capacitance {self.input_capacitance} must not be negative")


def group_branches(conductance):
    """Branch resistance of each input bank group from the bank's conductance at each step."""
    added = np.diff(np.asarray(conductance, dtype=float), prepend=0.0)
    if added.shape != (STEPS,) or not np.all(np.isfinite(added)) or np.any(added <= 0):
        raise ValueError(f"input bank conductance {conductance} does not rise with every step")
    return tuple(float(count / value) for count, value in zip(GROUP_BRANCHES, added))


# ----------------------------------------------------------------------------
# One die
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Die:
    """Relative errors of one die, all zero by default.

    resistor: by element name. capacitance, zero and unity_gain: by node.
    iq_gain and iq_phase_deg are the mixer's own imbalance on in_q.
    """
    resistor: dict = field(default_factory=dict)
    capacitance: tuple = (0.0,) * NODES
    zero: tuple = (0.0,) * NODES
    unity_gain: tuple = (0.0,) * NODES
    iq_gain: float = 0.0
    iq_phase_deg: float = 0.0


@dataclass(frozen=True)
class Filter:
    blocks: Blocks
    code: int
    die: Die = Die()
    trim_mode: bool = False
    step: int = 0

    def __post_init__(self):
        if isinstance(self.step, (bool, np.bool_)) or not isinstance(self.step, (int, np.integer)) \
                or not 0 <= self.step < STEPS:
            raise ValueError(f"gain step {self.step!r} is not one of 0 to {STEPS - 1}")

    def at(self, code, trim_mode=None):
        return replace(self, code=code,
                       trim_mode=self.trim_mode if trim_mode is None else trim_mode)

    # ------------------------------------------------------------------------
    # Element values
    # ------------------------------------------------------------------------
    def resistance(self, name):
        kind = element_kind(name)
        value = self.input_resistance() if kind == "input" else self.blocks.resistance[kind]
        return value * (1 + self.die.resistor.get(name, 0.0))

    def input_resistance(self):
        """Input bank at the gain step, its connected branches in parallel, and the mixer's source."""
        groups = zip(GROUP_BRANCHES[:self.step + 1], self.blocks.branches)
        conductance = sum(count / branch for count, branch in groups)
        return 1 / conductance + self.blocks.source_resistance

    def conductances(self):
        """Feedback F, drive D and node total, with the test path while trimming."""
        feedback = np.zeros((NODES, NODES))
        drive = np.zeros((NODES, len(INPUTS)))
        total = np.zeros(NODES)
        for name, (kind, index), node, sign in ELEMENTS:
            if name == "test" and not self.trim_mode:
                continue
            conductance = 1 / self.resistance(name)
            if kind == "y":
                feedback[node, index] += sign * conductance
            else:
                drive[node, index] += sign * conductance
            total[node] += conductance
        return feedback, drive, total

    def stages(self):
        """Integrators at every node, the first stages with the slices and the input bank's load."""
        if self.code not in self.blocks.stages:
            raise ValueError(f"no block values at code {self.code}")
        first, *others = self.blocks.stages[self.code]
        first = replace(first, capacitance=first.capacitance + self.blocks.slices[self.step],
                        summing_capacitance=first.summing_capacitance
                        + self.blocks.input_capacitance[self.step])
        return (first, *others) * 2

    # The slice switches, about 200 Ohm behind 0.22 pF at tt, add under 0.2%
    # to the branch's s^2 term, so a slice is taken as a bare capacitance.
    def branch(self, s):
        """Admittance of Rc, switches and bank at every node, shape (f, 6)."""
        columns = []
        for node, stage in enumerate(self.stages()):
            capacitance = stage.capacitance * (1 + self.die.capacitance[node])
            series = stage.series_resistance(self.die.zero[node])
            columns.append(s * capacitance / (1 + s * series * capacitance))
        return np.stack(columns, axis=1)

    def summing(self, s):
        return np.stack([stage.summing_conductance + s * stage.summing_capacitance
                         for stage in self.stages()], axis=1)

    def inverse_gain(self, s):
        columns = []
        for node, stage in enumerate(self.stages()):
            opamp = stage.opamp
            opamp = replace(opamp, wt=opamp.wt * (1 + self.die.unity_gain[node]))
            columns.append(opamp.inverse_gain(s))
        return np.stack(columns, axis=1)

    # ------------------------------------------------------------------------
    # Response
    # ------------------------------------------------------------------------
    def system(self, frequency):
        """Nodal matrix M with M y = D u + injected currents, per frequency.

        The summing node sits at x = -y/A - e, where e is the op-amp's input
        noise, so a current i into node k and e both enter as sources. The
        last item is the admittance that e works into at each node.
        """
        s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        feedback, drive, total = self.conductances()
        branch = self.branch(s)
        shunt = total + self.summing(s)
        inverse = self.inverse_gain(s)
        diagonal = shunt * inverse + branch * (1 + inverse)
        matrix = diagonal[:, :, None] * np.eye(NODES) - feedback
        return s, matrix, drive, shunt + branch

    def divider(self, s):
        load = 1 / (1 / self.blocks.load_resistance + s * self.blocks.load_capacitance)
        return load / (load + self.blocks.isolation)

    def drive_vector(self, wanted=0.0, image=0.0, test=0.0):
        imbalance = (1 + self.die.iq_gain) * np.exp(1j * np.radians(self.die.iq_phase_deg))
        vector = np.zeros(len(INPUTS), dtype=complex)
        vector[0] = wanted + image
        vector[1] = (-1j * wanted + 1j * image) * imbalance
        vector[2] = test
        return vector

    def outputs(self, frequency, vector):
        """Differential (out_i, out_q) for one drive vector, shape (2, f)."""
        s, matrix, drive, _ = self.system(frequency)
        source = np.broadcast_to(drive @ vector, (len(s), NODES))
        y = np.linalg.solve(matrix, source[:, :, None])[:, :, 0]
        return y[:, [STAGES - 1, NODES - 1]].T * self.divider(s)

    def wanted(self, frequency):
        return self.outputs(frequency, self.drive_vector(wanted=1.0))

    def image(self, frequency):
        return self.outputs(frequency, self.drive_vector(image=1.0))

    def tone_ratio_db(self):
        trimming = self.at(self.code, trim_mode=True)
        levels = np.abs(trimming.outputs([PASSBAND_TONE, STOPBAND_TONE],
                                         trimming.drive_vector(test=1.0))[0])
        return float(20 * np.log10(levels[0] / levels[1]))

    # ------------------------------------------------------------------------
    # Noise
    # ------------------------------------------------------------------------
    def noise_sources(self, frequency):
        """Output noise power density of out_i in V^2/Hz, by source name.

        Each resistor pair injects 8kT/R of differential current into its node,
        and Rc with the switches is a series voltage of 8kT(Rc + Rsw) in the
        branch. The op-amp's input noise e comes from its own .noise run.
        """
        s, matrix, _, node_admittance = self.system(frequency)
        four_kt = 4 * BOLTZMANN * (self.blocks.temperature + KELVIN)
        unit = np.linalg.inv(matrix)[:, STAGES - 1, :] * self.divider(s)[:, None]
        sources = {}

        for name, _, node, _ in ELEMENTS:
            if name == "test" and not self.trim_mode:
                continue
            current = 2 * four_kt / self.resistance(name)
            sources[name] = np.abs(unit[:, node]) ** 2 * current

        branch = self.branch(s)
        for node, stage in enumerate(self.stages()):
            label = f"{'iq'[node // STAGES]}{node % STAGES + 1}"
            series = stage.zero_resistance + stage.switch_resistance
            sources[f"zero_{label}"] = np.abs(unit[:, node] * branch[:, node]) ** 2 * 2 * four_kt * series
            sources[f"opamp_{label}"] = np.abs(unit[:, node] * node_admittance[:, node]) ** 2 * stage.noise ** 2

        # Riso and the load resistor, through their own dividers
        load = 1 / (1 / self.blocks.load_resistance + s * self.blocks.load_capacitance)
        isolation = self.blocks.isolation
        sources["isolation"] = np.abs(load / (load + isolation)) ** 2 * 2 * four_kt * isolation
        parallel = 1 / (1 / isolation + 1 / self.blocks.load_resistance + s * self.blocks.load_capacitance)
        sources["load"] = np.abs(parallel) ** 2 * 2 * four_kt / self.blocks.load_resistance
        return sources

    def input_noise(self, frequency):
        """Input-referred noise density of out_i against the wanted gain, V/rtHz."""
        total = sum(self.noise_sources(frequency).values())
        return np.sqrt(total) / np.abs(self.wanted(frequency)[0])


# ----------------------------------------------------------------------------
# Trim on the model
# ----------------------------------------------------------------------------
def trimmed(model, search):
    """The model at the code that the start-up search keeps."""
    state = {"code": model.code}

    def write(code):
        state["code"] = code

    def read_back():
        return state["code"]

    def probe(code):
        return model.at(code).tone_ratio_db()

    result = search(probe, write, read_back)
    return model.at(result.code), result

