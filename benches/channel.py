"""Signed code span of the whole channel from -340 to +340 mV at the source."""

from osscar import measure, spice, testbench, trim

# One word at each level, a capture interval wholly inside it, read 2.5 periods later.
# The first valid word is registered on the ninth clk edge (2677 ns) and spans the
# captures at 1677 and 2010 ns, so the low level takes that word and the high level
# the one over 2343 to 2677 ns.
LOW_START = 1.58e-6
HIGH_START = 2.15e-6
STOP = 3.55e-6
SETTLE = 50e-9  # the transconductor and ring follow a step within a few ring periods
LEVEL = 0.340


def main():
    corner = spice.Corner.from_environment()
    codes = trim.search(corner)
    levels = [(0.0, 0.0), (LOW_START, -LEVEL), (HIGH_START, LEVEL)]
    run = testbench.run(corner, "channel", codes, levels, STOP)
    low = run.words_within(LOW_START + SETTLE, HIGH_START)
    high = run.words_within(HIGH_START + SETTLE, STOP)
    print(f"low_code = {sum(low) / max(len(low), 1):.6g}")
    print(f"high_code = {sum(high) / max(len(high), 1):.6g}")
    print(f"code_span = {measure.code_span(low, high):.6g}")


if __name__ == "__main__":
    main()
