"""Time from the enable edge until each ring stays within 2% of its settled period."""

import os
from pathlib import Path

from osscar import measure, spice

TOLERANCE = 0.02
WAVES = ("phase_p0", "phase_n0", "en", "settle")


def settle_times(time, columns, vdd):
    enabled = measure.single_edge(time, columns["en"], vdd / 2, "rise")
    return {ring: measure.settle_time(measure.crossings(time, columns[f"phase_{ring}0"], vdd / 2),
                                      enabled, TOLERANCE)
            for ring in ("p", "n")}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, columns = spice.read_columns(folder / "waves.txt", WAVES)
    times = settle_times(time, columns, vdd)
    released = measure.single_edge(time, columns["settle"], vdd / 2, "fall")
    enabled = measure.single_edge(time, columns["en"], vdd / 2, "rise")
    print(f"settle_release_us = {(released - enabled) * 1e6:.6g}")
    for ring, value in times.items():
        print(f"time_{ring}_us = {value * 1e6:.6g}")
    print(f"time_us = {max(times.values()) * 1e6:.6g}")


if __name__ == "__main__":
    main()
