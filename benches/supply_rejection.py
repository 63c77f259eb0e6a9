"""Rejection of supply ripple by the front end, from its ripple and signal .ac runs."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from osscar import measure

FREQUENCIES = {"217hz": 217.0, "1khz": 1e3}
SIGNAL_FILE = "supply_rejection_signal.txt"
RIPPLE_FILE = "supply_rejection_ripple.txt"


def read_transfer(path):
    """Frequency and each ring's complex current per volt of the run's AC source.

    wrdata writes the frequency, the real part and the imaginary part of each
    vector, ring_p first.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 1 or data.shape[1] != 6:
        raise measure.MeasureError(f"{path} must hold six columns, not {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path} holds NaN or infinity")
    freq = data[:, 0]
    if not np.array_equal(data[:, 3], freq):
        raise measure.MeasureError(f"{path}: the two rings' frequencies differ")
    return freq, data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def at_frequency(freq, values, hz):
    """The one value at hz."""
    found = np.nonzero(np.isclose(freq, hz, rtol=1e-6))[0]
    if found.size != 1:
        raise measure.MeasureError(f"{found.size} points at {hz} Hz, expected one")
    return values[found[0]]


def rejection_db(signal, ripple):
    """Differential signal transfer over differential ripple transfer, in dB."""
    if ripple == 0:
        raise measure.MeasureError("no ripple reaches the ring currents' difference")
    return 20 * math.log10(abs(signal) / abs(ripple))


def figures(signal_path, ripple_path):
    signal_freq, signal_p, signal_n = read_transfer(signal_path)
    ripple_freq, ripple_p, ripple_n = read_transfer(ripple_path)
    found = {}
    for name, hz in FREQUENCIES.items():
        signal = at_frequency(signal_freq, signal_n - signal_p, hz)
        ripple = at_frequency(ripple_freq, ripple_n - ripple_p, hz)
        found[f"rejection_{name}_db"] = rejection_db(signal, ripple)
        found[f"signal_{name}_ua_per_v"] = abs(signal) * 1e6
        found[f"ripple_difference_{name}_ua_per_v"] = abs(ripple) * 1e6
        found[f"ripple_p_{name}_ua_per_v"] = abs(at_frequency(ripple_freq, ripple_p, hz)) * 1e6
        found[f"ripple_n_{name}_ua_per_v"] = abs(at_frequency(ripple_freq, ripple_n, hz)) * 1e6
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name, value in figures(folder / SIGNAL_FILE, folder / RIPPLE_FILE).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
