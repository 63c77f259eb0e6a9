"""Production trim of the rest frequency and the gain, as a wafer tester runs it.

Both codes are chosen at the corner's process with 1.2 V and 27 C and then held
over supply and temperature. The frequency code comes first, from two short
runs of one half channel at two codes and a linear interpolation between them;
the gain code follows, from one run at two input levels.
"""

from dataclasses import dataclass

import numpy as np

from osscar import channel, measure, spice

# REST FREQUENCY TARGET
# The rows hold the rest frequency within the window over -20 to 85 C with the code
# chosen at 27 C, and the ring runs about 19 % faster hot than cold. The tester aims at
# the 27 C frequency that puts both ends equally far inside the window, with the
# frequency at -20 and 85 C over that at 27 C as characterised at typical (code 7).
LOW_HZ = 25.5e6
HIGH_HZ = 34.5e6
COLD_RATIO = 0.929
HOT_RATIO = 1.106
TARGET_GAIN_HZ_PER_V = 88e6  # per input, at the source through 2 pF
TRIM_VDD = 1.2
TRIM_TEMP = 27
CODES = 16
PROBE_CODES = (4, 12)
DEFAULT_GAIN_CODE = 8
GAIN_LEVEL = 0.1  # volts at the source, each way

# The tester reads a part whose inputs have settled, so each probe starts at the front
# end's operating point (channel.running), and the ring runs steadily within 60 ns.
WINDOW = (0.1e-6, 0.4e-6)
LEVEL_STEPS = ((0.0, 0.0), (0.1e-6, GAIN_LEVEL), (0.35e-6, -GAIN_LEVEL))
LEVEL_WINDOWS = ((0.15e-6, 0.35e-6), (0.4e-6, 0.6e-6))
GAIN_STOP = 0.6e-6

# DEGENERATION LADDER
# Resistance against gain code relative to code 8, and the input device's 1/gm as
# a share of R(8), from operating points of the transconductor at typical, 1.2 V
# and 27 C with the ring supply held at 0.45 V. R is the ladder's drop over the
# ring current, and 1/gm is the small-signal source impedance (gate to ring
# current) less R, at frequency code 8. At gain code 8 these are 1523 Ohm and
# 569 Ohm.
DEGENERATION = np.array([1.549, 1.448, 1.361, 1.283, 1.215, 1.152, 1.096, 1.045,
                         1.0, 0.957, 0.918, 0.882, 0.849, 0.818, 0.790, 0.763])
SOURCE_SHARE = 0.374


@dataclass(frozen=True)
class Codes:
    freq: int
    gain: int
    ring_volts: float  # ring supply at the chosen code, 1.2 V and 27 C
    gain_hz_per_v: float


def target_frequency(cold=COLD_RATIO, hot=HOT_RATIO):
    """The 27 C frequency whose cold and hot ends lie equally far inside the window."""
    return (LOW_HZ + HIGH_HZ) / (cold + hot)


def worst_margin(freq, cold=COLD_RATIO, hot=HOT_RATIO):
    """Distance of the nearer end, cold or hot, from its limit, for a 27 C frequency."""
    return min(freq * cold - LOW_HZ, HIGH_HZ - freq * hot)


def frequency_code(code_a, freq_a, code_b, freq_b, cold=COLD_RATIO, hot=HOT_RATIO):
    """Of the two codes around the target, the one with the larger worst margin.

    The frequency of each code is interpolated from the two probes.
    """
    if code_a == code_b or freq_a == freq_b:
        raise ValueError("two distinct codes with distinct frequencies are needed")
    slope = (freq_b - freq_a) / (code_b - code_a)
    exact = code_a + (target_frequency(cold, hot) - freq_a) / slope
    below = int(np.clip(np.floor(exact), 0, CODES - 1))
    above = int(np.clip(below + 1, 0, CODES - 1))
    margins = [worst_margin(freq_a + slope * (code - code_a), cold, hot) for code in (below, above)]
    return below if margins[0] >= margins[1] else above


def gain_code(code, gain, target=TARGET_GAIN_HZ_PER_V, degeneration=None):
    """Code whose predicted gain lies nearest the target.

    The gain is taken as inversely proportional to the whole source impedance,
    the degeneration of the code plus the input device's 1/gm.
    """
    degeneration = DEGENERATION if degeneration is None else np.asarray(degeneration)
    if gain <= 0:
        raise ValueError("gain must be positive")
    total = degeneration + SOURCE_SHARE
    predicted = gain * total[code] / total
    return int(np.argmin(np.abs(predicted - target)))


