# ----------------------------------------------------------------------------
# test_measure.py   Figures from synthetic sweeps and waveforms
# ----------------------------------------------------------------------------
import csv
import tomllib
from pathlib import Path

import numpy as np
import pytest

from kirq import measure

CASES = Path(__file__).parent / "cases"


def read_toml(name):
    with open(CASES / name, "rb") as handle:
        return tomllib.load(handle)


def read_csv(name):
    with open(CASES / name, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def array(case, key, dtype=None):
    return np.array(case[key], dtype=dtype) if key in case else None


SWEEPS     = read_toml("measure_sweeps.toml")
LOOPS      = read_toml("loop_margins.toml")
BAD        = read_toml("bad_inputs.toml")
IMAGE_ROWS = [tuple(int(row[key]) for key in ("offset_i", "offset_q", "rejection_db"))
              for row in read_csv("image_rejection.csv")]

GRID      = SWEEPS["grid"]
FREQUENCY = GRID["start"] + GRID["step"] * np.arange(GRID["points"])


def test_centre_frequency_of_a_lopsided_peak():
    # -3 dB at 5.5 MHz below the 6.0 MHz peak and at 7.5 MHz above it
    case = SWEEPS["lopsided_peak"]
    gain = np.where(FREQUENCY < case["peak"], -case["slope_below"] * (case["peak"] - FREQUENCY),
                    -case["slope_above"] * (FREQUENCY - case["peak"]))
    assert measure.centre_frequency(FREQUENCY, gain) == pytest.approx(case["centre"], abs=1)


def test_ripple_includes_the_band_edges():
    case = SWEEPS["ripple"]
    slope = (FREQUENCY - case["zero"]) / 1e6
    assert measure.ripple_db(FREQUENCY, slope) == pytest.approx(case["ripple_db"], abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_tilt_takes_the_upper_edge_less_the_lower(sign):
    case = SWEEPS["tilt"]
    slope = sign * case["db_mhz"] * (FREQUENCY - case["zero"]) / 1e6
    assert measure.tilt_db(FREQUENCY, slope) == pytest.approx(sign * case["tilt_db"], abs=1e-9)


def test_tilt_needs_both_band_edges():
    inside = FREQUENCY[FREQUENCY > 5.6e6]
    with pytest.raises(ValueError, match="outside the sweep"):
        measure.tilt_db(inside, np.zeros_like(inside))
    with pytest.raises(ValueError, match="points"):
        measure.tilt_db(FREQUENCY, np.zeros(FREQUENCY.size - 1))


@pytest.mark.parametrize("offset_i, offset_q, expected", IMAGE_ROWS)
def test_image_rejection_takes_the_worse_output(offset_i, offset_q, expected):
    case = SWEEPS["image_rejection"]
    wanted = np.zeros_like(FREQUENCY)
    image = case["level_db"] + (FREQUENCY - case["start"]) / 1e6
    result = measure.image_rejection_db(FREQUENCY, wanted, image - offset_i, wanted, image - offset_q)
    assert result == pytest.approx(expected, abs=1e-9)


def test_supply_rejection_is_the_smallest_margin():
    case = SWEEPS["supply_rejection"]
    supply = case["peak_db"] - np.abs(FREQUENCY - case["centre"]) / case["hz_per_db"]
    rejection = measure.supply_rejection_db(FREQUENCY, np.zeros_like(FREQUENCY), supply)
    assert rejection == pytest.approx(case["rejection_db"], abs=1e-9)


def test_input_noise_refers_to_the_input():
    case = SWEEPS["input_noise"]
    noise = np.full_like(FREQUENCY, case["noise"])
    gain = np.full_like(FREQUENCY, 20 * np.log10(case["gain"]))
    assert measure.input_noise_nv(FREQUENCY, noise, gain) == pytest.approx(case["input_nv"], rel=1e-9)


# ----------------------------------------------------------------------------
# Tone levels
# ----------------------------------------------------------------------------
TONES = SWEEPS["tones"]


def uneven_grid(points):
    steps = np.random.default_rng(7).uniform(0.5, 1.5, points)
    time = np.concatenate([[0], np.cumsum(steps)])
    return time * TONES["length"] / time[-1]


def two_tones(first, second, levels=tuple(TONES["levels"]), points=TONES["points"]):
    time = uneven_grid(points)
    wave = (0.9 + levels[0] * np.cos(2 * np.pi * first * time + 0.4)
            + levels[1] * np.sin(2 * np.pi * second * time))
    return time, wave


def test_tone_levels_on_an_uneven_grid():
    start, stop = TONES["window"]
    time, wave = two_tones(*TONES["trim"])
    amplitude = measure.tone_amplitude(time, wave, TONES["trim"][0], start, stop)
    assert amplitude == pytest.approx(TONES["amplitude"], rel=1e-3)
    assert measure.trim_ratio_db(time, wave, start, stop) == pytest.approx(TONES["ratio_db"], abs=0.02)

    time, wave = two_tones(*TONES["image"])
    rejection = measure.tone_image_rejection_db(time, wave, start, stop)
    assert rejection == pytest.approx(TONES["image_rejection_db"], abs=0.02)


def test_tone_window_must_fit_the_signal():
    start, stop = TONES["window"]
    time, wave = two_tones(*TONES["trim"])
    with pytest.raises(ValueError, match="whole number"):
        measure.tone_amplitude(time, wave, TONES["trim"][0], start, TONES["short_stop"])
    time, wave = two_tones(*TONES["trim"], points=TONES["sparse_points"])
    with pytest.raises(ValueError, match="per cycle"):
        measure.tone_amplitude(time, wave, TONES["trim"][0], start, stop)


@pytest.mark.parametrize("case", BAD["sweep"], ids=lambda case: case["case"])
def test_bad_sweeps_are_refused(case):
    with pytest.raises(ValueError):
        measure.centre_frequency(array(case, "frequency"), array(case, "gain"))


# ----------------------------------------------------------------------------
# Intermodulation and compression
# ----------------------------------------------------------------------------
LINEARITY   = read_toml("linearity.toml")
TWO_TONES   = LINEARITY["two_tones"]
COMPRESSION = LINEARITY["compression"]


def intermodulation_record(tones=tuple(TWO_TONES["tones"]), levels=tuple(TWO_TONES["levels"]),
                           products_dbc=tuple(TWO_TONES["products_dbc"])):
    """Two tones with 2 f1 - f2 and 2 f2 - f1 at the given levels against f1 and f2."""
    time = np.concatenate([[0], np.cumsum(np.random.default_rng(5).uniform(0.5, 1.5, TWO_TONES["points"]))])
    time = time * TWO_TONES["length"] / time[-1]
    first, second = tones
    frequencies = (first, second, 2 * first - second, 2 * second - first)
    amplitudes = (levels[0], levels[1], levels[0] * 10 ** (products_dbc[0] / 20),
                  levels[1] * 10 ** (products_dbc[1] / 20))
    wave = 0.9 + sum(amplitude * np.sin(2 * np.pi * frequency * time + 0.7 * index)
                     for index, (frequency, amplitude) in enumerate(zip(frequencies, amplitudes)))
    return time, wave


@pytest.mark.parametrize("order", [1, -1])
def test_intermodulation_takes_the_worse_product_in_either_order(order):
    products = tuple(TWO_TONES["products_dbc"][::order])
    time, wave = intermodulation_record(products_dbc=products)
    result = measure.intermodulation(time, wave, TWO_TONES["tones"], *TWO_TONES["window"])
    assert result == pytest.approx(products, abs=0.05)
    assert measure.im3_dbc(time, wave, TWO_TONES["tones"], *TWO_TONES["window"]) == pytest.approx(
        max(products), abs=0.05)


def test_intermodulation_with_the_tones_swapped():
    time, wave = intermodulation_record()
    result = measure.intermodulation(time, wave, TWO_TONES["tones"][::-1], *TWO_TONES["window"])
    assert result == pytest.approx(TWO_TONES["products_dbc"][::-1], abs=0.05)
    assert result.worst_dbc == pytest.approx(max(TWO_TONES["products_dbc"]), abs=0.05)


def test_each_product_is_held_against_the_tone_beside_it():
    levels = tuple(TWO_TONES["uneven"])
    time, wave = intermodulation_record(levels=levels)
    result = measure.intermodulation(time, wave, TWO_TONES["tones"], *TWO_TONES["window"])
    assert result == pytest.approx(TWO_TONES["products_dbc"], abs=0.05)


def test_intermodulation_needs_whole_cycles():
    time, wave = intermodulation_record()
    with pytest.raises(ValueError, match="whole number"):
        measure.im3_dbc(time, wave, TWO_TONES["tones"], TWO_TONES["window"][0], TWO_TONES["short_stop"])


def test_bad_two_tone_records_are_refused():
    time, wave = intermodulation_record()
    tones = TWO_TONES["tones"]
    start, stop = TWO_TONES["window"]
    garbled = wave.copy()
    garbled[len(garbled) // 3] = np.nan
    sparse = slice(None, None, 20)
    cases = [(None, wave, tones), (time, None, tones), (time, garbled, tones),
             (time, wave[:-1], tones), (time[sparse], wave[sparse], tones),
             (time[:2], wave[:2], tones), (time, np.full(time.size, "x"), tones),
             (time[::-1], wave, tones), (time, wave, tones[:1]), (time, wave, None),
             (time, wave, (tones[0], tones[0])), (time, wave, (1.0e6, tones[1])),
             (time, np.full_like(wave, 0.9), tones)]
    for record_time, record_wave, record_tones in cases:
        with pytest.raises(ValueError):
            measure.intermodulation(record_time, record_wave, record_tones, start, stop)
    with pytest.raises(ValueError, match="outside the run"):
        measure.intermodulation(time, wave, tones, start, stop + 1e-6)


def compressed_record(knee=COMPRESSION["knee"]):
    time = np.linspace(0, COMPRESSION["length"], COMPRESSION["points"])
    growth = COMPRESSION["growth_db_us"] * 1e6 * np.log(10) / 20
    drive = COMPRESSION["start_level"] * np.exp(growth * time)
    envelope = drive / np.sqrt(1 + (drive / knee) ** 2)
    return time, envelope * np.sin(2 * np.pi * COMPRESSION["tone"] * time + 0.3), growth


def test_compression_point_of_a_soft_limit():
    time, wave, growth = compressed_record()
    point = measure.compression_point(time, wave, COMPRESSION["tone"], growth, *COMPRESSION["span"])
    assert point.seconds == pytest.approx(COMPRESSION["seconds"], abs=0.03e-6)
    assert point.level == pytest.approx(COMPRESSION["level"], rel=0.01)


def test_a_linear_ramp_has_no_compression_point():
    time, wave, growth = compressed_record(knee=1e6)
    with pytest.raises(ValueError, match="never falls"):
        measure.compression_point(time, wave, COMPRESSION["tone"], growth, *COMPRESSION["span"])
    with pytest.raises(ValueError, match="not positive"):
        measure.compression_point(time, wave, COMPRESSION["tone"], 0.0, *COMPRESSION["span"])
    with pytest.raises(ValueError, match="fewer than two"):
        measure.compression_point(time, wave, COMPRESSION["tone"], growth, 3e-6, 3.5e-6)


# ----------------------------------------------------------------------------
# Loop margins
# ----------------------------------------------------------------------------
LOOP_SWEEP     = LOOPS["sweep"]
LOOP_FREQUENCY = np.logspace(np.log10(LOOP_SWEEP["start"]), np.log10(LOOP_SWEEP["stop"]),
                             LOOP_SWEEP["points"])


def test_phase_margin_of_an_integrator_with_a_second_pole():
    # crossing at the second pole, which adds exactly 45 deg
    case = LOOPS["second_pole"]
    second = case["pole"]
    s = 1j * LOOP_FREQUENCY / second
    loop = np.sqrt(2) / (s * (1 + s))
    assert measure.phase_margin_deg(LOOP_FREQUENCY, loop) == pytest.approx(case["phase_margin_deg"], abs=0.05)


def test_gain_margin_where_a_delay_turns_the_phase():
    # 1 ns delay: the phase reaches -160 deg at 194.4 MHz, where the loop is 12 dB down
    case = LOOPS["delay"]
    delay, unity = case["delay"], case["frequency"] * 10 ** (-case["down_db"] / 20)
    loop = unity / (1j * LOOP_FREQUENCY) * np.exp(-2j * np.pi * LOOP_FREQUENCY * delay)
    assert measure.gain_margin_db(LOOP_FREQUENCY, loop) == pytest.approx(case["gain_margin_db"], abs=0.05)


def test_gain_margin_at_the_sweep_end_when_the_phase_stays_clear():
    # one pole: the phase never passes -90 deg, so the last point decides
    case = LOOPS["one_pole"]
    loop = case["dc_gain"] / (1 + 1j * LOOP_FREQUENCY / case["pole"])
    assert measure.gain_margin_db(LOOP_FREQUENCY, loop) == pytest.approx(
        20 * np.log10(np.hypot(1, LOOP_SWEEP["stop"] / case["pole"]) / case["dc_gain"]), abs=1e-6)


def test_gain_margin_sees_a_loop_coming_back_up():
    # crossing at 10 MHz, then back up to -4 dB near 175 deg at 2 GHz
    case = LOOPS["bump"]
    loop = case["crossing"] / (1j * LOOP_FREQUENCY)
    bump = np.exp(-(np.log(LOOP_FREQUENCY / case["frequency"]) / case["width"]) ** 2)
    loop = loop + 10 ** (case["level_db"] / 20) * np.exp(1j * np.radians(case["phase_deg"])) * bump
    assert measure.gain_margin_db(LOOP_FREQUENCY, loop) == pytest.approx(case["gain_margin_db"], abs=0.05)
    assert measure.phase_margin_deg(LOOP_FREQUENCY, loop) == pytest.approx(case["phase_margin_deg"], abs=0.1)


def bad_loop(case):
    frequency = {"full": LOOP_FREQUENCY, "short": LOOP_FREQUENCY[:-1]}.get(case.get("frequency"))
    loop = None
    if "gain" in case:
        loop = np.full(LOOP_FREQUENCY.size, case["gain"], dtype=complex if case["complex"] else float)
    return frequency, loop


@pytest.mark.parametrize("frequency, loop", [bad_loop(case) for case in BAD["loop"]],
                         ids=[case["case"] for case in BAD["loop"]])
def test_bad_loops_are_refused(frequency, loop):
    with pytest.raises(ValueError):
        measure.gain_margin_db(frequency, loop)
    with pytest.raises(ValueError):
        measure.phase_margin_deg(frequency, loop)


def bumped_loop(levels_db):
    case = LOOPS["two_bumps"]
    loop = case["crossing"] / (1j * LOOP_FREQUENCY)
    for frequency, level in zip(case["frequencies"], levels_db):
        bump = np.exp(-(np.log(LOOP_FREQUENCY / frequency) / case["width"]) ** 2)
        loop = loop + 10 ** (level / 20) * np.exp(1j * np.radians(case["phase_deg"])) * bump
    return loop


@pytest.mark.parametrize("order", [1, -1])
def test_gain_margin_takes_the_higher_return_in_either_order(order):
    levels = LOOPS["two_bumps"]["levels_db"][::order]
    assert measure.gain_margin_db(LOOP_FREQUENCY, bumped_loop(levels)) == pytest.approx(
        LOOPS["two_bumps"]["gain_margin_db"], abs=0.05)


# falls through 0 dB, comes back above it, and falls again, with its own phase each time
def crossing_loop(margins):
    case = LOOPS["two_crossings"]
    points = np.log10([LOOP_SWEEP["start"], case["first"], case["between"], case["second"],
                       LOOP_SWEEP["stop"]])
    gain_db = np.interp(np.log10(LOOP_FREQUENCY), points, case["profile_db"])
    phase = np.where(LOOP_FREQUENCY < case["between"], -180 + margins[0], -180 + margins[1])
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("order", [1, -1])
def test_phase_margin_takes_the_worse_crossing_in_either_order(order):
    margins = LOOPS["two_crossings"]["phase_margins"][::order]
    loop = crossing_loop(margins)
    assert measure.phase_margin_deg(LOOP_FREQUENCY, loop) == pytest.approx(min(margins), abs=0.5)


# ----------------------------------------------------------------------------
# Recovery from overload
# ----------------------------------------------------------------------------
RECOVERY = read_toml("recovery.toml")
RECORD   = RECOVERY["record"]
BURST    = tuple(RECORD["burst"])


def overload_record(after=lambda time: 1.0, extra=lambda time: 0.0, length=RECORD["length"],
                    points=RECORD["points"]):
    """Tone, a burst, then the tone scaled by after() plus extra(), counted from the burst end."""
    time = np.concatenate([[0], np.cumsum(np.random.default_rng(11).uniform(0.5, 1.5, points))])
    time = time * length / time[-1]
    start, end = BURST
    since = np.maximum(time - end, 0.0)
    scale = np.where(time < end, 1.0, after(since))
    inside = (time >= start) & (time < end)
    burst = np.where(inside, RECORD["burst_level"]
                     * np.sin(2 * np.pi * RECORD["burst_tone"] * (time - start)), 0.0)
    tone = RECORD["level"] * scale * np.sin(2 * np.pi * RECORD["tone"] * time + RECORD["phase"])
    return time, 0.9 + tone + burst + np.where(time < end, 0.0, extra(since))


def recovery_us(time, voltage):
    return measure.recovery_time(time, voltage, RECORD["tone"], *BURST).seconds * 1e6


def test_recovery_of_a_decaying_excess():
    case = RECOVERY["decay"]
    time, voltage = overload_record(lambda since: 1 + case["excess"] * np.exp(-since / case["tau"]))
    result = measure.recovery_time(time, voltage, RECORD["tone"], *BURST)
    assert result.seconds * 1e6 == pytest.approx(case["recovery_us"], abs=0.02)
    assert result.level == pytest.approx(RECORD["level"], rel=1e-3)


def test_a_clean_tone_has_no_recovery_time():
    time = np.linspace(0, RECORD["length"], RECORD["points"])
    voltage = RECORD["level"] * np.sin(2 * np.pi * RECORD["tone"] * time)
    assert measure.recovery_time(time, voltage, RECORD["tone"], *BURST).seconds == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_recovery_follows_the_later_excursion_in_either_order(order):
    case = RECOVERY["steps"]
    offsets = case["offsets_db"][::order]

    def after(since):
        scale = np.ones_like(since)
        for offset, end in zip(offsets, case["ends"]):
            inside = (since >= end - case["length"]) & (since < end)
            scale[inside] = 10 ** (offset / 20)
        return scale

    expected = case["later_down_us"] if offsets[-1] < 0 else case["later_up_us"]
    assert recovery_us(*overload_record(after)) == pytest.approx(expected, abs=0.02)


def test_a_tone_that_stays_low_never_recovers():
    time, voltage = overload_record(lambda since: np.full_like(since, RECOVERY["halved"]["ratio"]))
    with pytest.raises(measure.NotRecovered, match="last window"):
        recovery_us(time, voltage)


def test_an_oscillation_after_the_burst_never_recovers():
    case = RECOVERY["oscillation"]
    time, voltage = overload_record(
        extra=lambda since: case["level"] * np.sin(2 * np.pi * case["frequency"] * since))
    with pytest.raises(measure.NotRecovered):
        recovery_us(time, voltage)


def test_bad_overload_records_are_refused():
    start, end = BURST
    time, voltage = overload_record()
    tone = RECORD["tone"]

    # ends inside the first window after the burst
    short = time < end + 4 / tone
    with pytest.raises(ValueError, match="before a whole window"):
        recovery_us(time[short], voltage[short])

    # starts inside the reference window
    late = time > start - 8 / tone
    with pytest.raises(ValueError, match="too late"):
        recovery_us(time[late], voltage[late])

    garbled = voltage.copy()
    garbled[len(garbled) // 2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        recovery_us(time, garbled)
    with pytest.raises(ValueError, match="points"):
        recovery_us(time, voltage[:-1])
    with pytest.raises(ValueError, match="not after"):
        measure.recovery_time(time, voltage, tone, end, start)
    with pytest.raises(ValueError, match="no .* tone"):
        recovery_us(time, np.full_like(voltage, 0.9))
    with pytest.raises(ValueError, match="per cycle"):
        recovery_us(*overload_record(points=RECORD["points"] // 20))
    with pytest.raises(ValueError):
        recovery_us(None, voltage)
