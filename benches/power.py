"""Analog supply power of the channel at rest, plus the routed logic's reported power."""

from benches.flow import reported_power
from osscar import channel, spice, testbench, trim

STOP = 2.4e-6
WINDOW = (1.9e-6, 2.4e-6)


def main():
    corner = spice.Corner.from_environment()
    codes = trim.search(corner)
    run = testbench.run(corner, "power", codes, [(0.0, 0.0)], STOP, power=True, logic=False)
    analog = run.supply_power(*WINDOW) * 1e6
    reference = float(channel.IREF[:-1]) * 1e-6 * corner.vdd * 1e6
    logic = reported_power()
    print(f"analog_uw = {analog + reference:.6g}")
    print(f"logic_uw = {logic:.6g}")
    print(f"total_uw = {analog + reference + logic:.6g}")


if __name__ == "__main__":
    main()
