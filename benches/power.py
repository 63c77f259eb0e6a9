"""Analog supply power of the channel at rest, plus the routed logic's reported power."""

import os
from pathlib import Path

from benches.flow import reported_power
from osscar import measure, spice

REFERENCE_CURRENT = 5e-6  # into iref, drawn from vdd on the chip
# The run starts at the operating point, and the rings run steadily within 60 ns, so
# the window opens at 0.1 us.
REST = 0.1e-6
WAVES = ("i_board", "phase_p0", "phase_n0")


def analog_power(time, columns, vdd):
    """Mean power from the packaged supply from REST to the end, with the reference's share.

    Both rings must oscillate over the window, or the figure would be that of a
    ring resting at its equilibrium. Returns the power and each ring's frequency.
    """
    start, stop = REST, time[-1]
    if stop <= start:
        raise measure.MeasureError("the run ends before the window opens")
    freq = {ring: measure.frequency(measure.crossings(time, columns[f"phase_{ring}0"], vdd / 2),
                                    start, stop)
            for ring in ("p", "n")}
    current = -measure.average(time, columns["i_board"], start, stop)
    if current <= 0:
        raise measure.MeasureError("the channel draws no current from its supply")
    return (current + REFERENCE_CURRENT) * vdd, freq


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, columns = spice.read_columns(folder / "waves.txt", WAVES)
    analog, freq = analog_power(time, columns, vdd)
    analog *= 1e6
    for ring, value in freq.items():
        print(f"freq_{ring}_mhz = {value / 1e6:.6g}")
    print(f"analog_uw = {analog:.6g}")
    logic = reported_power()
    print(f"logic_uw = {logic:.6g}")
    print(f"total_uw = {analog + logic:.6g}")


if __name__ == "__main__":
    main()
