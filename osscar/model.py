"""Behavioural model of the channel: input node, transconductor, rings and quantizer."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from osscar import measure, quantizer, spectra

SOURCE_CAPACITANCE = 2e-12
CLOCK_HZ = 3e6
STAGES = quantizer.STAGES
STEPS = quantizer.STEPS
FULL_SCALE_RMS = 0.240  # differential, at the source
SMALL_RMS = 0.012
TONE_HZ = 1e3
LOW_TONE_HZ = 100.0
RECORD = 1 << 17
NOISE_RECORD = 1 << 18  # the SNR leaves out lobes, which reads 0.2 dB high at this length
LOW_RECORD = 1 << 19  # 17 periods of 100 Hz, so its harmonics' lobes stay apart
LEAD_PERIODS = 2  # tone periods simulated ahead of each record, after the settling
SETTLE_TOLERANCE = 10e-6  # volts, change of an input's mean from one period to the next
MAX_SETTLE_PERIODS = 2000
NOISE_SEED = 1
RING_FIT_DEGREE = 3
LATENCY = 2  # clk edges from the last capture to the output register, as in the RTL


class ModelError(ValueError):
    """A block's figures that the model cannot use, or a signal outside them."""


# INPUT NODE
# (Cs + Cin) dv/dt = Cs ds/dt - i(v), with i the DC current out of the node into the
# pseudo-resistor, the input gate and the settle switches.

@dataclass(frozen=True)
class InputNode:
    capacitance: float
    voltage: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        if not self.capacitance > 0:
            raise ModelError(f"input capacitance {self.capacitance} must be positive")
        if np.any(np.diff(self.voltage) <= 0) or self.voltage.shape != self.current.shape:
            raise ModelError("the node's current must be given on a rising voltage grid")

    @property
    def divider(self):
        return SOURCE_CAPACITANCE / (SOURCE_CAPACITANCE + self.capacitance)

    def rest(self):
        """Input DC level, where the node's current crosses zero."""
        below = self.current <= 0
        rising = np.nonzero(below[:-1] & ~below[1:])[0]
        falling = np.nonzero(~below[:-1] & below[1:])[0]
        if rising.size != 1 or falling.size != 0:
            raise ModelError(f"the node's current crosses zero {rising.size + falling.size} times")
        k = rising[0]
        v0, v1 = self.voltage[k], self.voltage[k + 1]
        i0, i1 = self.current[k], self.current[k + 1]
        return float(v0 - i0 * (v1 - v0) / (i1 - i0))

    def corner_hz(self):
        """High-pass corner of the source capacitance with the node's conductance at rest."""
        conductance = float(np.interp(self.rest(), self.voltage, np.gradient(self.current, self.voltage)))
        if not conductance > 0:
            raise ModelError("the node's conductance at rest must be positive")
        return conductance / (2 * math.pi * (SOURCE_CAPACITANCE + self.capacitance))

    def averaged_level(self, swing):
        """DC level at which the node's current averages to zero under a swing.

        swing is one period of the node's AC voltage. When the node's time constant
        is long against the period, this is the level that the input settles to.
        """
        def mean_current(level):
            return float(np.mean(np.interp(level + swing, self.voltage, self.current)))
        low, high = self.voltage[0] - swing.min(), self.voltage[-1] - swing.max()
        if not low < high or mean_current(low) * mean_current(high) > 0:
            raise ModelError("the swing runs past the node's swept range")
        for _ in range(60):
            middle = (low + high) / 2
            if mean_current(middle) * mean_current(low) > 0:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def follow(self, source, step, start):
        """Node voltage at each sample of the source, by linearly implicit Euler."""
        grid = self.voltage
        slope = np.gradient(self.current, grid)
        spacing = grid[1] - grid[0]
        if not np.allclose(np.diff(grid), spacing, rtol=1e-6):
            raise ModelError("the node's voltage grid must be uniform")
        current, conductance = self.current.tolist(), slope.tolist()
        total = SOURCE_CAPACITANCE + self.capacitance
        last = len(grid) - 2
        out = np.empty(len(source))
        volts = start
        previous = float(source[0])
        for k, value in enumerate(source.tolist()):
            position = (volts - grid[0]) / spacing
            index = int(position)
            if not 0 <= index <= last:
                raise ModelError(f"the input node reached {volts:.4g} V, outside its sweep")
            share = position - index
            i_now = current[index] + share * (current[index + 1] - current[index])
            g_now = conductance[index] + share * (conductance[index + 1] - conductance[index])
            volts += (SOURCE_CAPACITANCE * (value - previous) - step * i_now) / (total + step * g_now)
            previous = value
            out[k] = volts
        if not grid[0] <= volts <= grid[-1]:
            raise ModelError(f"the input node reached {volts:.4g} V, outside its sweep")
        return out


