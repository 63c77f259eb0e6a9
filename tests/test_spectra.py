import math

import numpy as np
import pytest

from osscar import spectra
from osscar.measure import MeasureError, a_weighting

RATE = 3e6
SHORT = 2 ** 16
LONG = 2 ** 20


def record(size, tones=(), sigma=0.0, seed=7):
    """Sum of (amplitude, frequency) sines at RATE, with seeded white noise."""
    time = np.arange(size) / RATE
    value = np.zeros(size)
    for number, (amplitude, freq) in enumerate(tones):
        value += amplitude * np.sin(2 * np.pi * freq * time + 0.4 * number + 0.1)
    if sigma:
        value += np.random.default_rng(seed).normal(0.0, sigma, size)
    return value


def weighted_integral(low, high):
    grid = np.linspace(low, high, 200001)
    return np.trapezoid(a_weighting(grid) ** 2, grid)


def lobe_integral(freq, tone_hz):
    """Weighted bandwidth of the bins that a tone's lobe takes out of the noise."""
    step = freq[1]
    centre = round(tone_hz / step)
    return weighted_integral((centre - spectra.LOBE_BINS - 0.5) * step,
                             (centre + spectra.LOBE_BINS + 0.5) * step)


@pytest.fixture(scope="module")
def white():
    sigma = 2.0
    return sigma, record(LONG, sigma=sigma)


# SCALING

@pytest.mark.parametrize("bins", [22.0, 21.5, 1000 * SHORT / RATE])
def test_tone_lobe_sums_to_half_square(bins):
    tone_hz = bins * RATE / SHORT
    freq, power = spectra.spectrum(record(SHORT, [(511, tone_hz)]), RATE)
    assert freq[-1] == RATE / 2
    assert spectra.tone_power(freq, power, tone_hz) == pytest.approx(511 ** 2 / 2, rel=1e-6)


def test_noise_bins_sum_to_variance():
    samples = record(SHORT, sigma=3.0)
    freq, power = spectra.spectrum(samples, RATE)
    window = spectra.blackman_harris(SHORT)
    assert power.sum() == pytest.approx(np.sum((samples * window) ** 2) / np.sum(window ** 2), rel=1e-9)
    assert power.sum() == pytest.approx(9.0, rel=0.03)


def test_integer_words_are_accepted():
    words = np.round(record(SHORT, [(511, 1000.0)])).astype(np.int32)
    freq, power = spectra.spectrum(words, RATE)
    assert spectra.tone_power(freq, power, 1000.0) == pytest.approx(511 ** 2 / 2, rel=1e-3)


# DISTORTION

@pytest.mark.parametrize("fundamental", [1000.0, 22 * RATE / SHORT])
def test_thd_of_third_and_fifth(fundamental):
    tones = [(511, fundamental), (511e-2, 3 * fundamental), (511 * 10 ** -2.5, 5 * fundamental)]
    freq, power = spectra.spectrum(record(SHORT, tones), RATE)
    assert spectra.thd_pct(freq, power, fundamental) == pytest.approx(100 * math.sqrt(1e-4 + 1e-5), rel=0.01)


def test_thd_shows_twice_the_harmonic():
    freq, power = spectra.spectrum(record(SHORT, [(511, 1000.0), (2 * 5.11, 2000.0)]), RATE)
    assert spectra.thd_pct(freq, power, 1000.0) == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("fundamental_amplitude, harmonic_amplitude, expected", [
    (511, 5.11, 1.0),
    (5.11, 511, 1e4),
])
def test_thd_with_swapped_amplitudes(fundamental_amplitude, harmonic_amplitude, expected):
    tones = [(fundamental_amplitude, 1000.0), (harmonic_amplitude, 3000.0)]
    freq, power = spectra.spectrum(record(SHORT, tones), RATE)
    assert spectra.thd_pct(freq, power, 1000.0) == pytest.approx(expected, rel=0.01)


def test_thd_ignores_harmonics_above_the_band():
    tones = [(511, 8000.0), (5.11, 16000.0), (511, 24000.0)]
    freq, power = spectra.spectrum(record(SHORT, tones), RATE)
    assert spectra.thd_pct(freq, power, 8000.0) == pytest.approx(1.0, rel=0.01)


# NOISE

def test_a_weighted_white_noise(white):
    sigma, samples = white
    freq, power = spectra.spectrum(samples, RATE)
    bandwidth = weighted_integral(20.0, 20e3)
    assert bandwidth == pytest.approx(12470, rel=0.01)
    expected = sigma * math.sqrt(2 / RATE * bandwidth)
    assert spectra.a_weighted_rms_of_bins(freq, power) == pytest.approx(expected, rel=0.03)


def test_excluded_tone_leaves_the_noise(white):
    sigma, samples = white
    freq, power = spectra.spectrum(samples + record(LONG, [(100, 1000.0)]), RATE)
    bandwidth = weighted_integral(20.0, 20e3) - lobe_integral(freq, 1000.0)
    expected = sigma * math.sqrt(2 / RATE * bandwidth)
    assert spectra.a_weighted_rms_of_bins(freq, power, exclude_hz=(1000.0,)) == pytest.approx(expected, rel=0.03)
    assert spectra.a_weighted_rms_of_bins(freq, power) > 10 * expected


