"""Time from the enable edge until both rings stay within 2% of their settled period."""

from osscar import channel, measure, spice, testbench, trim

EN_RISE = channel.EN_RISE
STOP = 3.4e-6
TOLERANCE = 0.02


def main():
    corner = spice.Corner.from_environment()
    codes = trim.search(corner)
    run = testbench.run(corner, "startup", codes, [(0.0, 0.0)], STOP, en_rise=EN_RISE)
    for ring in ("p", "n"):
        settle = measure.settle_time(run.edges(ring), EN_RISE, TOLERANCE)
        print(f"time_{ring}_us = {settle * 1e6:.6g}")
        print(f"time_us = {settle * 1e6:.6g}")


if __name__ == "__main__":
    main()
