"""Spectra of quantizer records and the audio figures taken from them."""

import math

import numpy as np

from osscar.measure import MeasureError, a_weighting

LOBE_BINS = 4  # half-width of the Blackman-Harris main lobe
MIN_SAMPLES = 64

# minimum 4-term Blackman-Harris, -92 dB side lobes
_WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)


# SPECTRUM

def _floats(value, name):
    try:
        return np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error


def _number(value, name):
    value = _floats(value, name)
    if value.ndim != 0 or not np.isfinite(value):
        raise MeasureError(f"{name} must be one finite number, not {value}")
    return float(value)


def blackman_harris(size):
    """Periodic 4-term Blackman-Harris window of the given length."""
    phase = 2 * np.pi * np.arange(size) / size
    a0, a1, a2, a3 = _WINDOW_TERMS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def spectrum(samples, rate):
    """One-sided power spectrum of a real record, in power per bin.

    The scaling is exact for noise: the window's power gain is divided out, so
    the bins sum to the window-weighted mean square of the record (Parseval),
    which is the variance for white noise. A sine of amplitude A then sums to
    A**2/2 over its main lobe (the nearest bin and LOBE_BINS either side),
    short by under 1e-8 of it wherever the tone falls between bins.
    """
    samples = np.asarray(samples)
    if samples.ndim != 1:
        raise MeasureError(f"a record must be one vector, not {samples.ndim}-D")
    if samples.size < MIN_SAMPLES:
        raise MeasureError(f"a record needs at least {MIN_SAMPLES} samples, not {samples.size}")
    if np.iscomplexobj(samples):
        raise MeasureError("a record must be real")
    samples = _floats(samples, "record")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("record holds NaN or infinity")
    rate = _number(rate, "sample rate")
    if rate <= 0:
        raise MeasureError(f"sample rate must be positive, not {rate}")

    window = blackman_harris(samples.size)
    power = np.abs(np.fft.rfft(samples * window)) ** 2 / (samples.size * np.sum(window ** 2))

    # the DC bin and an even record's Nyquist bin have no negative twin
    top = power.size if samples.size % 2 else power.size - 1
    power[1:top] *= 2
    freq = np.fft.rfftfreq(samples.size, 1.0 / rate)
    return freq, power


def _checked(freq, power):
    freq = _floats(freq, "frequency")
    power = _floats(power, "power")
    if freq.ndim != 1 or freq.shape != power.shape:
        raise MeasureError("frequency and power must be vectors of one length")
    if freq.size < 2 * LOBE_BINS + 2:
        raise MeasureError(f"a spectrum of {freq.size} bins is too short")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(power))):
        raise MeasureError("spectrum holds NaN or infinity")
    if np.any(power < 0):
        raise MeasureError("power must be non-negative")
    step = freq[1] - freq[0]
    if freq[0] != 0 or step <= 0 or not np.allclose(np.diff(freq), step, rtol=1e-9, atol=0):
        raise MeasureError("frequency must be the evenly spaced bins from 0 Hz")
    return freq, power, step


def _nearest(freq, step, hz):
    hz = _number(hz, "frequency")
    if not 0 <= hz <= freq[-1]:
        raise MeasureError(f"{hz} Hz lies outside the spectrum (0 to {freq[-1]} Hz)")
    return int(round(hz / step))


def _band(freq, low, high):
    low, high = _number(low, "band edge"), _number(high, "band edge")
    if not 0 <= low < high <= freq[-1]:
        raise MeasureError(f"band {low} to {high} Hz must lie inside 0 to {freq[-1]} Hz")
    band = (freq >= low) & (freq <= high)
    band[:LOBE_BINS + 1] = False  # DC lobe
    return band


def _clear_lobe(mask, centre):
    mask[max(centre - LOBE_BINS, 0):centre + LOBE_BINS + 1] = False


def _check_apart(centres):
    """Refuse lobes that overlap each other or the DC lobe."""
    ordered = sorted([0] + list(centres))
    if min(np.diff(ordered)) <= 2 * LOBE_BINS:
        raise MeasureError("tone lobes overlap each other or DC, so the record is too short")


# TONES

