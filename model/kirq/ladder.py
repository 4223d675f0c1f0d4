# ----------------------------------------------------------------------------
# ladder.py   Linear model of the complex leapfrog filter
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import Polynomial
from scipy import optimize, signal

# ----------------------------------------------------------------------------
# Chebyshev prototype
# ----------------------------------------------------------------------------
ORDER                = 3
RIPPLE_DB            = 0.5
MATCH_TOLERANCE      = 1e-9


def ladder_denominator(elements):
    """Vs/Vout of an LC ladder between 1 Ohm ends, shunt C first, as a polynomial in s."""
    s = Polynomial([0, 1])
    a, b, c, d = Polynomial([1]), Polynomial([0]), Polynomial([0]), Polynomial([1])
    for index, value in enumerate(elements):
        if index % 2 == 0:
            a, c = a + b * s * value, c + d * s * value
        else:
            b, d = a * s * value + b, c * s * value + d
    return a + b + c + d


def chebyshev_prototype(order=ORDER, ripple_db=RIPPLE_DB):
    """Element values g1 .. gn of the doubly terminated ladder of scipy's Chebyshev-I design.

    The ladder's Vs/Vout must equal 2 a(s)/a(0), where a(s) is the design's
    denominator, and the element values are solved from its coefficients.
    """
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 1 or order % 2 == 0:
        raise ValueError(f"order {order} is not odd, so the ladder cannot have equal ends")
    if not np.isfinite(ripple_db) or ripple_db <= 0:
        raise ValueError(f"ripple {ripple_db} dB is not positive")
    numerator, denominator = signal.cheby1(order, ripple_db, 1.0, analog=True)
    target = 2 * denominator[::-1] / numerator[-1]

    # A ladder and its reversal share one denominator, so a fit of every
    # element is singular there and stops near 1e-8. The first half is solved
    # for instead and mirrored, since equal ends make the ladder symmetric.
    def mirrored(half):
        return np.concatenate([half, half[:order // 2][::-1]])

    def mismatch(half):
        return ladder_denominator(mirrored(half)).coef[1:] / target[1:] - 1

    fit = optimize.least_squares(mismatch, np.ones((order + 1) // 2), bounds=(0, np.inf),
                                 xtol=1e-15, ftol=1e-15, gtol=1e-15)
    if not fit.success or np.max(np.abs(fit.fun)) > MATCH_TOLERANCE:
        raise ValueError(f"no ladder matches the order {order} design: {fit.message}")
    return mirrored(fit.x)


# ----------------------------------------------------------------------------
# Design values
# ----------------------------------------------------------------------------
PROTOTYPE            = chebyshev_prototype()
RIPPLE_EDGE          = 2 * np.pi * 1.2e6
CENTRE               = 2 * np.pi * 6.4e6
RESISTANCE           = 40.0e3
INPUT_RESISTANCE     = RESISTANCE / 2
TEST_RESISTANCE      = 20.0e3
ISOLATION_RESISTANCE = 250.0
LOAD_RESISTANCE      = 20.0e3
LOAD_CAPACITANCE     = 10.0e-12
UNITY_GAIN           = 2 * np.pi * 250e6
NOMINAL_CODE         = 10
LAST_CODE            = 31
SWING_SCALE          = np.array([1.0, 1.66, 1.0])
GAIN_BRANCHES        = np.array([1, 2, 4, 8])

PASSBAND_TONE        = 6.4e6
STOPBAND_TONE        = 8.4e6
TARGET_RATIO_DB      = 13.8

# I2 swings 1.66 times the other stages at the band edges. Its output is
# scaled down by SWING_SCALE: C2 is that much larger, and every resistor that
# I2 drives that much lower, so the currents into every node are unchanged.
CAPACITANCE          = PROTOTYPE / (RIPPLE_EDGE * RESISTANCE) * SWING_SCALE
CROSS_RESISTANCE     = 1 / (CENTRE * CAPACITANCE)

# ----------------------------------------------------------------------------
# Drive vectors (in_i, in_q, tst)
# ----------------------------------------------------------------------------
WANTED = np.array([1, -1j, 0])
IMAGE  = np.array([1, 1j, 0])
TEST   = np.array([0, 0, 1])


def trim_factor(code):
    return 0.75 + 0.025 * np.asarray(code)


def check_step(step):
    if isinstance(step, (bool, np.bool_)) or not isinstance(step, (int, np.integer)) \
            or not 0 <= step < len(GAIN_BRANCHES):
        raise ValueError(f"gain step {step!r} is not one of 0 to {len(GAIN_BRANCHES) - 1}")
    return int(step)


def connections(rho=1.0, step=0):
    """Signed conductances into the six summing nodes (I1 I2 I3 Q1 Q2 Q3).

    The ideal filter is C s y = feedback @ y + drive @ (in_i, in_q, tst).
    """
    resistance = RESISTANCE * rho
    ladder = np.array([[-1, -1, 0],
                       [1, 0, -1],
                       [0, 1, -1]]) * SWING_SCALE / resistance
    cross = np.diag(1 / (CROSS_RESISTANCE * rho))
    feedback = np.block([[ladder, -cross], [cross, ladder]])

    drive = np.zeros((6, 3))
    drive[0, 0] = drive[3, 1] = GAIN_BRANCHES[check_step(step)] / (INPUT_RESISTANCE * rho)
    drive[0, 2] = 1 / (TEST_RESISTANCE * rho)
    return feedback, drive


def node_conductance(rho=1.0, with_test=True, step=0):
    feedback, drive = connections(rho, step)
    if not with_test:
        drive = drive[:, :2]
    return np.abs(feedback).sum(axis=1) + np.abs(drive).sum(axis=1)


# ----------------------------------------------------------------------------
# Drawn values at the nominal code
# ----------------------------------------------------------------------------
# The predistortion uses the channel conductance without the test resistor,
# as drawn, so I1 carries an extra 0.05 mS that the Rc does not cancel.
SUMMING_CONDUCTANCE  = node_conductance(with_test=False)[:3]
DRAWN_CAPACITANCE    = CAPACITANCE - SUMMING_CONDUCTANCE / UNITY_GAIN
ZERO_RESISTANCE      = 1 / (DRAWN_CAPACITANCE * UNITY_GAIN)

# Each gain step adds input conductance at I1 and Q1, and C1 sheds the same
# G/wt through a slice that is opened at that step and above. The slices are
# part of DRAWN_CAPACITANCE at step 0 and are not trimmed.
SLICE_CAPACITANCE    = np.diff(GAIN_BRANCHES) / (INPUT_RESISTANCE * UNITY_GAIN)


# ----------------------------------------------------------------------------
# Half-circuit model
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Filter:
    code: int = NOMINAL_CODE
    rho: float = 1.0
    kappa: float = 1.0
    wt_scale: float = 1.0
    tracking: bool = True
    rsw: float = 0.0
    iq_mismatch: float = 0.0
    a0: float | None = None
    ideal: bool = False
    step: int = 0

    def __post_init__(self):
        check_step(self.step)

    @property
    def rc_factor(self):
        return self.rho * self.kappa * trim_factor(self.code)

    @property
    def unity_gain(self):
        if self.tracking:
            return UNITY_GAIN * self.wt_scale / self.rc_factor
        return UNITY_GAIN * self.wt_scale

    def capacitance(self):
        if self.ideal:
            channel = CAPACITANCE * self.kappa * trim_factor(self.code)
        else:
            slices = np.array([SLICE_CAPACITANCE.sum(), 0.0, 0.0])
            connected = np.array([SLICE_CAPACITANCE[self.step:].sum(), 0.0, 0.0])
            channel = ((DRAWN_CAPACITANCE - slices) * trim_factor(self.code) + connected) * self.kappa
        return np.concatenate([channel, channel * (1 + self.iq_mismatch)])

    def zero_resistance(self):
        if self.ideal:
            return np.zeros(6)
        return np.tile(ZERO_RESISTANCE * self.rho + self.rsw, 2)

    def inverse_gain(self, s):
        if self.ideal:
            return np.zeros_like(s)
        inverse = s / self.unity_gain
        if self.a0 is not None:
            inverse = inverse + 1 / self.a0
        return inverse

    def outputs(self, frequency, drive_vector):
        """Complex (out_i, out_q) for one drive vector, shape (2, len(f))."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        feedback, drive = connections(self.rho, self.step)
        total = node_conductance(self.rho, step=self.step)
        capacitance = self.capacitance()
        zero = self.zero_resistance()

        # Summing node x = -y/A, eliminated
        inverse = self.inverse_gain(s)[:, None]
        branch = s[:, None] * capacitance / (1 + s[:, None] * zero * capacitance)
        diagonal = total * inverse + branch * (1 + inverse)
        matrix = diagonal[:, :, None] * np.eye(6) - feedback
        source = np.broadcast_to(drive @ drive_vector, (len(s), 6))
        y = np.linalg.solve(matrix, source[:, :, None])[:, :, 0]

        # Isolation resistor into the load
        load = 1 / (1 / LOAD_RESISTANCE + s * LOAD_CAPACITANCE)
        divider = load / (load + ISOLATION_RESISTANCE * self.rho)
        return y[:, [2, 5]].T * divider

    def wanted(self, frequency):
        return self.outputs(frequency, WANTED)[0]

    def image(self, frequency):
        return self.outputs(frequency, IMAGE)[0]

    def wanted_q(self, frequency):
        return self.outputs(frequency, WANTED)[1]

    def image_q(self, frequency):
        return self.outputs(frequency, IMAGE)[1]

    def test_level(self, frequency):
        return self.outputs(frequency, TEST)[0]

    def tone_ratio_db(self):
        levels = np.abs(self.test_level([PASSBAND_TONE, STOPBAND_TONE]))
        return float(20 * np.log10(levels[0] / levels[1]))


# ----------------------------------------------------------------------------
# Shortcuts
# ----------------------------------------------------------------------------
def wanted(frequency, **settings):
    return Filter(**settings).wanted(frequency)


def image(frequency, **settings):
    return Filter(**settings).image(frequency)


def wanted_q(frequency, **settings):
    return Filter(**settings).wanted_q(frequency)


def image_q(frequency, **settings):
    return Filter(**settings).image_q(frequency)


def test_level(frequency, **settings):
    return Filter(**settings).test_level(frequency)


def tone_ratio_db(code=NOMINAL_CODE, rho=1.0, kappa=1.0, **settings):
    return Filter(code=code, rho=rho, kappa=kappa, **settings).tone_ratio_db()


def db(gain):
    return 20 * np.log10(np.abs(gain))
