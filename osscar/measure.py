"""Measurements on simulated waveforms and spectra."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or spectrum that cannot give the asked figure."""


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be vectors of one length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


# CROSSINGS

def crossings(time, value, level, edge="rise"):
    """Times at which the waveform crosses level, by linear interpolation."""
    time, value = _checked(time, value)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, start, stop):
    """Mean frequency from the rising edges that fall inside [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two edges between {start} and {stop}")
    return (inside.size - 1) / (inside[-1] - inside[0])


def phase_at(edges, when):
    """Phase in cycles at each time, counted from the first edge.

    Between two edges the phase is taken as linear in time, which is exact for
    a ring at a steady frequency and good to well under 0.01 cycle when the
    frequency moves by under a few percent from one cycle to the next.
    """
    edges = np.asarray(edges, dtype=float)
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must be at least two rising times")
    if np.any(when < edges[0]) or np.any(when > edges[-1]):
        raise MeasureError("a time lies outside the edges")
    return np.interp(when, edges, np.arange(edges.size, dtype=float))


def settle_time(edges, start, tolerance):
    """Time after start from which every period lies within tolerance of the last one.

    The settled period is the mean of the last quarter of the periods (at least
    three). Returns the time of the first edge of the first period that stays
    in the band, measured from start.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    periods = np.diff(edges)
    if periods.size < 8:
        raise MeasureError("fewer than eight periods after start")
    tail = max(3, periods.size // 4)
    settled = periods[-tail:].mean()
    outside = np.nonzero(np.abs(periods / settled - 1) > tolerance)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= periods.size - tail:
        raise MeasureError("the periods never stay in the band")
    return edges[first] - start


# NOISE

def a_weighting(freq):
    """A-weighting gain (linear, 1 at 1 kHz) of IEC 61672-1."""
    f2 = np.asarray(freq, dtype=float) ** 2
    num = 12194.0 ** 2 * f2 ** 2
    den = ((f2 + 20.6 ** 2) * np.sqrt((f2 + 107.7 ** 2) * (f2 + 737.9 ** 2))
           * (f2 + 12194.0 ** 2))
    return num / den * 10 ** (2.0 / 20)


def a_weighted_rms(freq, density, low=20.0, high=20e3):
    """RMS of a noise density (unit/rtHz) over low..high with A-weighting.

    Integrates density squared times the weighting squared by the trapezoid
    rule on a log-spaced regrid, so a coarse .noise sweep is handled alike.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise MeasureError("spectrum needs matching frequency and density vectors")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasureError("spectrum holds NaN or infinity")
    if np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise MeasureError("frequency must rise and density be non-negative")
    if freq[0] > low or freq[-1] < high:
        raise MeasureError(f"spectrum must cover {low} to {high} Hz")
    grid = np.geomspace(low, high, 2000)
    log_power = np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300) ** 2))
    weighted = np.exp(log_power) * a_weighting(grid) ** 2
    return math.sqrt(np.trapezoid(weighted, grid))


# LINEARITY

def line_deviation_pct(x, y):
    """Worst deviation from the least-squares line, in percent of the fitted span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise MeasureError("need at least three matching points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("points hold NaN or infinity")
    slope, offset = np.polyfit(x, y, 1)
    span = abs(slope) * (x.max() - x.min())
    if span <= 1e-9 * max(np.max(np.abs(y)), 1e-300):
        raise MeasureError("the fitted line has no span")
    return 100.0 * np.max(np.abs(y - (slope * x + offset))) / span


# WORDS

def twos_complement(bits):
    """Signed value of a bit list, most significant bit first."""
    if len(bits) == 0 or any(b not in (0, 1) for b in bits):
        raise MeasureError("bits must be a non-empty list of 0 and 1")
    value = int("".join(str(b) for b in bits), 2)
    return value - (1 << len(bits)) if bits[0] else value


def code_span(low_words, high_words):
    """Signed span between the mean words at the high and the low input."""
    low = np.asarray(low_words, dtype=float)
    high = np.asarray(high_words, dtype=float)
    if low.size == 0 or high.size == 0:
        raise MeasureError("each level needs at least one word")
    return float(high.mean() - low.mean())


# WINDOWS

def single_edge(time, value, level, edge):
    """Time of the one crossing of level in the given direction."""
    found = crossings(time, value, level, edge)
    if found.size != 1:
        raise MeasureError(f"expected one {edge} edge through {level}, found {found.size}")
    return float(found[0])


def level_windows(time, value, levels, tolerance, hold=0.0):
    """(first, last) time at which the waveform holds each level within tolerance.

    Runs shorter than hold are taken as edges passing through the level and are
    ignored. Each level must then be held over exactly one run, so a staircase
    that returns to a level is refused.
    """
    time, value = _checked(time, value)
    windows = []
    for level in levels:
        inside = np.abs(value - level) <= tolerance
        starts = np.nonzero(inside & ~np.concatenate([[False], inside[:-1]]))[0]
        stops = np.nonzero(inside & ~np.concatenate([inside[1:], [False]]))[0]
        held = [(time[first], time[last]) for first, last in zip(starts, stops)
                if last > first and time[last] - time[first] >= hold]
        if len(held) != 1:
            raise MeasureError(f"level {level} is held over {len(held)} runs, not one")
        windows.append((float(held[0][0]), float(held[0][1])))
    return windows


def departure(time, value, start, tolerance):
    """First time after start at which the waveform leaves its value at start."""
    time, value = _checked(time, value)
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"start {start} lies outside the waveform")
    initial = np.interp(start, time, value)
    away = np.nonzero((time > start) & (np.abs(value - initial) > tolerance))[0]
    if away.size == 0:
        raise MeasureError(f"the waveform never leaves {initial} after {start}")
    return float(time[away[0]])


def average(time, value, start, stop):
    """Mean of the waveform over [start, stop], by the trapezoid rule."""
    time, value = _checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the waveform")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("fewer than ten points in the window")
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def word_windows(words, capture_edges, periods, latency=2):
    """(word, first capture, last capture) for each word read at a time after its edge.

    words is a list of (read time, word). A word registered on capture edge m
    spans the captures at edges m - latency - periods and m - latency. Words
    whose first capture lies before the first edge are left out.
    """
    capture_edges = np.asarray(capture_edges, dtype=float)
    if periods < 1 or latency < 0:
        raise MeasureError("periods must be positive and latency not negative")
    if capture_edges.size < 2 or np.any(np.diff(capture_edges) <= 0):
        raise MeasureError("capture edges must be at least two rising times")
    found = []
    for read, word in words:
        last = int(np.searchsorted(capture_edges, read)) - 1 - latency
        first = last - periods
        if first < 0:
            continue
        found.append((word, float(capture_edges[first]), float(capture_edges[last])))
    return found