# TRANSCONDUCTOR

@dataclass(frozen=True)
class Transconductor:
    input_voltage: np.ndarray
    drain_voltage: np.ndarray
    current: np.ndarray  # [drain, input]

    def current_at(self, volts_in, volts_drain):
        """Ring current at each input level, with the drain at volts_drain."""
        volts_in = np.asarray(volts_in, dtype=float)
        volts_drain = np.broadcast_to(np.asarray(volts_drain, dtype=float), volts_in.shape)
        if np.any(volts_drain < self.drain_voltage[0]) or np.any(volts_drain > self.drain_voltage[-1]):
            raise ModelError("the ring supply runs past the drain voltages swept")
        by_drain = np.array([np.interp(volts_in, self.input_voltage, row) for row in self.current])
        out = np.empty(volts_in.shape)
        for index in np.ndindex(volts_in.shape):
            out[index] = np.interp(volts_drain[index], self.drain_voltage, by_drain[(slice(None),) + index])
        return out


# RING

@dataclass(frozen=True)
class Ring:
    current: np.ndarray
    frequency: np.ndarray
    supply: np.ndarray

    def __post_init__(self):
        if self.current.size < RING_FIT_DEGREE + 2 or np.any(np.diff(self.current) <= 0):
            raise ModelError("the ring needs more rising current levels than its fit's degree")
        if np.any(np.diff(self.frequency) <= 0):
            raise ModelError("the ring's frequency must rise with its current")

    def _fit(self):
        return np.polyfit(np.log(self.current), np.log(self.frequency), RING_FIT_DEGREE)

    def frequency_at(self, current):
        current = np.asarray(current, dtype=float)
        if np.any(current < self.current[0]) or np.any(current > self.current[-1]):
            raise ModelError("a ring current lies outside the levels simulated")
        return np.exp(np.polyval(self._fit(), np.log(current)))

    def fit_error_pct(self):
        return float(100 * np.max(np.abs(self.frequency_at(self.current) / self.frequency - 1)))

    def supply_at(self, current):
        return np.interp(current, self.current, self.supply)


def ring_current(transconductor, ring, volts_in, iterations=8):
    """Current through the ring, where the transconductor meets the ring's own supply."""
    drain = np.full(np.shape(volts_in), float(np.median(ring.supply)))
    for _ in range(iterations):
        current = transconductor.current_at(volts_in, drain)
        inside = np.clip(current, ring.current[0], ring.current[-1])
        drain = ring.supply_at(inside)
    change = transconductor.current_at(volts_in, drain) - current
    if np.max(np.abs(change)) > 1e-4 * np.max(np.abs(current)):
        raise ModelError("the ring current did not converge")
    return current


# RING FREQUENCY NOISE
# Each edge integrates the driving device's white noise current over one stage delay,
# so sigma_T^2 = N t_d (S_p / 2 I_p^2 + S_n / 2 I_n^2) and S_f = 2 f0^3 sigma_T^2 per ring.
# Flicker noise moves the ring quasi-statically: S_f = N (s_p^2 S_vp + s_n^2 S_vn), with
# s the frequency's sensitivity to one device's gate voltage and S_v its gate-referred
# flicker density.

@dataclass(frozen=True)
class EdgeNoise:
    """One stage device driving its node through the next stage's threshold."""

    current: float
    freq: np.ndarray
    output: np.ndarray  # total noise current at the node, A/rtHz
    gate_referred: np.ndarray  # the same referred to the driving gate, V/rtHz
    device: np.ndarray  # the driving device's own noise current, A/rtHz

    def __post_init__(self):
        if not self.current > 0:
            raise ModelError(f"edge current {self.current} must be positive")
        for name in ("output", "gate_referred", "device"):
            values = getattr(self, name)
            if values.shape != self.freq.shape or not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise ModelError(f"edge noise {name} must be positive and finite at every frequency")

    @property
    def transconductance(self):
        return float(np.median(self.output / self.gate_referred))

    @property
    def white(self):
        """The device's white current density, A^2/Hz, at the top of the sweep."""
        return float(self.device[-1] ** 2)

    def gate_flicker(self):
        """The device's flicker density referred to its gate, V^2/Hz."""
        return np.maximum(self.device ** 2 - self.white, 0.0) / self.transconductance ** 2


