# ----------------------------------------------------------------------------
# measure.py   Filter figures from simulator vectors
# ----------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline

PASSBAND      = (5.4e6, 7.4e6)
CENTRE        = 6.4e6
TRIM_TONES    = (6.4e6, 8.4e6)
BENCH_TONES   = (6.0e6, 6.8e6)
MINIMUM_SIZE  = 3
CYCLE_SLACK   = 1e-3
CYCLE_POINTS  = 8


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _vector(name, values, size=None):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} is not numeric")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    if size is not None and array.size != size:
        raise ValueError(f"{name} has {array.size} points, expected {size}")
    return array


def _axis(name, values):
    axis = _vector(name, values).astype(float)
    if axis.size < MINIMUM_SIZE:
        raise ValueError(f"{name} has {axis.size} points, needs {MINIMUM_SIZE}")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return axis


def _decibels(name, values, size):
    array = _vector(name, values, size)
    if np.iscomplexobj(array):
        magnitude = np.abs(array)
        if np.any(magnitude == 0):
            raise ValueError(f"{name} has zero gain, no dB value")
        return 20 * np.log10(magnitude)
    return array.astype(float)


def _band(frequency, band):
    low, high = band
    if not low < high:
        raise ValueError(f"band {band} is empty")
    if low < frequency[0] or high > frequency[-1]:
        raise ValueError(f"band {band} lies outside the sweep "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")


def _in_band(frequency, values, band):
    """Values inside the band, with both edges interpolated."""
    _band(frequency, band)
    inside = (frequency > band[0]) & (frequency < band[1])
    edges = np.interp(band, frequency, values)
    return np.concatenate([edges, values[inside]])


# ----------------------------------------------------------------------------
# Frequency sweeps
# ----------------------------------------------------------------------------
def centre_frequency(frequency, wanted_db):
    frequency = _axis("frequency", frequency)
    gain = _decibels("wanted_db", wanted_db, frequency.size)
    peak = int(np.argmax(gain))
    level = gain[peak] - 3.0

    below = np.nonzero(gain[:peak] < level)[0]
    if below.size == 0:
        raise ValueError("no -3 dB crossing below the peak")
    low = below[-1]
    lower = np.interp(level, gain[low:low + 2], frequency[low:low + 2])

    above = np.nonzero(gain[peak:] < level)[0]
    if above.size == 0:
        raise ValueError("no -3 dB crossing above the peak")
    high = peak + above[0]
    upper = np.interp(level, gain[high - 1:high + 1][::-1],
                      frequency[high - 1:high + 1][::-1])
    return float((lower + upper) / 2)


def ripple_db(frequency, wanted_db, band=PASSBAND):
    frequency = _axis("frequency", frequency)
    gain = _in_band(frequency, _decibels("wanted_db", wanted_db, frequency.size), band)
    return float(gain.max() - gain.min())


# upper band edge less lower band edge, so a gain that rises with frequency is positive
def tilt_db(frequency, wanted_db, band=PASSBAND):
    frequency = _axis("frequency", frequency)
    gain = _decibels("wanted_db", wanted_db, frequency.size)
    _band(frequency, band)
    low, high = np.interp(band, frequency, gain)
    return float(high - low)


def _worst_margin(frequency, upper, lower, band):
    return float(_in_band(frequency, upper - lower, band).min())


def image_rejection_db(frequency, wanted_i_db, image_i_db, wanted_q_db,
                       image_q_db, band=PASSBAND):
    frequency = _axis("frequency", frequency)
    size = frequency.size
    out_i = _worst_margin(frequency, _decibels("wanted_i_db", wanted_i_db, size),
                          _decibels("image_i_db", image_i_db, size), band)
    out_q = _worst_margin(frequency, _decibels("wanted_q_db", wanted_q_db, size),
                          _decibels("image_q_db", image_q_db, size), band)
    return min(out_i, out_q)


def supply_rejection_db(frequency, wanted_db, supply_db, band=PASSBAND):
    frequency = _axis("frequency", frequency)
    size = frequency.size
    return _worst_margin(frequency, _decibels("wanted_db", wanted_db, size),
                         _decibels("supply_db", supply_db, size), band)


def gain_error_db(frequency, model_db, transistor_db, band=PASSBAND):
    """Largest difference of two passband gains, in either direction."""
    frequency = _axis("frequency", frequency)
    size = frequency.size
    difference = (_decibels("model_db", model_db, size)
                  - _decibels("transistor_db", transistor_db, size))
    return float(np.abs(_in_band(frequency, difference, band)).max())


def input_noise_nv(frequency, onoise_v_per_rthz, wanted_db, at=CENTRE):
    frequency = _axis("frequency", frequency)
    noise = _vector("onoise_v_per_rthz", onoise_v_per_rthz, frequency.size)
    if np.iscomplexobj(noise) or np.any(noise < 0):
        raise ValueError("onoise_v_per_rthz must be a real, positive density")
    gain = _decibels("wanted_db", wanted_db, frequency.size)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    output = np.interp(at, frequency, noise)
    return float(output / 10 ** (np.interp(at, frequency, gain) / 20) * 1e9)


# ----------------------------------------------------------------------------
# Transient tones
# ----------------------------------------------------------------------------
def window(time, voltage, t_start, t_stop):
    """Samples inside the window, with both edges interpolated."""
    time = _axis("time", time)
    voltage = _vector("voltage", voltage, time.size).astype(float)
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s lies outside the run")
    inside = (time > t_start) & (time < t_stop)
    times = np.concatenate([[t_start], time[inside], [t_stop]])
    return times, np.interp(times, time, voltage)


def check_cycles(times, frequency):
    if not frequency > 0:
        raise ValueError(f"tone frequency {frequency:g} Hz is not positive")
    cycles = (times[-1] - times[0]) * frequency
    if abs(cycles - round(cycles)) > CYCLE_SLACK or round(cycles) < 1:
        raise ValueError(f"window holds {cycles:.4f} cycles of {frequency:g} Hz, "
                         "not a whole number")
    if times.size - 1 < CYCLE_POINTS * cycles:
        raise ValueError(f"window has {times.size} points for {cycles:.0f} cycles, "
                         f"needs {CYCLE_POINTS} per cycle")


def tone_amplitude(time, voltage, frequency, t_start, t_stop):
    times, signal = window(time, voltage, t_start, t_stop)
    check_cycles(times, frequency)
    span = t_stop - t_start
    signal = signal - np.trapezoid(signal, times) / span
    projection = np.trapezoid(signal * np.exp(-2j * np.pi * frequency * times), times)
    return float(2 * abs(projection) / span)


def tone_ratio_db(time, voltage, t_start, t_stop, tones=TRIM_TONES):
    first, second = (tone_amplitude(time, voltage, tone, t_start, t_stop) for tone in tones)
    if second == 0:
        raise ValueError(f"no {tones[1]:g} Hz tone in the output")
    return float(20 * np.log10(first / second))


def trim_ratio_db(time, out_i, t_start, t_stop):
    return tone_ratio_db(time, out_i, t_start, t_stop, TRIM_TONES)


def tone_image_rejection_db(time, out_i, t_start, t_stop):
    return tone_ratio_db(time, out_i, t_start, t_stop, BENCH_TONES)


# ----------------------------------------------------------------------------
# Two-tone intermodulation and compression
# ----------------------------------------------------------------------------
COMPRESSION_DB      = 1.0
COMPRESSION_CYCLES  = 4


class Intermodulation(NamedTuple):
    first_dbc: float
    second_dbc: float

    @property
    def worst_dbc(self):
        return max(self.first_dbc, self.second_dbc)


class Compression(NamedTuple):
    seconds: float
    level: float


def _uniform(time, voltage, t_start, t_stop):
    """The window resampled on a uniform grid of as many points, last point left out."""
    times, _ = window(time, voltage, t_start, t_stop)
    count = times.size - 1
    grid = t_start + (t_stop - t_start) * np.arange(count) / count
    # a cubic spline, because linear interpolation of a few tens of points a
    # cycle would add errors near -50 dBc on an uneven simulator grid
    record = CubicSpline(_axis("time", time), _vector("voltage", voltage, len(time)).astype(float))
    return times, grid, record(grid)


def _hann_level(grid, signal, weights, frequency):
    projection = np.sum(weights * signal * np.exp(-2j * np.pi * frequency * grid))
    return float(2 * abs(projection) / weights.sum())


def intermodulation(time, voltage, tones, t_start, t_stop):
    """Third-order products of two tones, each against the tone beside it:
    2 f1 - f2 against f1 and 2 f2 - f1 against f2, in dBc."""
    if tones is None or len(tones) != 2:
        raise ValueError(f"two tones are needed, got {tones}")
    first, second = (float(tone) for tone in tones)
    if first == second:
        raise ValueError(f"both tones are at {first:g} Hz")
    products = (2 * first - second, 2 * second - first)

    times, grid, signal = _uniform(time, voltage, t_start, t_stop)
    for frequency in (first, second) + products:
        check_cycles(times, frequency)

    # periodic Hann, so a tone of whole cycles leaks into its two neighbour bins only
    weights = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(grid.size) / grid.size)
    signal = signal - np.sum(weights * signal) / weights.sum()
    levels = [_hann_level(grid, signal, weights, frequency)
              for frequency in (first, second) + products]
    for frequency, level in zip((first, second), levels):
        if level < TONE_FLOOR:
            raise ValueError(f"no {frequency:g} Hz tone in the record")
    with np.errstate(divide="ignore"):
        return Intermodulation(float(20 * np.log10(levels[2] / levels[0])),
                               float(20 * np.log10(levels[3] / levels[1])))


