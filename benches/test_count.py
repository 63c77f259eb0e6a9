"""Test-mode 16-period sums against the ring phase interpolated at the same clk edges."""

import os
from pathlib import Path

from osscar import channel, measure, spice

PERIODS = 16
STEPS = 22
WORD_BITS = [f"data{bit}" for bit in range(13)]
WAVES = ["phase_p0", "clk", "valid"] + WORD_BITS


def count_errors(time, columns, vdd):
    """(sum, reference, error in percent) for each test-mode sum of the P ring."""
    words = channel.sampled_words(time, columns["clk"], [columns[name] for name in WORD_BITS],
                                  columns["valid"], vdd, signed=False)
    captures = measure.crossings(time, columns["clk"], vdd / 2, "rise")
    sums = measure.word_windows(words, captures, PERIODS)
    if not sums:
        raise measure.MeasureError("no test-mode sum was read")
    edges = measure.crossings(time, columns["phase_p0"], vdd / 2)
    found = []
    for word, first, last in sums:
        start, end = measure.phase_at(edges, [first, last])
        reference = STEPS * (end - start)
        found.append((word, reference, 100 * abs(word - reference) / reference))
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, columns = spice.read_columns(folder / "waves.txt", WAVES)
    for word, reference, error in count_errors(time, columns, vdd):
        print(f"count = {word}")
        print(f"reference = {reference:.6g}")
        print(f"error_pct = {error:.6g}")


if __name__ == "__main__":
    main()