@dataclass(frozen=True)
class GateSensitivity:
    pmos: float  # Hz/V, one stage device's gate
    nmos: float


@dataclass(frozen=True)
class RingNoise:
    rest_hz: float
    white: float  # Hz^2/Hz
    freq: np.ndarray
    flicker: np.ndarray  # Hz^2/Hz

    @classmethod
    def from_stage(cls, rest_hz, pmos, nmos, sensitivity):
        stage_delay = 1 / (2 * STAGES * rest_hz)
        period_jitter = STAGES * stage_delay * (pmos.white / (2 * pmos.current ** 2)
                                                + nmos.white / (2 * nmos.current ** 2))
        white = 2 * rest_hz ** 3 * period_jitter
        if not np.array_equal(pmos.freq, nmos.freq):
            raise ModelError("both edges' noise must share one frequency grid")
        flicker = STAGES * (sensitivity.pmos ** 2 * pmos.gate_flicker()
                            + sensitivity.nmos ** 2 * nmos.gate_flicker())
        return cls(rest_hz, white, pmos.freq, flicker)

    def density(self, freq, part="both"):
        freq = np.asarray(freq, dtype=float)
        # beyond the sweep the flicker part keeps falling as 1/f
        inside = np.interp(np.log(freq), np.log(self.freq), np.log(np.maximum(self.flicker, 1e-300)))
        flicker = np.exp(inside) * np.where(freq > self.freq[-1], self.freq[-1] / freq, 1.0)
        flicker = np.where(freq < self.freq[0], np.exp(inside) * self.freq[0] / freq, flicker)
        if part == "white":
            return np.full(freq.shape, self.white)
        if part == "flicker":
            return flicker
        return self.white + flicker


# CHANNEL

@dataclass(frozen=True)
class Channel:
    node: InputNode
    transconductor: Transconductor
    ring: Ring
    ring_noise: RingNoise
    noise_freq: np.ndarray  # front end, input-referred at the differential source
    noise_density: np.ndarray

    def frequency_table(self):
        """Ring frequency at each swept input level that keeps the ring inside its levels."""
        current = ring_current(self.transconductor, self.ring, self.node.voltage)
        inside = (current >= self.ring.current[0]) & (current <= self.ring.current[-1])
        if np.count_nonzero(inside) < 10:
            raise ModelError("too few input levels keep the ring inside its simulated currents")
        volts = self.node.voltage[inside]
        return volts, self.ring.frequency_at(current[inside])

    def frequency(self, volts_in, table=None):
        volts, freq = table or self.frequency_table()
        volts_in = np.asarray(volts_in, dtype=float)
        if np.any(volts_in < volts[0]) or np.any(volts_in > volts[-1]):
            raise ModelError("an input level drives the ring outside its simulated currents")
        return np.interp(volts_in, volts, freq)

    def gain(self, level, rest=None):
        """Oscillator gain per input at the source, Hz/V, from steps of +-level there."""
        rest = self.node.rest() if rest is None else rest
        step = self.node.divider * level
        high, low = self.frequency([rest + step, rest - step])
        return (low - high) / (2 * level)


def synthesised_noise(density, samples, rate, generator):
    """A real sequence whose one-sided spectrum is density(f)**2 (unit^2/Hz)."""
    freq = np.fft.rfftfreq(samples, 1 / rate)
    freq[0] = freq[1]
    scale = np.sqrt(density(freq) ** 2 * samples * rate / 2)
    spectrum = scale * (generator.standard_normal(freq.size) + 1j * generator.standard_normal(freq.size))
    spectrum /= math.sqrt(2)
    spectrum[0] = 0
    return np.fft.irfft(spectrum, n=samples)


def front_end_density(channel):
    def density(freq):
        return np.interp(np.log(freq), np.log(channel.noise_freq), channel.noise_density)
    return density


