"""Rest frequency of each ring at the corner, after the production trim."""

from osscar import channel, spice, testbench, trim

# The run starts at the front end's operating point, and the rings run steadily
# within 60 ns, so the window opens at 0.1 us.
WINDOW = (0.1e-6, 0.4e-6)


def main():
    corner = spice.Corner.from_environment()
    codes = trim.search(corner)
    run = testbench.run(corner, "rest", codes, [(0.0, 0.0)], WINDOW[1], logic=False)
    for ring in channel.RINGS:
        freq = run.frequency(ring, *WINDOW)
        print(f"freq_{ring}_mhz = {freq / 1e6:.6g}")
        print(f"freq_mhz = {freq / 1e6:.6g}")


if __name__ == "__main__":
    main()