def _half_channel_deck(corner, freq_code, gain_code_value, levels, stop):
    corner.folder.mkdir(parents=True, exist_ok=True)
    return "\n".join([
        channel.parts(corner.folder),
        channel.SOLVER,
        channel.supplies(),
        channel.running(),
        channel.ring_start(["xring"]),
        channel.microphone(channel.steps(levels)),
        channel.code_sources("freq_trim", freq_code),
        channel.code_sources("gain_trim", gain_code_value),
        channel.half_channel_instance("p"),
        ".save v(phase_p0) v(ring_p) v(inp)",
        ".control",
        f"tran 1n {stop:.6g} 0 {channel.MAX_STEP:.6g}",
        "wrdata phase.txt v(phase_p0) v(ring_p) v(inp)",
        ".endc",
    ])


def _waves(corner):
    return spice.read_columns(corner.folder / "phase.txt", ["phase_p0", "ring_p", "inp"])


def _ring_edges(corner):
    time, columns = _waves(corner)
    return measure.crossings(time, columns["phase_p0"], TRIM_VDD / 2)


def measure_frequency(corner, freq_code, gain_code_value=DEFAULT_GAIN_CODE):
    name = f"trim_freq{freq_code}"
    deck = _half_channel_deck(corner, freq_code, gain_code_value, [(0.0, 0.0)], WINDOW[1])
    spice.run(corner, name, deck, vdd=TRIM_VDD, temp=TRIM_TEMP, files=["phase.txt"])
    return measure.frequency(_ring_edges(corner), *WINDOW)


def measure_gain(corner, freq_code, gain_code_value, vdd=TRIM_VDD, temp=TRIM_TEMP,
                 name=None):
    """Gain at the source, one half: the input steps up, then down, by GAIN_LEVEL.

    vdd and temp of None keep the corner's own, as the model's comparison needs.
    """
    name = name or f"trim_gain{gain_code_value}"
    # the half channel sees the P input only; a differential level of 2 x GAIN_LEVEL
    # puts +GAIN_LEVEL on inp
    levels = [(start, 2 * value) for start, value in LEVEL_STEPS]
    deck = _half_channel_deck(corner, freq_code, gain_code_value, levels, GAIN_STOP)
    spice.run(corner, name, deck, vdd=vdd, temp=temp, files=["phase.txt"])
    edges = _ring_edges(corner)
    high = measure.frequency(edges, *LEVEL_WINDOWS[0])
    low = measure.frequency(edges, *LEVEL_WINDOWS[1])
    return (low - high) / (2 * GAIN_LEVEL)


def input_level(corner, before=LEVEL_STEPS[1][0]):
    """Mean of inp over the 50 ns before the first gain step, the input's DC level."""
    time, columns = _waves(corner)
    inside = (time >= before - 50e-9) & (time <= before)
    if np.count_nonzero(inside) < 5:
        raise measure.MeasureError("too few points before the gain step")
    return float(columns["inp"][inside].mean())


def ring_supply(corner):
    """Mean ring supply over the last frequency window, the ring's rest voltage."""
    time, columns = _waves(corner)
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    if not inside.any():
        raise measure.MeasureError("no points in the frequency window")
    return float(np.trapezoid(columns["ring_p"][inside], time[inside])
                 / (time[inside][-1] - time[inside][0]))


def search(corner):
    """Both codes for this corner's process, printed as the tester logs them."""
    freq_a = measure_frequency(corner, PROBE_CODES[0])
    volts_a = ring_supply(corner)
    freq_b = measure_frequency(corner, PROBE_CODES[1])
    volts_b = ring_supply(corner)
    freq = frequency_code(PROBE_CODES[0], freq_a, PROBE_CODES[1], freq_b)
    rest_voltage = float(np.interp(freq, PROBE_CODES, (volts_a, volts_b)))
    gain = measure_gain(corner, freq, DEFAULT_GAIN_CODE)
    chosen = gain_code(DEFAULT_GAIN_CODE, gain)
    print(f"trim_probe_mhz = {freq_a / 1e6:.6g}")
    print(f"trim_probe_mhz = {freq_b / 1e6:.6g}")
    print(f"trim_target_mhz = {target_frequency() / 1e6:.6g}")
    print(f"freq_code = {freq}")
    print(f"gain_code = {chosen}")
    print(f"trim_gain_mhz_per_v = {gain / 1e6:.6g}")
    return Codes(freq, chosen, rest_voltage, gain)
