"""Differential ring frequency against input over one staircase of nine steps."""

import numpy as np

from osscar import channel, measure, spice, testbench, trim

FIRST = channel.SETTLE_FALL + 0.1e-6
DWELL = 0.25e-6
SETTLE = 0.05e-6
LEVELS = np.linspace(-0.340, 0.340, 9)


def main():
    corner = spice.Corner.from_environment()
    codes = trim.search(corner)
    starts = FIRST + DWELL * np.arange(LEVELS.size)
    stop = starts[-1] + DWELL
    staircase = [(0.0, 0.0)] + list(zip(starts, LEVELS))
    freq = {}
    for ring in channel.RINGS:
        run = testbench.run(corner, f"staircase_{ring}", codes, staircase, stop,
                            ring=ring, logic=False)
        freq[ring] = np.array([run.frequency(ring, start + SETTLE, start + DWELL)
                               for start in starts])
    difference = freq["n"] - freq["p"]
    for level, value in zip(LEVELS, difference):
        print(f"step_{int(round(level * 1000)):+d}mv_mhz = {value / 1e6:.6g}")
    slope = np.polyfit(LEVELS, difference, 1)[0]
    print(f"gain_mhz_per_v = {slope / 1e6:.6g}")
    print(f"deviation_pct = {measure.line_deviation_pct(LEVELS, difference):.6g}")


if __name__ == "__main__":
    main()
