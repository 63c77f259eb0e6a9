"""Rest frequency of each ring at the corner, after the production trim."""

from osscar import channel, spice, testbench, trim

STOP = 2.4e-6
WINDOW = (channel.SETTLE_FALL + 0.2e-6, STOP)


def main():
    corner = spice.Corner.from_environment()
    codes = trim.search(corner)
    for ring in channel.RINGS:
        run = testbench.run(corner, f"rest_{ring}", codes, [(0.0, 0.0)], STOP,
                            ring=ring, logic=False)
        freq = run.frequency(ring, *WINDOW)
        print(f"freq_{ring}_mhz = {freq / 1e6:.6g}")
        print(f"freq_mhz = {freq / 1e6:.6g}")


if __name__ == "__main__":
    main()