def test_offset_stays_in_the_dc_lobe():
    samples = record(SHORT, sigma=2.0)
    freq, power = spectra.spectrum(samples, RATE)
    quiet = spectra.a_weighted_rms_of_bins(freq, power)
    freq, power = spectra.spectrum(samples + 300.0, RATE)
    assert freq[spectra.LOBE_BINS] > 20.0
    assert spectra.a_weighted_rms_of_bins(freq, power) == pytest.approx(quiet, rel=1e-6)


def test_snr_of_tone_in_white_noise(white):
    sigma, samples = white
    amplitude = 100.0
    freq, power = spectra.spectrum(samples + record(LONG, [(amplitude, 1000.0), (10.0, 3000.0)]), RATE)
    bandwidth = weighted_integral(20.0, 20e3) - sum(lobe_integral(freq, k * 1000.0) for k in range(1, 6))
    expected = 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 * 2 / RATE * bandwidth))
    assert spectra.a_weighted_snr_db(freq, power, 1000.0) == pytest.approx(expected, abs=0.3)


# GAIN

@pytest.mark.parametrize("order", [1, -1])
def test_gain_fit_known_line(order):
    levels = np.array([-0.34, -0.01, 0.0, 0.12, 0.34])[::order]
    assert spectra.gain_fit(levels, 3.5 * levels - 2.0) == pytest.approx(3.5, rel=1e-12)
    assert spectra.gain_fit(levels, -3.5 * levels) == pytest.approx(-3.5, rel=1e-12)


def test_gain_fit_is_least_squares():
    assert spectra.gain_fit([0, 1, 2, 3], [0, 0, 1, 0]) == pytest.approx(0.1, rel=1e-12)


@pytest.mark.parametrize("model, reference, expected", [
    (1.05, 1.0, 5.0),
    (0.95, 1.0, 5.0),
    (1.0, 1.05, 100 * (1 - 1 / 1.05)),
    (-2.2, -2.0, 10.0),
])
def test_gain_error_both_sides(model, reference, expected):
    assert spectra.gain_error_pct(model, reference) == pytest.approx(expected, rel=1e-9)


# BAD INPUT

@pytest.mark.parametrize("samples, rate", [
    (np.array([]), RATE),
    (np.ones(63), RATE),
    (np.append(np.ones(100), np.nan), RATE),
    (np.append(np.ones(100), np.inf), RATE),
    (np.ones((2, 100)), RATE),
    (np.ones(100, dtype=complex), RATE),
    (["word"] * 100, RATE),
    (np.ones(100), 0.0),
    (np.ones(100), -RATE),
    (np.ones(100), float("nan")),
])
def test_garbled_record_fails(samples, rate):
    with pytest.raises(MeasureError):
        spectra.spectrum(samples, rate)


@pytest.fixture(scope="module")
def tone():
    return spectra.spectrum(record(SHORT, [(511, 1000.0)], sigma=0.1), RATE)


@pytest.mark.parametrize("tone_hz", [-1.0, RATE, RATE / 2, 2 * RATE / SHORT, float("nan")])
def test_tone_outside_the_spectrum_fails(tone, tone_hz):
    with pytest.raises(MeasureError):
        spectra.tone_power(*tone, tone_hz)


def test_garbled_spectrum_fails(tone):
    freq, power = tone
    bad_power = power.copy()
    bad_power[100] = np.nan
    for args in [(freq[:-1], power), (freq, bad_power), (freq[::-1], power), (freq + 1.0, power), ([], [])]:
        with pytest.raises(MeasureError):
            spectra.tone_power(*args, 1000.0)
        with pytest.raises(MeasureError):
            spectra.a_weighted_rms_of_bins(*args)


def test_figures_that_cannot_be_taken_fail(tone):
    freq, power = tone
    cases = [
        lambda: spectra.thd_pct(freq, power, 15e3),
        lambda: spectra.thd_pct(freq, power, 4 * RATE / SHORT),
        lambda: spectra.a_weighted_snr_db(freq, power, 1000.0, low=990.0, high=1010.0),
        lambda: spectra.a_weighted_snr_db(freq, np.where(np.abs(freq - 1000.0) < 4 * freq[1], power, 0.0), 1000.0),
        lambda: spectra.a_weighted_rms_of_bins(freq, power, low=20.0, high=RATE),
        lambda: spectra.a_weighted_rms_of_bins(freq, power, exclude_hz=(RATE,)),
    ]
    for case in cases:
        with pytest.raises(MeasureError):
            case()


@pytest.mark.parametrize("levels, values", [
    ([0.1, 0.2], [1.0]),
    ([0.1, 0.1, 0.1], [1.0, 2.0, 3.0]),
    ([0.1, np.nan], [1.0, 2.0]),
    ([], []),
])
def test_garbled_gain_fit_fails(levels, values):
    with pytest.raises(MeasureError):
        spectra.gain_fit(levels, values)


@pytest.mark.parametrize("model, reference", [
    (1.0, 0.0),
    (-1.0, 1.0),
    (1.0, -1.0),
    (0.0, 1.0),
    (float("nan"), 1.0),
    (1.0, float("inf")),
])
def test_garbled_gain_error_fails(model, reference):
    with pytest.raises(MeasureError):
        spectra.gain_error_pct(model, reference)
