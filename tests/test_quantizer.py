import math

import pytest

from osscar import quantizer as q

CLOCK = 3e6


def phases(frequency, samples, start=0.0):
    return [start + frequency * k / CLOCK for k in range(samples)]


def held(phase, samples):
    return [phase] * samples


# EDGE ORDER

def test_states_step_one_phase_at_a_time():
    for s in range(q.STEPS):
        change = q.STATE_PATTERNS[s] ^ q.STATE_PATTERNS[(s + 1) % q.STEPS]
        assert bin(change).count("1") == 1
    assert len(set(q.STATE_PATTERNS)) == q.STEPS


def test_state_zero_follows_phase_zero_rising():
    assert q.STATE_PATTERNS[0] & 1 == 1
    assert q.STATE_PATTERNS[q.STEPS - 1] & 1 == 0
    assert q.STATE_PATTERNS[0] ^ q.STATE_PATTERNS[q.STEPS - 1] == 1


# KNOWN ANSWERS

@pytest.mark.parametrize("start", [0.0, 0.013, 0.5, 0.977, 3.3])
def test_ring_at_30_mhz_counts_220(start):
    ring = q.quantize_ring(phases(30e6, 20, start))
    assert ring.counts == [220] * 19


def test_equal_rings_give_zero_and_test_sums_of_3520():
    result = q.quantize(phases(30e6, 33, 0.2), phases(30e6, 33, 0.7))
    assert result["words"] == [0] * 32
    assert result["test_sums_p"] == [3520, 3520]
    assert 3520 * CLOCK / 352 == pytest.approx(30e6)


def test_fractional_counts_average_to_the_frequency():
    ring = q.quantize_ring(phases(31e6, 301, 0.1))
    assert set(ring.counts) <= {227, 228}
    assert sum(ring.counts) / len(ring.counts) == pytest.approx(22 * 31e6 / CLOCK, abs=0.01)


def test_lower_p_frequency_gives_a_positive_word():
    # A positive differential input lowers the P ring's frequency.
    ring_p = phases(30e6, 10) + [phases(30e6, 10)[-1] + 27e6 * k / CLOCK for k in range(1, 11)]
    ring_n = phases(30e6, 20, 0.4)
    words = q.quantize(ring_p, ring_n)["words"]
    assert words[:9] == [0] * 9
    assert words[9:] == [22] * 10


def test_lower_n_frequency_gives_a_negative_word():
    ring_p = phases(30e6, 20, 0.4)
    ring_n = phases(30e6, 10) + [phases(30e6, 10)[-1] + 27e6 * k / CLOCK for k in range(1, 11)]
    assert q.quantize(ring_p, ring_n)["words"][9:] == [-22] * 10


# COUNTER WRAP

def test_counts_hold_across_the_counter_wrap():
    trajectory = phases(30e6, 40, 120.0)
    ring = q.quantize_ring(trajectory)
    assert ring.counts == [220] * 39
    wraps = [k for k in range(1, 40) if ring.coarse[k] < ring.coarse[k - 1]]
    assert wraps, "the trajectory must pass 128 cycles"
    assert all(0 <= phase < q.PHASE_MODULUS for phase in ring.phase)


def test_ring_count_wraps_modulo_2816():
    assert q.ring_count(5, 2810) == 11
    assert q.ring_count(2810, 5) == q.COUNT_MAX
    assert q.ring_phase(127, 21) == 2815
    assert q.ring_phase(q.coarse_count(3, 0, 127), 3) == 3


# SATURATION

def test_count_saturates_at_511():
    assert q.quantize_ring(phases(80e6, 5)).counts == [511] * 4
    assert q.quantize_ring(phases(69.7e6, 5)).counts[0] == 511
    assert q.quantize_ring(phases(69.6e6, 5, 0.01)).counts[0] == 510


def test_word_saturates_at_both_ends():
    assert q.quantize(held(0.3, 4), phases(80e6, 4))["words"] == [511] * 3
    assert q.quantize(phases(80e6, 4), held(0.3, 4))["words"] == [-511] * 3
    assert q.output_word(600, 0) == 511
    assert q.output_word(0, 600) == -511


def test_full_test_sum_fits_13_bits():
    assert q.test_sums([511] * 16) == [8176]
    assert 8176 < 1 << q.DATA_BITS
    assert q.test_sums([220] * 31) == [3520]


def test_word_is_sign_extended_to_13_bits():
    assert q.to_unsigned(-511) == 0b1111000000001
    assert q.to_signed(q.to_unsigned(-511)) == -511
    assert q.to_signed(q.to_unsigned(511)) == 511


# PATTERNS OUTSIDE THE SEQUENCE

def distance(a, b):
    return bin(a ^ b).count("1")


def test_single_bit_error_maps_back_to_its_state():
    for s, pattern in enumerate(q.STATE_PATTERNS):
        for bit in range(q.STAGES):
            corrupted = pattern ^ (1 << bit)
            near = [t for t, state in enumerate(q.STATE_PATTERNS) if distance(corrupted, state) <= 1]
            if near == [s]:
                assert q.fine_state(corrupted) == s


