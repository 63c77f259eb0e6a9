"""Differential frequency of the two rings over the linearity staircase."""

import os
from pathlib import Path

import numpy as np

from osscar import measure, spice

LEVELS_MV = (-340, -220, -100, -10, 0, 10, 100, 220, 340)
TOLERANCE = 1e-4  # volts; the staircase comes straight from the bench sources
HOLD = 20e-9  # shorter runs are the first edge passing through a level
SETTLE = 50e-9  # the ring supply follows an input step within a few ring periods
WAVES = ("phase_p0", "phase_n0", "mic_p", "mic_n")


def level_name(level_mv):
    sign = "m" if level_mv < 0 else "p" if level_mv > 0 else ""
    return f"{sign}{abs(level_mv)}mv"


def differential_frequency(time, columns, vdd):
    """N minus P ring frequency at each level, with both frequencies."""
    levels = np.array(LEVELS_MV) / 1000
    differential = columns["mic_p"] - columns["mic_n"]
    # the run starts at the operating point, with the source at its first level
    begin = measure.departure(time, differential, time[0], TOLERANCE)
    after = time >= begin
    windows = measure.level_windows(time[after], differential[after], levels, TOLERANCE, HOLD)
    edges = {ring: measure.crossings(time, columns[f"phase_{ring}0"], vdd / 2)
             for ring in ("p", "n")}
    freq = {ring: [] for ring in edges}
    for start, stop in windows:
        for ring in edges:
            freq[ring].append(measure.frequency(edges[ring], start + SETTLE, stop))
    freq = {ring: np.array(values) for ring, values in freq.items()}
    return levels, freq["n"] - freq["p"], freq


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, columns = spice.read_columns(folder / "waves.txt", WAVES)
    levels, difference, freq = differential_frequency(time, columns, vdd)
    for level_mv, value in zip(LEVELS_MV, difference):
        print(f"difference_{level_name(level_mv)}_mhz = {value / 1e6:.6g}")
    zero = LEVELS_MV.index(0)
    print(f"freq_p_mhz = {freq['p'][zero] / 1e6:.6g}")
    print(f"freq_n_mhz = {freq['n'][zero] / 1e6:.6g}")
    slope = np.polyfit(levels, difference, 1)[0]
    print(f"gain_mhz_per_v = {slope / 1e6:.6g}")
    print(f"offset_mhz = {difference[zero] / 1e6:.6g}")
    print(f"deviation_pct = {measure.line_deviation_pct(levels, difference):.6g}")


if __name__ == "__main__":
    main()