def tone_power(freq, power, tone_hz):
    """Power of a tone, summed over its main lobe around the nearest bin."""
    freq, power, step = _checked(freq, power)
    centre = _nearest(freq, step, tone_hz)
    if centre - LOBE_BINS < 0 or centre + LOBE_BINS >= freq.size:
        raise MeasureError(f"the lobe of {tone_hz} Hz runs past the end of the spectrum")
    return float(np.sum(power[centre - LOBE_BINS:centre + LOBE_BINS + 1]))


def thd_pct(freq, power, fundamental_hz, high=20e3):
    """Total harmonic distortion in percent over harmonics up to high."""
    freq, power, step = _checked(freq, power)
    fundamental_hz, high = _number(fundamental_hz, "fundamental"), _number(high, "band edge")
    if fundamental_hz <= 0:
        raise MeasureError(f"fundamental must be positive, not {fundamental_hz}")

    # harmonics above Nyquist would alias, and they lie far above the audio band
    orders = []
    order = 2
    while order * fundamental_hz <= min(high, freq[-1]):
        orders.append(order)
        order += 1
    if not orders:
        raise MeasureError(f"no harmonic of {fundamental_hz} Hz lies at or below {high} Hz")
    _check_apart([_nearest(freq, step, k * fundamental_hz) for k in [1] + orders])

    fundamental = tone_power(freq, power, fundamental_hz)
    if fundamental <= 0:
        raise MeasureError("the fundamental has no power")
    harmonics = sum(tone_power(freq, power, k * fundamental_hz) for k in orders)
    return 100.0 * math.sqrt(harmonics / fundamental)


# NOISE

def a_weighted_snr_db(freq, power, tone_hz, low=20.0, high=20e3):
    """Tone power over the A-weighted in-band noise, in dB.

    The noise leaves out the lobes of the tone, of its harmonics 2 to 5 inside
    the band, and of DC. The tone itself is not weighted, which is the
    convention for a 1 kHz tone.
    """
    freq, power, step = _checked(freq, power)
    tone_hz = _number(tone_hz, "tone")
    centre = _nearest(freq, step, tone_hz)
    _check_apart([centre])
    signal = tone_power(freq, power, tone_hz)

    noise_bins = _band(freq, low, high)
    _clear_lobe(noise_bins, centre)
    for order in range(2, 6):
        harmonic = order * tone_hz
        if low <= harmonic <= high:
            _clear_lobe(noise_bins, _nearest(freq, step, harmonic))
    if not np.any(noise_bins):
        raise MeasureError(f"no noise bins are left between {low} and {high} Hz")

    noise = float(np.sum(power[noise_bins] * a_weighting(freq[noise_bins]) ** 2))
    if noise <= 0:
        raise MeasureError("the band holds no noise")
    if signal <= 0:
        raise MeasureError("the tone has no power")
    return 10.0 * math.log10(signal / noise)


def a_weighted_rms_of_bins(freq, power, low=20.0, high=20e3, exclude_hz=()):
    """A-weighted rms of the bins in band, leaving out DC and the given lobes."""
    freq, power, step = _checked(freq, power)
    kept = _band(freq, low, high)
    for hz in np.atleast_1d(_floats(exclude_hz, "excluded frequency")):
        _clear_lobe(kept, _nearest(freq, step, hz))
    if not np.any(kept):
        raise MeasureError(f"no bins are left between {low} and {high} Hz")
    return math.sqrt(float(np.sum(power[kept] * a_weighting(freq[kept]) ** 2)))


# GAIN

def gain_fit(levels, values):
    """Least-squares slope of values against levels."""
    levels = _floats(levels, "levels")
    values = _floats(values, "values")
    if levels.ndim != 1 or levels.shape != values.shape:
        raise MeasureError("levels and values must be vectors of one length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise MeasureError("levels or values hold NaN or infinity")
    if np.unique(levels).size < 2:
        raise MeasureError("a slope needs at least two distinct levels")
    offset = levels - levels.mean()
    return float(np.sum(offset * (values - values.mean())) / np.sum(offset ** 2))


def gain_error_pct(model, reference):
    """Gain error of the model against the reference, in percent.

    A model of the opposite sign, or of zero gain, is refused rather than
    reported as an error, because it is a broken chain and not a small miss.
    """
    model = _number(model, "model gain")
    reference = _number(reference, "reference gain")
    if reference == 0:
        raise MeasureError("the reference gain is zero")
    if model * reference <= 0:
        raise MeasureError(f"model gain {model} does not have the sign of {reference}")
    return 100.0 * abs(model / reference - 1)
