import pytest

from osscar import quantizer as q

EDGES = 100
CHANGE = 40  # first edge that samples the new pin level
PERIODS = q.TEST_PERIODS


def trajectory(segments, start):
    """Ring phase in cycles at each clk edge.

    segments holds (first interval, cycles per clk period), and interval k runs
    from edge k to edge k + 1.
    """
    phases = [start]
    for interval in range(EDGES - 1):
        cycles = [rate for first, rate in segments if first <= interval][-1]
        phases.append(phases[-1] + cycles)
    return phases


def run(phases_p, phases_n, en=None, test_mode=None, ring_select=None):
    en = en or (lambda k: 1)
    test_mode = test_mode or (lambda k: 0)
    ring_select = ring_select or (lambda k: 0)
    model = q.Quantizer()
    outputs = []
    for k in range(EDGES):
        pins = q.Inputs(int(k >= 1), en(k), test_mode(k), ring_select(k), phases_p[k], phases_n[k])
        outputs.append(model.step(pins))
    return outputs


def counts(phases):
    """Count of each capture interval, index k for edge k to edge k + 1."""
    return q.quantize_ring(phases).counts


def strobes(outputs, first, last):
    return [k for k in range(first, last) if outputs[k].valid]


# STEADY RINGS
# 9, 10, 11 and 12 cycles a period are 27, 30, 33 and 36 MHz, which count 198, 220, 242
# and 264. The selected ring steps its frequency at the change and again 16 periods later,
# so a sum one interval early or late differs from the right one by 22 steps or more.

P_STEADY = trajectory([(0, 10)], 0.1)
N_STEADY = trajectory([(0, 11)], 0.2)
N_STEPPED = trajectory([(0, 9), (CHANGE, 11), (CHANGE + PERIODS, 12)], 0.2)
P_STEPPED = trajectory([(0, 9), (CHANGE, 10), (CHANGE + PERIODS, 12)], 0.1)


def test_stepped_rings_count_as_intended():
    assert counts(P_STEADY) == [220] * (EDGES - 1)
    assert counts(N_STEADY) == [242] * (EDGES - 1)
    steps = counts(N_STEPPED)
    assert steps[CHANGE - 1] == 198
    assert steps[CHANGE:CHANGE + PERIODS] == [242] * PERIODS
    assert steps[CHANGE + PERIODS] == 264


# TEST MODE RISING

def test_test_mode_rising_keeps_two_words_then_drops_sixteen():
    outputs = run(P_STEPPED, N_STEADY, test_mode=lambda k: int(k >= CHANGE))

    # Normal words until edge k + 1, each from the interval three to two edges back.
    assert strobes(outputs, 20, CHANGE + 2) == list(range(20, CHANGE + 2))
    assert q.to_signed(outputs[CHANGE + 1].data) == 242 - 198
    assert strobes(outputs, CHANGE + 2, CHANGE + 18) == []
    assert outputs[CHANGE + 18].valid == 1

    first_sum = outputs[CHANGE + 18].data
    assert first_sum == sum(counts(P_STEPPED)[CHANGE:CHANGE + PERIODS]) == 16 * 220
    assert strobes(outputs, CHANGE + 19, EDGES) == [CHANGE + 34, CHANGE + 50]


def test_first_sum_is_told_from_a_normal_word_by_value():
    outputs = run(P_STEADY, N_STEADY, test_mode=lambda k: int(k >= CHANGE))
    assert q.to_signed(outputs[CHANGE + 1].data) == 22
    assert outputs[CHANGE + 18].data == 16 * 220
    # data holds the last normal word while valid is low
    assert all(outputs[k].data == 22 for k in range(CHANGE + 2, CHANGE + 18))


# RING SELECT CHANGING IN TEST MODE
# With test_mode high from the start the sums land on edges 24 + 16 j, so a change at
# edge 56 or 55 still lets an old sum out on edge k or k + 1.

@pytest.mark.parametrize("change, old_sum_edges", [(45, []), (55, [56]), (56, [56])])
def test_ring_select_restarts_the_sum(change, old_sum_edges):
    stepped = trajectory([(0, 9), (change, 11), (change + PERIODS, 12)], 0.2)
    outputs = run(P_STEADY, stepped, test_mode=lambda k: 1,
                  ring_select=lambda k: int(k >= change))

    assert strobes(outputs, change, change + 18) == old_sum_edges
    assert all(outputs[k].data == 16 * 220 for k in old_sum_edges)
    assert outputs[change + 2].valid == 0
    assert outputs[change + 18].valid == 1
    assert outputs[change + 18].data == sum(counts(stepped)[change:change + PERIODS]) == 16 * 242


def test_ring_select_back_to_p_restarts_again():
    back = CHANGE + 30
    outputs = run(P_STEADY, N_STEADY, test_mode=lambda k: 1,
                  ring_select=lambda k: int(CHANGE <= k < back))
    assert outputs[CHANGE + 18].data == 16 * 242
    assert strobes(outputs, back + 2, back + 18) == []
    assert outputs[back + 18].valid == 1
    assert outputs[back + 18].data == 16 * 220


# TEST MODE FALLING

@pytest.mark.parametrize("change, old_sum_edges", [(45, []), (55, [56]), (56, [56])])
def test_test_mode_falling_returns_words_on_the_third_edge(change, old_sum_edges):
    stepped = trajectory([(0, 9), (change, 10)], 0.1)
    outputs = run(stepped, N_STEADY, test_mode=lambda k: int(k < change))

    assert strobes(outputs, change, change + 3) == old_sum_edges
    assert all(outputs[k].data == 16 * 198 for k in old_sum_edges)
    assert outputs[change + 2].valid == 0
    assert strobes(outputs, change + 3, EDGES) == list(range(change + 3, EDGES))
    # the first word spans edge k to edge k + 1, after the P ring's step
    assert q.to_signed(outputs[change + 3].data) == 242 - 220


# ENABLE

def test_words_and_sums_after_enable():
    enable = 10  # first edge that samples en high
    outputs = run(P_STEADY, N_STEADY, en=lambda k: int(k >= enable))
    assert [o.settle for o in outputs[enable - 1:enable + 5]] == [1] * 4 + [0] * 2
    assert strobes(outputs, 0, enable + 7) == [enable + 6]

    outputs = run(P_STEADY, N_STEADY, en=lambda k: int(k >= enable), test_mode=lambda k: 1)
    assert strobes(outputs, 0, EDGES) == list(range(enable + 21, EDGES, PERIODS))
    assert outputs[enable + 21].data == 16 * 220


def test_words_span_the_stop_after_enable_falls():
    disable = 50  # first edge that samples en low
    outputs = run(P_STEADY, N_STEADY, en=lambda k: int(k < disable))
    assert [o.settle for o in outputs[disable:disable + 4]] == [0, 0, 1, 1]
    assert strobes(outputs, 20, EDGES) == list(range(20, disable + 5))
