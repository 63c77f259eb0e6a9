"""Rest frequency of one ring at each frequency trim code, from one stepped transient."""

import os
from pathlib import Path

import numpy as np

from osscar import measure, spice

CODES = 16
BITS = 4
HOLD = 0.1e-6  # a code held for less is a glitch between bit edges
WINDOW = 0.2e-6  # frequency is taken over the last half of each code's step
SETTLED = 0.15e-6  # the window must start at least this long after the code arrives
MIN_EDGES = 4
WAVES = ("phase_p0", "ring_p", "vcm") + tuple(f"freq_trim{bit}" for bit in range(BITS))


def code_trace(columns, vdd):
    """The trim code on the pins at each time point."""
    code = np.zeros_like(columns["freq_trim0"], dtype=float)
    for bit in range(BITS):
        code += (np.asarray(columns[f"freq_trim{bit}"]) > vdd / 2) * (1 << bit)
    return code


def code_windows(time, code):
    """(start, stop) of the one run over which each code 0..15 is on the pins."""
    return measure.level_windows(time, code, range(CODES), 0.25, HOLD)


def window_frequency(edges, start, stop):
    """Frequency over the last WINDOW of a code's run, refusing a thin or early window."""
    begin = stop - WINDOW
    if begin - start < SETTLED:
        raise measure.MeasureError(f"the code held from {start:.4g} to {stop:.4g} s leaves "
                                   f"no settled window of {WINDOW:.3g} s")
    count = np.count_nonzero((edges >= begin) & (edges <= stop))
    if count < MIN_EDGES:
        raise measure.MeasureError(f"{count} edges between {begin:.4g} and {stop:.4g} s, "
                                   f"fewer than {MIN_EDGES}")
    return measure.frequency(edges, begin, stop)


def sweep(time, columns, vdd):
    """Frequency at each code 0..15."""
    edges = measure.crossings(time, columns["phase_p0"], vdd / 2)
    return np.array([window_frequency(edges, start, stop)
                     for start, stop in code_windows(time, code_trace(columns, vdd))])


def steps_pct(freq):
    """Step from each code to the next, in percent of the lower code's frequency."""
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or np.any(freq <= 0) or not np.all(np.isfinite(freq)):
        raise measure.MeasureError("need two or more positive frequencies")
    return 100 * np.diff(freq) / freq[:-1]


def largest_step_pct(freq):
    """Largest step between adjacent codes, either way, in percent."""
    return float(np.max(np.abs(steps_pct(freq))))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, columns = spice.read_columns(folder / "waves.txt", WAVES)
    freq = sweep(time, columns, vdd)
    for code, value in enumerate(freq):
        print(f"freq_code{code}_mhz = {value / 1e6:.6g}")
    print(f"step_pct_max = {largest_step_pct(freq):.6g}")
    print(f"step_pct_min = {np.min(steps_pct(freq)):.6g}")


if __name__ == "__main__":
    main()
