"""Time from the enable edge until each ring stays within 2% of its settled period."""

from osscar import channel, measure, spice, testbench, trim

EN_RISE = channel.EN_RISE
STOP = EN_RISE + 2.6e-6
TOLERANCE = 0.02


def main():
    corner = spice.Corner.from_environment()
    codes = trim.search(corner)
    for ring in channel.RINGS:
        run = testbench.run(corner, f"startup_{ring}", codes, [(0.0, 0.0)], STOP,
                            en_rise=EN_RISE, ring=ring, logic=False)
        settle = measure.settle_time(run.edges(ring), EN_RISE, TOLERANCE)
        print(f"time_{ring}_us = {settle * 1e6:.6g}")
        print(f"time_us = {settle * 1e6:.6g}")


if __name__ == "__main__":
    main()