def im3_dbc(time, voltage, tones, t_start, t_stop):
    return intermodulation(time, voltage, tones, t_start, t_stop).worst_dbc


def compression_point(time, voltage, frequency, growth, t_start, t_stop,
                      compression_db=COMPRESSION_DB, cycles=COMPRESSION_CYCLES):
    """Time at which a tone driven as exp(growth * t) has fallen compression_db
    below its linear growth, the first window of the span being taken as linear,
    and the tone amplitude at that time."""
    time = _axis("time", time)
    voltage = _vector("voltage", voltage, time.size).astype(float)
    if not growth > 0:
        raise ValueError(f"growth {growth:g} /s is not positive")

    # with the growth divided out, a linear output is a steady tone
    steady = voltage * np.exp(-growth * (time - t_start))
    length = cycles / frequency
    stride = length / 2
    count = int(np.floor((t_stop - t_start - length) / stride + 1e-6)) + 1
    if count < 2:
        raise ValueError(f"span {t_start:g} to {t_stop:g} s holds fewer than two "
                         f"windows of {cycles} cycles")
    centres = t_start + length / 2 + stride * np.arange(count)
    envelope = tone_envelope(time, steady, frequency, centres, cycles)
    if envelope[0] < TONE_FLOOR:
        raise ValueError(f"no {frequency:g} Hz tone at the start of the span")
    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(envelope / envelope[0])

    below = np.nonzero(gain_db <= -compression_db)[0]
    if below.size == 0:
        raise ValueError(f"gain never falls by {compression_db:g} dB, the least being "
                         f"{gain_db.min():.2f} dB at {centres[np.argmin(gain_db)]:.4g} s")
    index = below[0]
    above, under = gain_db[index - 1], gain_db[index]
    crossing = centres[index - 1] + stride * (above + compression_db) / (above - under)
    level = envelope[0] * 10 ** (-compression_db / 20) * np.exp(growth * (crossing - t_start))
    return Compression(float(crossing), float(level))


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
NEAR_INVERSION_DEG = 20.0