def settled_level(node, amplitude, tone_hz, step, tolerance=SETTLE_TOLERANCE):
    """Input level at the start of a tone period once the node's mean has settled.

    The pseudo-resistor rectifies a large swing, and its time constant with the
    node is near a period of 1 kHz, so the tone alone is run period by period from
    the level where the node's current averages to zero, until the period's mean
    moves by less than tolerance. Returns the level and the number of periods.
    """
    period = int(round(1 / (tone_hz * step)))
    tone = amplitude * np.sin(2 * np.pi * np.arange(period + 1) / period)
    level = node.averaged_level(node.divider * tone[:-1])
    previous = None
    for count in range(1, MAX_SETTLE_PERIODS + 1):
        volts = node.follow(tone, step, level)
        mean = float(volts[:-1].mean())
        level = float(volts[-1])
        if previous is not None and abs(mean - previous) < tolerance:
            return level, count
        previous = mean
    raise ModelError(f"the input's mean still moved after {MAX_SETTLE_PERIODS} periods")


def simulate(channel, amplitude, tone_hz, samples, noise, seed=NOISE_SEED, table=None):
    """Output words for a differential sine at the source, once the inputs have settled.

    Returns the words and, for each input, its settled mean against its rest level
    and the periods that the settling took.
    """
    table = table or channel.frequency_table()
    step = 1 / CLOCK_HZ
    lead = int(round(LEAD_PERIODS * CLOCK_HZ / tone_hz))
    total = lead + samples + 8
    time = np.arange(total) * step
    differential = amplitude * np.sin(2 * np.pi * tone_hz * time)
    generator = np.random.default_rng(seed)
    if noise:
        differential = differential + synthesised_noise(front_end_density(channel), total,
                                                        CLOCK_HZ, generator)
    frequency = {}
    settling = []
    for ring, sign in (("p", 1), ("n", -1)):
        start, periods = settled_level(channel.node, sign * amplitude / 2, tone_hz, step)
        volts = channel.node.follow(sign * differential / 2, step, start)
        settling.append((float(volts[:lead].mean() - channel.node.rest()), periods))
        frequency[ring] = channel.frequency(volts, table)
        if noise:
            frequency[ring] = frequency[ring] + synthesised_noise(
                lambda f: np.sqrt(channel.ring_noise.density(f)), total, CLOCK_HZ, generator)
    phase = {ring: np.concatenate([[0.0], np.cumsum((f[1:] + f[:-1]) / 2 * step)])
             for ring, f in frequency.items()}
    edges, words = quantize(phase["p"], phase["n"])
    error = quantization_error(edges, words, phase["p"], phase["n"])
    keep = (edges >= lead) & (edges < lead + samples)
    if np.count_nonzero(keep) != samples:
        raise ModelError("the quantizer gave too few words for the record")
    return Record(words[keep], error[keep], settling)


@dataclass(frozen=True)
class Record:
    words: np.ndarray
    error: np.ndarray  # word less the unquantized count over the same interval, in steps
    settling: list  # (settled mean less rest, periods) for each input


def quantize(phase_p, phase_n):
    """Normal-mode words of the bit-exact quantizer and the clk edge of each."""
    model = quantizer.Quantizer()
    model.step(quantizer.Inputs(0, 1, 0, 0, 0.0, 0.0))
    edges, words = [], []
    for edge, (p, n) in enumerate(zip(phase_p.tolist(), phase_n.tolist())):
        out = model.step(quantizer.Inputs(1, 1, 0, 0, p, n))
        if out.valid:
            edges.append(edge)
            words.append(quantizer.to_signed(out.data))
        elif words:
            raise ModelError("valid fell during a normal-mode record")
    return np.array(edges), np.array(words)


def quantization_error(edges, words, phase_p, phase_n, latency=LATENCY):
    """Each word less the unquantized count x_n - x_p over the interval that it covers.

    A word registered on clk edge k counts the phase from the capture on edge
    k - latency - 1 to the one on edge k - latency. Two rings' quantization can move
    a word by less than two steps, so a larger error means a misaligned record.
    """
    steps = STEPS * np.diff(np.asarray(phase_n) - np.asarray(phase_p))
    index = np.asarray(edges) - latency - 1
    if index.size == 0 or index.min() < 0:
        raise ModelError("a word covers captures before the record")
    error = np.asarray(words) - steps[index]
    if np.max(np.abs(error)) >= 2:
        raise ModelError("a word lies two steps or more from the ring phases")
    return error


def code_per_volt(gain):
    """Output codes for one volt of differential input at the source."""
    return STEPS * gain / CLOCK_HZ


def full_scale_power(gain):
    amplitude = code_per_volt(gain) * FULL_SCALE_RMS * math.sqrt(2)
    return amplitude ** 2 / 2


