# ----------------------------------------------------------------------------
# test_measure.py   Figures from synthetic sweeps and waveforms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from kirq import measure

FREQUENCY = 4.0e6 + 0.4e6 * np.arange(13)


def test_centre_frequency_of_a_lopsided_peak():
    # -3 dB at 5.5 MHz below the 6.0 MHz peak and at 7.5 MHz above it
    gain = np.where(FREQUENCY < 6e6, -6e-6 * (6e6 - FREQUENCY), -2e-6 * (FREQUENCY - 6e6))
    assert measure.centre_frequency(FREQUENCY, gain) == pytest.approx(6.5e6, abs=1)


def test_ripple_includes_the_band_edges():
    slope = (FREQUENCY - 5e6) / 1e6
    assert measure.ripple_db(FREQUENCY, slope) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("offset_i, offset_q, expected", [(0, 5, 48), (5, 0, 48), (3, 7, 51)])
def test_image_rejection_takes_the_worse_output(offset_i, offset_q, expected):
    wanted = np.zeros_like(FREQUENCY)
    image = -50 + (FREQUENCY - 5.4e6) / 1e6
    result = measure.image_rejection_db(FREQUENCY, wanted, image - offset_i, wanted, image - offset_q)
    assert result == pytest.approx(expected, abs=1e-9)


def test_supply_rejection_is_the_smallest_margin():
    supply = -40 - np.abs(FREQUENCY - 6.4e6) / 1e5
    assert measure.supply_rejection_db(FREQUENCY, np.zeros_like(FREQUENCY), supply) == pytest.approx(40, abs=1e-9)


def test_input_noise_refers_to_the_input():
    noise = np.full_like(FREQUENCY, 100e-9)
    gain = np.full_like(FREQUENCY, 20 * np.log10(0.5))
    assert measure.input_noise_nv(FREQUENCY, noise, gain) == pytest.approx(200, rel=1e-9)


def uneven_grid(points):
    steps = np.random.default_rng(7).uniform(0.5, 1.5, points)
    time = np.concatenate([[0], np.cumsum(steps)])
    return time * 5e-6 / time[-1]


def two_tones(first, second, levels=(0.3, 0.03), points=2000):
    time = uneven_grid(points)
    wave = (0.9 + levels[0] * np.cos(2 * np.pi * first * time + 0.4)
            + levels[1] * np.sin(2 * np.pi * second * time))
    return time, wave


def test_tone_levels_on_an_uneven_grid():
    time, wave = two_tones(6.4e6, 8.4e6)
    assert measure.tone_amplitude(time, wave, 6.4e6, 2.5e-6, 5e-6) == pytest.approx(0.3, rel=1e-3)
    assert measure.trim_ratio_db(time, wave, 2.5e-6, 5e-6) == pytest.approx(20, abs=0.02)

    time, wave = two_tones(6.8e6, 6.0e6)
    assert measure.tone_image_rejection_db(time, wave, 2.5e-6, 5e-6) == pytest.approx(-20, abs=0.02)


def test_tone_window_must_fit_the_signal():
    time, wave = two_tones(6.4e6, 8.4e6)
    with pytest.raises(ValueError, match="whole number"):
        measure.tone_amplitude(time, wave, 6.4e6, 2.5e-6, 4.9e-6)
    time, wave = two_tones(6.4e6, 8.4e6, points=200)
    with pytest.raises(ValueError, match="per cycle"):
        measure.tone_amplitude(time, wave, 6.4e6, 2.5e-6, 5e-6)


@pytest.mark.parametrize("frequency, gain", [
    (None, np.zeros(5)),
    (np.array([]), np.array([])),
    (np.arange(5.0), np.array([0, 1, np.nan, 1, 0])),
    (np.array([1.0, 3.0, 2.0, 4.0, 5.0]), np.zeros(5)),
    (np.arange(2.0), np.zeros(2)),
    (np.arange(5.0), np.array([0, -1, -2, -4, -8])),
])
def test_bad_sweeps_are_refused(frequency, gain):
    with pytest.raises(ValueError):
        measure.centre_frequency(frequency, gain)
