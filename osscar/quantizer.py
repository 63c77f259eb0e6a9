import math
from dataclasses import dataclass, field

STAGES = 11
STEPS = 2 * STAGES
COUNTER_MODULUS = 128
PHASE_MODULUS = STEPS * COUNTER_MODULUS
COUNT_MAX = 511
WORD_MAX = 511
TEST_PERIODS = 16
DATA_BITS = 13


# EDGE ORDER
# Edge j of a ring cycle drives phase edge_phase(j) to edge_level(j), and edge 0 is
# phase 0 rising. Each node is the inverse of the one before it, one stage delay later.

def edge_phase(j):
    return j % STAGES


def edge_level(j):
    return int(j % 2 == 0)


EDGE_ORDER = tuple((edge_phase(j), edge_level(j)) for j in range(STEPS))


def state_pattern(s):
    """Phase levels after edge s, bit k for phase k."""
    pattern = 0
    for i in range(1, STEPS + 1):
        phase, level = EDGE_ORDER[(s + i) % STEPS]
        pattern = (pattern & ~(1 << phase)) | (level << phase)
    return pattern


STATE_PATTERNS = tuple(state_pattern(s) for s in range(STEPS))


# INPUT CHECKS

def pack_phases(levels):
    """Pack a sequence of 11 phase levels (index k is phase k) into an integer."""
    levels = list(levels)
    if len(levels) != STAGES:
        raise ValueError(f"expected {STAGES} phase levels, got {len(levels)}")
    pattern = 0
    for k, level in enumerate(levels):
        if level not in (0, 1):
            raise ValueError(f"phase {k} level {level!r} is not 0 or 1")
        pattern |= int(level) << k
    return pattern


def _pattern(value):
    if isinstance(value, int) and not isinstance(value, bool):
        if not 0 <= value < 1 << STAGES:
            raise ValueError(f"pattern {value} outside {STAGES} bits")
        return value
    return pack_phases(value)


def _finite(phase):
    phase = float(phase)
    if not math.isfinite(phase):
        raise ValueError(f"ring phase {phase} is not finite")
    return phase


def _counter(value):
    if not (isinstance(value, int) and 0 <= value < COUNTER_MODULUS):
        raise ValueError(f"counter value {value!r} outside 0..{COUNTER_MODULUS - 1}")
    return value


# EQUATIONS

def fine_state(pattern):
    """Nearest of the 22 states to a captured pattern, the earliest on a tie."""
    pattern = _pattern(pattern)
    distances = [bin(pattern ^ state).count("1") for state in STATE_PATTERNS]
    return distances.index(min(distances))


def capture(phase):
    """Captured pattern and counters A and B of a ring at a phase in cycles.

    Phase 0 rises at every whole cycle and the 22 edges are evenly spaced, so
    counter A reads floor(phase) and counter B floor(phase - 1/2), modulo 128.
    """
    phase = _finite(phase)
    step = math.floor(phase * STEPS)
    pattern = STATE_PATTERNS[step % STEPS]
    counter_a = math.floor(phase) % COUNTER_MODULUS
    counter_b = math.floor(phase - 0.5) % COUNTER_MODULUS
    return pattern, counter_a, counter_b


def coarse_count(s, counter_a, counter_b):
    if not (isinstance(s, int) and 0 <= s < STEPS):
        raise ValueError(f"fine state {s!r} outside 0..{STEPS - 1}")
    counter_a, counter_b = _counter(counter_a), _counter(counter_b)
    if s <= 5:
        return (counter_b + 1) % COUNTER_MODULUS
    if s <= 16:
        return counter_a
    return counter_b


def ring_phase(coarse, s):
    return (STEPS * coarse + s) % PHASE_MODULUS


def ring_count(phase, previous):
    """Phase advance between two captures, saturated at 511."""
    return min((phase - previous) % PHASE_MODULUS, COUNT_MAX)


def output_word(count_n, count_p):
    """x_n - x_p as 10-bit two's complement, saturated at +-511."""
    return max(-WORD_MAX, min(WORD_MAX, count_n - count_p))


def to_unsigned(word, bits=DATA_BITS):
    return word & ((1 << bits) - 1)


def to_signed(value, bits=DATA_BITS):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def test_sums(counts):
    """Sums of consecutive blocks of 16 counts, incomplete block dropped."""
    counts = list(counts)
    return [sum(counts[i:i + TEST_PERIODS])
            for i in range(0, len(counts) - TEST_PERIODS + 1, TEST_PERIODS)]


def decode(phase):
    """Fine state, coarse count and ring phase from a continuous phase in cycles."""
    pattern, counter_a, counter_b = capture(phase)
    s = fine_state(pattern)
    coarse = coarse_count(s, counter_a, counter_b)
    return s, coarse, ring_phase(coarse, s)


@dataclass
class Trajectory:
    """Per-sample results for one ring."""

    fine: list = field(default_factory=list)
    coarse: list = field(default_factory=list)
    phase: list = field(default_factory=list)
    counts: list = field(default_factory=list)