def write_spectrum(path, freq, power, reference, title):
    with open(path, "w") as handle:
        handle.write(f"# {title}\n# frequency_hz power_dbfs (generated by benches/model.py)\n")
        for f, p in zip(freq, power):
            handle.write(f"{f:.9g} {10 * math.log10(max(p, 1e-30) / reference):.4f}\n")


def a_weighted_noise(density, low=20.0, high=20e3):
    grid = np.geomspace(10.0, 100e3, 400)
    return measure.a_weighted_rms(grid, density(grid), low, high)


def report(channel, transistor_gain, gain_input, level, folder):
    """Every figure of the model, and its two output spectra written to folder."""
    folder = Path(folder)
    table = channel.frequency_table()
    rest = channel.node.rest()
    gain_rest = channel.gain(level, rest)
    model_gain = channel.gain(level, gain_input)
    figures = {
        "input_capacitance_ff": channel.node.capacitance * 1e15,
        "input_rest_v": rest,
        "input_corner_hz": channel.node.corner_hz(),
        "rest_mhz": float(channel.frequency([rest], table)[0]) / 1e6,
        "ring_fit_error_pct": channel.ring.fit_error_pct(),
        "gain_mhz_per_v": model_gain / 1e6,
        "transistor_gain_mhz_per_v": transistor_gain / 1e6,
        "gain_error_pct": spectra.gain_error_pct(model_gain, transistor_gain),
    }

    # NOISE AT THE SOURCE
    front = measure.a_weighted_rms(channel.noise_freq, channel.noise_density)
    per_volt = 1 / gain_rest
    ring_parts = {}
    for part in ("white", "flicker"):
        ring_parts[part] = a_weighted_noise(
            lambda f, part=part: np.sqrt(2 * channel.ring_noise.density(f, part)) * per_volt)
    ring_total = math.hypot(ring_parts["white"], ring_parts["flicker"])

    # The 12 mV record carries every noise source, which dithers the quantizer as in
    # operation; its quantization error is taken apart exactly, word by word.
    small = simulate(channel, SMALL_RMS * math.sqrt(2), TONE_HZ, NOISE_RECORD, noise=True,
                     table=table)
    freq, power = spectra.spectrum(small.error, CLOCK_HZ)
    quantization = spectra.a_weighted_rms_of_bins(freq, power) / code_per_volt(gain_rest)
    total = math.sqrt(front ** 2 + ring_total ** 2 + quantization ** 2)
    figures.update({
        "front_end_uvrms": front * 1e6,
        "ring_white_uvrms": ring_parts["white"] * 1e6,
        "ring_flicker_uvrms": ring_parts["flicker"] * 1e6,
        "ring_noise_uvrms": ring_total * 1e6,
        "quantization_uvrms": quantization * 1e6,
        "total_noise_uvrms": total * 1e6,
    })

    # SNR AT 12 MVRMS
    freq, power = spectra.spectrum(small.words, CLOCK_HZ)
    figures["snr_12mv_db"] = spectra.a_weighted_snr_db(freq, power, TONE_HZ)
    reference = full_scale_power(gain_rest)
    write_spectrum(folder / "spectrum_12mv.txt", freq, power, reference,
                   "model output, 12 mVrms differential at 1 kHz, every noise source")

    # THD AT FULL SCALE
    full = simulate(channel, FULL_SCALE_RMS * math.sqrt(2), TONE_HZ, RECORD, noise=True,
                    table=table)
    freq, power = spectra.spectrum(full.words, CLOCK_HZ)
    figures["thd_pct"] = spectra.thd_pct(freq, power, TONE_HZ)
    write_spectrum(folder / "spectrum_full_scale.txt", freq, power, reference,
                   "model output, 240 mVrms differential at 1 kHz, every noise source")
    low = simulate(channel, FULL_SCALE_RMS * math.sqrt(2), LOW_TONE_HZ, LOW_RECORD,
                   noise=False, table=table)
    freq, power = spectra.spectrum(low.words, CLOCK_HZ)
    figures["thd_100hz_pct"] = spectra.thd_pct(freq, power, LOW_TONE_HZ)
    figures["input_shift_mv"] = max(shift for shift, _ in full.settling) * 1e3
    figures["input_shift_100hz_mv"] = max(shift for shift, _ in low.settling) * 1e3
    figures["settle_periods"] = max(periods for _, periods in full.settling + low.settling)
    return figures


# SUPPLY RIPPLE
# The front end's transfer from the board supply to the rings' difference is referred
# to the source by its differential signal transfer, both from .ac runs over frequency.