def _loop(frequency, loop):
    frequency = _axis("frequency", frequency)
    gain = _vector("loop", loop, frequency.size)
    if not np.iscomplexobj(gain):
        raise ValueError("loop must be complex")
    if np.any(gain == 0):
        raise ValueError("loop has zero gain, no dB value")
    return frequency, gain


def _crossings(frequency, gain_db):
    """Frequencies where the loop gain falls through 0 dB."""
    falling = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if falling.size == 0:
        raise ValueError("loop gain never falls through 0 dB")
    return [(index, float(np.interp(0.0, gain_db[index:index + 2][::-1],
                                    frequency[index:index + 2][::-1])))
            for index in falling]


def _distance_to_inversion(phase_deg):
    wrapped = (np.asarray(phase_deg) + 180.0) % 360.0 - 180.0
    return 180.0 - np.abs(wrapped)


def phase_margin_deg(frequency, loop):
    """Least distance of the loop phase from -180 deg at any 0 dB crossing."""
    frequency, gain = _loop(frequency, loop)
    gain_db = 20 * np.log10(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    margins = []
    for index, crossing in _crossings(frequency, gain_db):
        at = np.interp(crossing, frequency[index:index + 2], phase[index:index + 2])
        margins.append(float(_distance_to_inversion(np.degrees(at))))
    return min(margins)


def gain_margin_db(frequency, loop):
    """How far the loop gain lies under 0 dB wherever above the crossover its
    phase comes within 20 deg of -180 deg, else at the end of the sweep."""
    frequency, gain = _loop(frequency, loop)
    gain_db = 20 * np.log10(np.abs(gain))
    index, _ = _crossings(frequency, gain_db)[0]
    above = slice(index + 1, None)
    near = _distance_to_inversion(np.degrees(np.angle(gain[above]))) <= NEAR_INVERSION_DEG
    if np.any(near):
        return float(-gain_db[above][near].max())
    return float(-gain_db[-1])


# ----------------------------------------------------------------------------
# Recovery from overload
# ----------------------------------------------------------------------------
RECOVERY_CYCLES   = 8
REFERENCE_CYCLES  = 16
RECOVERY_DB       = 1.0
STRIDE_CYCLES     = 0.25
TONE_FLOOR        = 1e-6


class NotRecovered(ValueError):
    pass


class Recovery(NamedTuple):
    seconds: float
    level: float
    centres: np.ndarray
    deviation_db: np.ndarray


def tone_envelope(time, voltage, frequency, centres, cycles=RECOVERY_CYCLES):
    """Tone amplitude over windows of whole cycles centred on each time."""
    half = cycles / frequency / 2
    return np.array([tone_amplitude(time, voltage, frequency, centre - half, centre + half)
                     for centre in centres])


def recovery_time(time, voltage, frequency, burst_start, burst_end,
                  tolerance_db=RECOVERY_DB, cycles=RECOVERY_CYCLES):
    """Time from the burst end until the tone envelope stays within tolerance_db
    of its level before the burst, to the end of the record."""
    time = _axis("time", time)
    if not burst_start < burst_end:
        raise ValueError(f"burst ends at {burst_end:g} s, not after its start at {burst_start:g} s")

    # level before the burst
    reference = REFERENCE_CYCLES / frequency
    if burst_start - reference < time[0]:
        raise ValueError(f"record starts at {time[0]:g} s, too late for a reference "
                         f"of {REFERENCE_CYCLES} cycles before the burst")
    level = tone_amplitude(time, voltage, frequency, burst_start - reference, burst_start)
    if level < TONE_FLOOR:
        raise ValueError(f"no {frequency:g} Hz tone before the burst")

    # envelope after the burst, a quarter cycle apart
    stride = STRIDE_CYCLES / frequency
    last = time[-1] - cycles / frequency / 2
    if last < burst_end:
        raise ValueError(f"record ends at {time[-1]:g} s, before a whole window "
                         f"after the burst end at {burst_end:g} s")
    # the count is rounded down a little, so that rounding never puts the last
    # window past the record
    count = int(np.floor((last - burst_end) / stride - 1e-6)) + 1
    centres = burst_end + stride * np.arange(count)
    envelope = tone_envelope(time, voltage, frequency, centres, cycles)
    with np.errstate(divide="ignore"):
        deviation = np.abs(20 * np.log10(envelope / level))

    outside = np.nonzero(deviation > tolerance_db)[0]
    if outside.size == 0:
        return Recovery(0.0, level, centres, deviation)
    index = outside[-1]
    if index == centres.size - 1:
        raise NotRecovered(f"tone envelope is {deviation[-1]:.2f} dB off its level of "
                           f"{level:.4g} V at {centres[-1]:.4g} s, the last window "
                           "of the record")

    # crossing of the tolerance between the last window outside and the next
    above, below = deviation[index], deviation[index + 1]
    crossing = centres[index + 1]
    if np.isfinite(above):
        crossing = centres[index] + stride * (above - tolerance_db) / (above - below)
    return Recovery(float(crossing - burst_end), level, centres, deviation)