def test_every_pattern_takes_a_nearest_state():
    for pattern in range(1 << q.STAGES):
        nearest = min(distance(pattern, state) for state in q.STATE_PATTERNS)
        assert distance(pattern, q.STATE_PATTERNS[q.fine_state(pattern)]) == nearest


def test_swapped_edges_take_the_earlier_of_two_equal_states():
    # Edges 8 and 9 captured in the wrong order sit one bit from states 7 and 9.
    phase_of_edge_9 = q.EDGE_ORDER[9][0]
    pattern = q.STATE_PATTERNS[7] ^ (1 << phase_of_edge_9)
    assert q.fine_state(pattern) == 7


def test_phase_levels_are_read_bit_k_for_phase_k():
    levels = [(q.STATE_PATTERNS[4] >> k) & 1 for k in range(q.STAGES)]
    assert q.fine_state(levels) == 4


# CAPTURE WINDOWS

@pytest.mark.parametrize("lag", [-5.0, -2.5, 0.0, 3.0, 5.99])
def test_coarse_count_holds_with_counter_lag(lag):
    for step in range(3 * q.STEPS):
        phase = (step + 0.5) / q.STEPS + 40
        pattern, _, _ = q.capture(phase)
        _, counter_a, counter_b = q.capture(phase - lag / q.STEPS)
        s = q.fine_state(pattern)
        assert q.coarse_count(s, counter_a, counter_b) == math.floor(phase) % 128


def test_coarse_count_breaks_beyond_the_windows():
    late = 40 + 6.5 / q.STEPS
    _, counter_a, counter_b = q.capture(late - 7.0 / q.STEPS)
    assert q.coarse_count(q.fine_state(q.capture(late)[0]), counter_a, counter_b) == 39
    early = 40 + 16.5 / q.STEPS
    _, counter_a, counter_b = q.capture(early + 5.6 / q.STEPS)
    assert q.coarse_count(q.fine_state(q.capture(early)[0]), counter_a, counter_b) == 41


# EDGE TIMES

def test_phase_from_edge_times():
    edges = [100 + 10 * j for j in range(44)]
    assert q.phase_at(edges, 50) == pytest.approx(-0.5 / 22)
    assert q.decode(q.phase_at(edges, 101))[0] == 0
    assert q.decode(q.phase_at(edges, 100 + 10 * 23 + 5))[0] == 1
    assert q.decode(q.phase_at(edges, 100 + 10 * 23 + 5))[2] == 23


# CYCLE MODEL

def run_cycles(edges, en=1, test_mode=0, ring_select=0, frequency_p=30e6, frequency_n=33e6):
    model = q.Quantizer()
    outputs = []
    for k in range(edges):
        pins = q.Inputs(int(k >= 1), en, test_mode, ring_select,
                        frequency_p * k / CLOCK + 0.1, frequency_n * k / CLOCK + 0.2)
        outputs.append(model.step(pins))
    return outputs


def test_settle_falls_on_the_fourth_edge_after_reset_release():
    outputs = run_cycles(12)
    # Edge 0 holds reset, edges 1 and 2 release it, edges 3 to 6 run with en high.
    assert [o.settle for o in outputs] == [1] * 6 + [0] * 6
    assert [o.valid for o in outputs] == [0] * 9 + [1] * 3
    assert q.to_signed(outputs[9].data) == 22


def test_test_mode_sums_16_periods_of_the_selected_ring():
    outputs = run_cycles(60, test_mode=1, ring_select=1)
    strobes = [k for k, o in enumerate(outputs) if o.valid]
    assert strobes == [24, 40, 56]
    assert all(outputs[k].data == 16 * 242 for k in strobes)
    outputs = run_cycles(60, test_mode=1, ring_select=0)
    assert all(outputs[k].data == 16 * 220 for k in strobes)


def test_settle_stays_high_with_en_low():
    outputs = run_cycles(20, en=0)
    assert all(o.settle == 1 and o.valid == 0 for o in outputs)


# GARBLED INPUTS

@pytest.mark.parametrize("levels", [[0] * 10, [0] * 12, [0] * 10 + [2], []])
def test_wrong_phase_vector_raises(levels):
    with pytest.raises(ValueError):
        q.fine_state(levels)


def test_pattern_outside_11_bits_raises():
    with pytest.raises(ValueError):
        q.fine_state(1 << 11)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_phase_raises(value):
    with pytest.raises(ValueError):
        q.capture(value)
    with pytest.raises(ValueError):
        q.quantize_ring([0.0, 10.0, value, 30.0])
    with pytest.raises(ValueError):
        q.phase_at([1, 2, 3], value)


def test_rings_of_unequal_length_raise():
    with pytest.raises(ValueError):
        q.quantize(phases(30e6, 5), phases(30e6, 4))


def test_counter_out_of_range_raises():
    with pytest.raises(ValueError):
        q.coarse_count(3, 128, 0)
    with pytest.raises(ValueError):
        q.coarse_count(22, 0, 0)
