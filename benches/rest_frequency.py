"""Rest frequency of both rings at the corner, after the production trim."""

from osscar import spice, testbench, trim

STOP = 3.0e-6
WINDOW = (2.2e-6, 3.0e-6)


def main():
    corner = spice.Corner.from_environment()
    codes = trim.search(corner)
    run = testbench.run(corner, "rest", codes, [(0.0, 0.0)], STOP)
    for ring in ("p", "n"):
        freq = run.frequency(ring, *WINDOW)
        print(f"freq_{ring}_mhz = {freq / 1e6:.6g}")
        print(f"freq_mhz = {freq / 1e6:.6g}")


if __name__ == "__main__":
    main()