def quantize_ring(phases):
    """Decode a ring's phases at successive clk edges; counts start at the second edge."""
    result = Trajectory()
    for value in phases:
        s, coarse, phase = decode(value)
        if result.phase:
            result.counts.append(ring_count(phase, result.phase[-1]))
        result.fine.append(s)
        result.coarse.append(coarse)
        result.phase.append(phase)
    return result


def quantize(phases_p, phases_n):
    """Both rings, the output words and the test-mode sums of each ring."""
    phases_p, phases_n = list(phases_p), list(phases_n)
    if len(phases_p) != len(phases_n):
        raise ValueError("the two rings need the same number of samples")
    ring_p, ring_n = quantize_ring(phases_p), quantize_ring(phases_n)
    words = [output_word(x_n, x_p) for x_n, x_p in zip(ring_n.counts, ring_p.counts)]
    return {
        "p": ring_p,
        "n": ring_n,
        "words": words,
        "test_sums_p": test_sums(ring_p.counts),
        "test_sums_n": test_sums(ring_n.counts),
    }


# EDGE TIMES

def phase_at(edge_times, time):
    """Phase in cycles just before time, from a ring's sorted edge times.

    The first edge is phase 0 rising, and the ring rests in state 21 before it.
    The phase is placed mid-step, so floor() returns the step.
    """
    time = _finite(time)
    edges = _count_before(edge_times, time)
    return (edges - 0.5) / STEPS


def _count_before(edge_times, time):
    low, high = 0, len(edge_times)
    while low < high:
        middle = (low + high) // 2
        if edge_times[middle] < time:
            low = middle + 1
        else:
            high = middle
    return low


# CYCLE MODEL

@dataclass
class Inputs:
    """Pins as the clk rising edge samples them."""

    rst_n: int
    en: int
    test_mode: int
    ring_select: int
    phase_p: float
    phase_n: float


@dataclass
class Outputs:
    settle: int
    data: int
    valid: int


class Quantizer:
    """The RTL's clk-domain registers, stepped once per clk rising edge.

    rst_n is taken as held over the whole clk period before the edge. The ring
    counters are taken as running, so their offset after reset cancels in every
    count.
    """

    def __init__(self):
        self.reset()
        self.reset_sync = [0, 0]

    def reset(self):
        self.enable_shift = [0, 0, 0]
        self.settle = 1
        self.test_shift = [0, 0]
        self.select_shift = [0, 0]
        self.test_last = 0
        self.select_last = 0
        self.live = [0, 0]
        self.slot = 0
        self.partial_sum = 0
        self.data = 0
        self.valid = 0
        self.capture = {"p": (0, 0, 0), "n": (0, 0, 0)}
        self.sync = {"p": (0, 0, 0), "n": (0, 0, 0)}
        self.previous = {"p": 0, "n": 0}

    def outputs(self):
        return Outputs(self.settle, self.data, self.valid)

    def _ring(self, ring):
        pattern, counter_a, counter_b = self.sync[ring]
        s = fine_state(pattern)
        phase = ring_phase(coarse_count(s, counter_a, counter_b), s)
        return phase, ring_count(phase, self.previous[ring])

    def step(self, pins):
        if not pins.rst_n:
            self.reset()
            self.reset_sync = [0, 0]
            return self.outputs()

        reset_n = self.reset_sync[1]
        self.reset_sync = [1, self.reset_sync[0]]
        if not reset_n:
            return self.outputs()

        phases = {"p": _finite(pins.phase_p), "n": _finite(pins.phase_n)}
        ring_now = {ring: self._ring(ring) for ring in ("p", "n")}
        count_p, count_n = ring_now["p"][1], ring_now["n"][1]
        mode_changed = (self.test_shift[1] != self.test_last
                        or self.select_shift[1] != self.select_last)
        count_selected = count_n if self.select_shift[1] else count_p
        test_sum = self.partial_sum + count_selected

        # OUTPUT WORD AND TEST SUM
        if not self.live[1] or mode_changed:
            self.slot, self.partial_sum, self.valid = 0, 0, 0
        else:
            last_slot = self.slot == TEST_PERIODS - 1
            if not self.test_shift[1]:
                self.data = to_unsigned(output_word(count_n, count_p))
                self.valid = 1
            elif last_slot:
                self.data = test_sum
                self.valid = 1
            else:
                self.valid = 0
            self.partial_sum = 0 if last_slot else test_sum
            self.slot = (self.slot + 1) % TEST_PERIODS

        # PIPELINE
        self.live = [int(not self.settle), self.live[0]]
        for ring in ("p", "n"):
            self.previous[ring] = ring_now[ring][0]
            self.sync[ring] = self.capture[ring]
            self.capture[ring] = capture(phases[ring])

        # CONTROL
        self.settle = int(not (self.enable_shift[1] and self.enable_shift[2]))
        self.enable_shift = [int(pins.en), self.enable_shift[0], self.enable_shift[1]]
        self.test_last, self.select_last = self.test_shift[1], self.select_shift[1]
        self.test_shift = [int(pins.test_mode), self.test_shift[0]]
        self.select_shift = [int(pins.ring_select), self.select_shift[0]]
        return self.outputs()
