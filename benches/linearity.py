"""Differential ring frequency against input over one staircase of nine steps."""

import numpy as np

from osscar import measure, spice, testbench, trim

FIRST = 1.9e-6
DWELL = 0.5e-6
SETTLE = 0.1e-6
LEVELS = np.linspace(-0.340, 0.340, 9)


def main():
    corner = spice.Corner.from_environment()
    codes = trim.search(corner)
    starts = FIRST + DWELL * np.arange(LEVELS.size)
    stop = starts[-1] + DWELL
    run = testbench.run(corner, "staircase", codes,
                        [(0.0, 0.0)] + list(zip(starts, LEVELS)), stop)
    difference = []
    for start, level in zip(starts, LEVELS):
        window = (start + SETTLE, start + DWELL)
        freq_p = run.frequency("p", *window)
        freq_n = run.frequency("n", *window)
        difference.append(freq_n - freq_p)
        print(f"step_{int(round(level * 1000)):+d}mv_mhz = {(freq_n - freq_p) / 1e6:.6g}")
    slope = np.polyfit(LEVELS, difference, 1)[0]
    print(f"gain_mhz_per_v = {slope / 1e6:.6g}")
    print(f"deviation_pct = {measure.line_deviation_pct(LEVELS, difference):.6g}")


if __name__ == "__main__":
    main()