RIPPLE_PP = 0.1  # volts on the board supply
RIPPLE_HZ = 217.0  # GSM burst rate
AUDIO_LOW = 20.0
AUDIO_HIGH = 20e3
LIMIT_POINTS = 2000


@dataclass(frozen=True)
class SupplyTransfer:
    freq: np.ndarray
    ripple: np.ndarray  # complex, i(ring_n) - i(ring_p) per volt of board supply
    signal: np.ndarray  # complex, the same per volt of differential input at the source

    def __post_init__(self):
        if self.freq.ndim != 1 or self.freq.size < 2 or np.any(np.diff(self.freq) <= 0):
            raise ModelError("the supply transfer needs a rising frequency sweep")
        for name in ("ripple", "signal"):
            values = getattr(self, name)
            if values.shape != self.freq.shape or not np.all(np.isfinite(values)):
                raise ModelError(f"the supply transfer's {name} must be finite at every frequency")
        if np.any(self.signal == 0):
            raise ModelError("the differential signal transfer must not vanish")

    def referred(self, freq):
        """Ripple at the source, in volts per volt of board supply.

        Real and imaginary parts are interpolated on log frequency apart, so a
        null in the difference between the halves is not smoothed away.
        """
        freq = np.asarray(freq, dtype=float)
        if np.any(freq < self.freq[0]) or np.any(freq > self.freq[-1]):
            raise ModelError("a ripple frequency lies outside the supply transfer's sweep")
        scale = np.log(self.freq)

        def at(values):
            return (np.interp(np.log(freq), scale, values.real)
                    + 1j * np.interp(np.log(freq), scale, values.imag))
        return np.abs(at(self.ripple) / at(self.signal))


def square_ripple_rms(transfer, peak_to_peak=RIPPLE_PP, hz=RIPPLE_HZ,
                      low=AUDIO_LOW, high=AUDIO_HIGH):
    """A-weighted level at the source of a square wave on the board supply.

    A square wave of peak_to_peak carries 2 peak_to_peak / (pi k) at each odd
    harmonic k. Harmonics inside low..high count.
    """
    orders = np.arange(1, int(high // hz) + 1, 2)
    harmonics = orders * hz
    inside = harmonics >= low
    if not np.any(inside):
        raise ModelError(f"a {hz} Hz square wave has no harmonic from {low} to {high} Hz")
    orders, harmonics = orders[inside], harmonics[inside]
    amplitude = 2 * peak_to_peak / (math.pi * orders)
    level = amplitude * transfer.referred(harmonics) * measure.a_weighting(harmonics)
    return math.sqrt(float(np.sum(level ** 2)) / 2)


def ripple_limit(transfer, noise_rms, low=AUDIO_LOW, high=AUDIO_HIGH, points=LIMIT_POINTS):
    """Largest sine on the board supply, peak to peak, that stays under noise_rms.

    The sine's A-weighted level at the source must stay under the front end's
    A-weighted noise at every frequency from low to high. Returns the limit and
    the frequency that sets it.
    """
    if not noise_rms > 0:
        raise ModelError(f"the noise level {noise_rms} must be positive")
    grid = np.geomspace(low, high, points)
    per_volt = transfer.referred(grid) * measure.a_weighting(grid) / (2 * math.sqrt(2))
    worst = int(np.argmax(per_volt))
    if not per_volt[worst] > 0:
        raise ModelError("no ripple reaches the source")
    return noise_rms / float(per_volt[worst]), float(grid[worst])


def supply_figures(transfers, noise_rms):
    """The worst of the mismatch samples for the square wave and for the sine limit.

    transfers maps each sample's seed to its SupplyTransfer.
    """
    if not transfers:
        raise ModelError("the supply figures need at least one mismatch sample")
    levels = {seed: square_ripple_rms(transfer) for seed, transfer in transfers.items()}
    limits = {seed: ripple_limit(transfer, noise_rms) for seed, transfer in transfers.items()}
    level_seed = max(levels, key=levels.get)
    limit_seed = min(limits, key=lambda seed: limits[seed][0])
    return {
        "supply_ripple_uvrms": levels[level_seed] * 1e6,
        "supply_ripple_seed": level_seed,
        "ripple_limit_mvpp": limits[limit_seed][0] * 1e3,
        "ripple_limit_hz": limits[limit_seed][1],
        "ripple_limit_seed": limit_seed,
    }
