"""Analog supply power of the channel at rest, plus the routed logic's reported power."""

import os
from pathlib import Path

from benches.flow import reported_power
from osscar import measure, spice

REFERENCE_CURRENT = 5e-6  # into iref, drawn from vdd on the chip
# The run starts at the operating point, and the rings run steadily within 60 ns, so
# the window opens at 0.1 us.
REST = 0.1e-6
BLOCKS = ("gm", "mirror", "bias", "rp", "rn")
WAVES = ("i_board",) + tuple(f"i_{block}" for block in BLOCKS) + ("phase_p0", "phase_n0")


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


def block_power(time, columns, vdd):
    """Mean power of each block's vdd pin over the same window, in W.

    The ammeters run from the packaged vdd into each block, so a block that draws
    current reads positive. The rings' vdd pins feed their level shifters alone, and
    the transconductor's feeds both rings' oscillators through the degeneration.
    """
    start, stop = REST, time[-1]
    power = {block: measure.average(time, columns[f"i_{block}"], start, stop) * vdd
             for block in BLOCKS}
    # the mirror's own vdd feeds one inverter, and its current comes from the bias
    if min(power["gm"], power["rp"], power["rn"], power["bias"]) <= 0:
        raise measure.MeasureError("a block draws no current from its supply")
    return {"transconductor_rings": power["gm"], "shifters": power["rp"] + power["rn"],
            "mirror": power["mirror"], "bias": power["bias"], "reference": REFERENCE_CURRENT * vdd}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    logic = reported_power()
    for suffix, label in (("", ""), ("_trimmed", "trimmed_")):
        time, columns = spice.read_columns(folder / f"waves{suffix}.txt", WAVES)
        analog, freq = analog_power(time, columns, vdd)
        for ring, value in freq.items():
            print(f"{label}freq_{ring}_mhz = {value / 1e6:.6g}")
        for block, value in block_power(time, columns, vdd).items():
            print(f"{label}{block}_uw = {value * 1e6:.6g}")
        print(f"{label}analog_uw = {analog * 1e6:.6g}")
        print(f"{label}total_uw = {analog * 1e6 + logic:.6g}")
    print(f"logic_uw = {logic:.6g}")


if __name__ == "__main__":
    main()
