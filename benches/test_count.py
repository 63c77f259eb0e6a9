"""Test-mode 16-period sums against the ring phase interpolated at the same clk edges."""

from osscar import channel, measure, spice, testbench, trim

PERIODS = 16
STEPS = 22
READY = channel.SETTLE_FALL - channel.CLOCK_PERIOD


def main():
    corner = spice.Corner.from_environment()
    codes = trim.search(corner)
    # the first sum starts two edges after settle falls and is read 2.5 periods after its end
    stop = channel.SETTLE_FALL + (PERIODS + 5) * channel.CLOCK_PERIOD
    # ring P only: the N ring reaches the sum through the same select logic, which the
    # logic bench covers in test mode on both rings
    run = testbench.run(corner, "test_count", codes, [(0.0, 0.0)], stop, test_mode=1, ring="p")
    edges = run.edges("p")
    sums = run.words_within(READY, stop, periods=PERIODS)
    if not sums:
        raise measure.MeasureError(f"no test-mode sum after {READY} s")
    for word, first, last in sums:
        start, end = measure.phase_at(edges, [first, last])
        reference = STEPS * (end - start)
        print(f"count = {word}")
        print(f"reference = {reference:.6g}")
        print(f"error_pct = {abs(100 * (word - reference) / reference):.6g}")


if __name__ == "__main__":
    main()
