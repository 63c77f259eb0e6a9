"""Rest frequency of each ring at the corner, after the production trim."""

from osscar import channel, spice, testbench, trim

# No quantizer runs here, so en may rise at once, and settle falls 1.33 us later
# as in the channel's own sequence.
EN_RISE = 10e-9
SETTLE_FALL = EN_RISE - channel.EN_RISE + channel.SETTLE_FALL
WINDOW = (SETTLE_FALL + 0.1e-6, SETTLE_FALL + 0.4e-6)


def main():
    corner = spice.Corner.from_environment()
    codes = trim.search(corner)
    run = testbench.run(corner, "rest", codes, [(0.0, 0.0)], WINDOW[1], en_rise=EN_RISE,
                        logic=False)
    for ring in channel.RINGS:
        freq = run.frequency(ring, *WINDOW)
        print(f"freq_{ring}_mhz = {freq / 1e6:.6g}")
        print(f"freq_mhz = {freq / 1e6:.6g}")


if __name__ == "__main__":
    main()
