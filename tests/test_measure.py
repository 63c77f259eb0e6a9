import math

import numpy as np
import pytest

from osscar import measure
from osscar.measure import MeasureError


def sine(freq, stop, step=1e-10, phase=0.0):
    time = np.arange(0.0, stop, step)
    return time, 0.5 + 0.5 * np.sin(2 * np.pi * freq * time + phase)


# CROSSINGS

def test_rising_and_falling_edges_of_a_sine():
    time, value = sine(30e6, 200e-9, phase=-np.pi / 2)
    rise = measure.crossings(time, value, 0.5, "rise")
    fall = measure.crossings(time, value, 0.5, "fall")
    assert rise[0] == pytest.approx(0.25 / 30e6, rel=1e-4)
    assert fall[0] == pytest.approx(0.75 / 30e6, rel=1e-4)


def test_frequency_known_answer():
    time, value = sine(30e6, 400e-9)
    edges = measure.crossings(time, value, 0.5)
    assert measure.frequency(edges, 0, 400e-9) == pytest.approx(30e6, rel=1e-5)
    assert measure.frequency(edges, 0, 400e-9) != pytest.approx(15e6, rel=0.1)


def test_phase_at_fractional_cycle_both_alignments():
    edges = np.arange(0, 40) / 30e6
    for offset in (0.25, 0.73):
        when = (10 + offset) / 30e6
        assert measure.phase_at(edges, when)[0] == pytest.approx(10 + offset, abs=1e-9)


def test_settle_time_of_a_chirp():
    periods = np.concatenate([np.linspace(60e-9, 34e-9, 20), np.full(60, 33.3e-9)])
    edges = 1e-6 + np.concatenate([[0.0], np.cumsum(periods)])
    settle = measure.settle_time(edges, 1e-6, 0.02)
    limit = np.nonzero(np.abs(periods / 33.3e-9 - 1) > 0.02)[0][-1] + 1
    assert settle == pytest.approx(edges[limit] - 1e-6)
    assert 0.5e-6 < settle < 1.2e-6


@pytest.mark.parametrize("bad", [
    ([0, 1, 1], [0, 1, 0]),
    ([0, 1, 2], [0, float("nan"), 1]),
    ([0, 1], [0, 1, 2]),
    ([0], [0]),
])
def test_garbled_waveform_fails(bad):
    with pytest.raises(MeasureError):
        measure.crossings(*bad, 0.5)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9], 0, 1)
    with pytest.raises(MeasureError):
        measure.phase_at([1e-9, 2e-9], 3e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(np.arange(5) * 1e-8, 0, 0.02)


# NOISE

def test_a_weighting_reference_points():
    assert 20 * math.log10(measure.a_weighting(1000.0)) == pytest.approx(0.0, abs=0.01)
    assert 20 * math.log10(measure.a_weighting(100.0)) == pytest.approx(-19.1, abs=0.1)
    assert 20 * math.log10(measure.a_weighting(10000.0)) == pytest.approx(-2.5, abs=0.1)


def test_white_noise_a_weighted_bandwidth():
    freq = np.geomspace(10, 1e5, 200)
    rms = measure.a_weighted_rms(freq, np.full(freq.size, 1e-6))
    assert rms == pytest.approx(1e-6 * math.sqrt(12470), rel=0.02)


def test_flicker_weighs_less_than_white():
    freq = np.geomspace(10, 1e5, 200)
    white = measure.a_weighted_rms(freq, np.full(freq.size, 1e-6))
    flicker = measure.a_weighted_rms(freq, 1e-6 * np.sqrt(1000 / freq))
    assert flicker == pytest.approx(1e-6 * math.sqrt(1000 * 3.6), rel=0.1)
    assert flicker < white


@pytest.mark.parametrize("freq, density", [
    ([100, 1e4], [1e-6, 1e-6]),
    ([10, 1e5, 1e4], [1e-6] * 3),
    ([10, 1e5], [1e-6, float("nan")]),
    ([10, 1e5], [1e-6]),
])
def test_garbled_spectrum_fails(freq, density):
    with pytest.raises(MeasureError):
        measure.a_weighted_rms(freq, density)


# LINEARITY

def test_line_deviation_known_bow():
    x = np.linspace(-1, 1, 9)
    y = 10 * x + 0.2 * x ** 2
    # residual of a parabola against its own line: worst at the ends
    expected = 100 * np.max(np.abs(0.2 * x ** 2 - 0.2 * np.mean(x ** 2))) / 20
    assert measure.line_deviation_pct(x, y) == pytest.approx(expected, rel=1e-6)
    assert measure.line_deviation_pct(x, -y) == pytest.approx(expected, rel=1e-6)


def test_line_deviation_picks_the_worst_in_either_order():
    x = np.linspace(-1, 1, 9)
    y = 5 * x
    early, late = y.copy(), y.copy()
    early[1] += 0.3
    late[7] += 0.1
    early[7] += 0.1
    late[1] += 0.3
    assert measure.line_deviation_pct(x, early) == pytest.approx(
        measure.line_deviation_pct(x, late), rel=1e-9)


def test_flat_line_fails():
    with pytest.raises(MeasureError):
        measure.line_deviation_pct([0, 1, 2], [1, 1, 1])


# WORDS

def test_twos_complement():
    assert measure.twos_complement([0, 0, 0, 1, 1]) == 3
    assert measure.twos_complement([1, 1, 1, 0, 1]) == -3
    with pytest.raises(MeasureError):
        measure.twos_complement([0, 2])


def test_code_span_sign():
    assert measure.code_span([-220, -219], [220, 221]) == pytest.approx(440)
    assert measure.code_span([220, 221], [-220, -219]) == pytest.approx(-440)
    with pytest.raises(MeasureError):
        measure.code_span([], [1])
