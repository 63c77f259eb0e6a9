import math

import numpy as np
import pytest

from osscar import measure
from osscar.measure import MeasureError


def sine(freq, stop, step=1e-10, phase=0.0):
    time = np.arange(0.0, stop, step)
    return time, 0.5 + 0.5 * np.sin(2 * np.pi * freq * time + phase)


# CROSSINGS

def test_rising_and_falling_edges_of_a_sine():
    time, value = sine(30e6, 200e-9, phase=-np.pi / 2)
    rise = measure.crossings(time, value, 0.5, "rise")
    fall = measure.crossings(time, value, 0.5, "fall")
    assert rise[0] == pytest.approx(0.25 / 30e6, rel=1e-4)
    assert fall[0] == pytest.approx(0.75 / 30e6, rel=1e-4)


def test_frequency_known_answer():
    time, value = sine(30e6, 400e-9)
    edges = measure.crossings(time, value, 0.5)
    assert measure.frequency(edges, 0, 400e-9) == pytest.approx(30e6, rel=1e-5)
    assert measure.frequency(edges, 0, 400e-9) != pytest.approx(15e6, rel=0.1)


def test_phase_at_fractional_cycle_both_alignments():
    edges = np.arange(0, 40) / 30e6
    for offset in (0.25, 0.73):
        when = (10 + offset) / 30e6
        assert measure.phase_at(edges, when)[0] == pytest.approx(10 + offset, abs=1e-9)


def test_settle_time_of_a_chirp():
    periods = np.concatenate([np.linspace(60e-9, 34e-9, 20), np.full(60, 33.3e-9)])
    edges = 1e-6 + np.concatenate([[0.0], np.cumsum(periods)])
    settle = measure.settle_time(edges, 1e-6, 0.02)
    limit = np.nonzero(np.abs(periods / 33.3e-9 - 1) > 0.02)[0][-1] + 1
    assert settle == pytest.approx(edges[limit] - 1e-6)
    assert 0.5e-6 < settle < 1.2e-6


@pytest.mark.parametrize("bad", [
    ([0, 1, 1], [0, 1, 0]),
    ([0, 1, 2], [0, float("nan"), 1]),
    ([0, 1], [0, 1, 2]),
    ([0], [0]),
])
def test_garbled_waveform_fails(bad):
    with pytest.raises(MeasureError):
        measure.crossings(*bad, 0.5)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9], 0, 1)
    with pytest.raises(MeasureError):
        measure.phase_at([1e-9, 2e-9], 3e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(np.arange(5) * 1e-8, 0, 0.02)


# NOISE

def test_a_weighting_reference_points():
    assert 20 * math.log10(measure.a_weighting(1000.0)) == pytest.approx(0.0, abs=0.01)
    assert 20 * math.log10(measure.a_weighting(100.0)) == pytest.approx(-19.1, abs=0.1)
    assert 20 * math.log10(measure.a_weighting(10000.0)) == pytest.approx(-2.5, abs=0.1)


def test_white_noise_a_weighted_bandwidth():
    freq = np.geomspace(10, 1e5, 200)
    rms = measure.a_weighted_rms(freq, np.full(freq.size, 1e-6))
    assert rms == pytest.approx(1e-6 * math.sqrt(12470), rel=0.02)


def test_flicker_weighs_less_than_white():
    freq = np.geomspace(10, 1e5, 200)
    white = measure.a_weighted_rms(freq, np.full(freq.size, 1e-6))
    flicker = measure.a_weighted_rms(freq, 1e-6 * np.sqrt(1000 / freq))
    assert flicker == pytest.approx(1e-6 * math.sqrt(1000 * 3.6), rel=0.1)
    assert flicker < white


@pytest.mark.parametrize("freq, density", [
    ([100, 1e4], [1e-6, 1e-6]),
    ([10, 1e5, 1e4], [1e-6] * 3),
    ([10, 1e5], [1e-6, float("nan")]),
    ([10, 1e5], [1e-6]),
])
def test_garbled_spectrum_fails(freq, density):
    with pytest.raises(MeasureError):
        measure.a_weighted_rms(freq, density)


# LINEARITY

def test_line_deviation_known_bow():
    x = np.linspace(-1, 1, 9)
    y = 10 * x + 0.2 * x ** 2
    # residual of a parabola against its own line: worst at the ends
    expected = 100 * np.max(np.abs(0.2 * x ** 2 - 0.2 * np.mean(x ** 2))) / 20
    assert measure.line_deviation_pct(x, y) == pytest.approx(expected, rel=1e-6)
    assert measure.line_deviation_pct(x, -y) == pytest.approx(expected, rel=1e-6)


def test_line_deviation_picks_the_worst_in_either_order():
    x = np.linspace(-1, 1, 9)
    y = 5 * x
    early, late = y.copy(), y.copy()
    early[1] += 0.3
    late[7] += 0.1
    early[7] += 0.1
    late[1] += 0.3
    assert measure.line_deviation_pct(x, early) == pytest.approx(
        measure.line_deviation_pct(x, late), rel=1e-9)


def test_flat_line_fails():
    with pytest.raises(MeasureError):
        measure.line_deviation_pct([0, 1, 2], [1, 1, 1])


# WORDS

def test_twos_complement():
    assert measure.twos_complement([0, 0, 0, 1, 1]) == 3
    assert measure.twos_complement([1, 1, 1, 0, 1]) == -3
    with pytest.raises(MeasureError):
        measure.twos_complement([0, 2])


def test_code_span_sign():
    assert measure.code_span([-220, -219], [220, 221]) == pytest.approx(440)
    assert measure.code_span([220, 221], [-220, -219]) == pytest.approx(-440)
    with pytest.raises(MeasureError):
        measure.code_span([], [1])


# WINDOWS

def test_single_edge_of_a_step_both_directions():
    time = np.linspace(0, 10e-9, 101)
    step = np.where(time < 4e-9, 0.0, 1.2)
    assert measure.single_edge(time, step, 0.6, "rise") == pytest.approx(3.95e-9, abs=0.06e-9)
    assert measure.single_edge(time, 1.2 - step, 0.6, "fall") == pytest.approx(3.95e-9, abs=0.06e-9)
    with pytest.raises(MeasureError):
        measure.single_edge(time, step, 0.6, "fall")


def test_two_edges_fail():
    time = np.linspace(0, 10e-9, 101)
    pulses = np.where((time % 5e-9) < 2.5e-9, 0.0, 1.2)
    with pytest.raises(MeasureError):
        measure.single_edge(time, pulses, 0.6, "rise")


def staircase(levels, dwell=100e-9, edge=1e-9, step=0.5e-9):
    time = np.arange(0, len(levels) * dwell, step)
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        points += [(index * dwell, levels[index - 1]), (index * dwell + edge, levels[index])]
    times, values = zip(*points)
    return time, np.interp(time, times, values)


def test_level_windows_find_each_step():
    levels = [-0.34, -0.01, 0.0, 0.01, 0.34]
    time, value = staircase(levels)
    windows = measure.level_windows(time, value, levels, 1e-4)
    for index, (start, stop) in enumerate(windows):
        assert start == pytest.approx(index * 100e-9 + (1e-9 if index else 0), abs=0.6e-9)
        assert stop == pytest.approx((index + 1) * 100e-9, abs=0.6e-9)


def test_level_windows_in_either_order():
    levels = [0.34, 0.01, -0.34]
    time, value = staircase(levels)
    windows = measure.level_windows(time, value, [-0.34, 0.34], 1e-4)
    assert windows[0][0] > windows[1][1]


@pytest.mark.parametrize("levels, wanted", [
    ([0.0, 0.1, 0.0], [0.0]),
    ([0.0, 0.1], [0.2]),
])
def test_level_held_twice_or_never_fails(levels, wanted):
    time, value = staircase(levels)
    with pytest.raises(MeasureError):
        measure.level_windows(time, value, wanted, 1e-4, 20e-9)


def test_level_passed_on_an_edge_is_not_held():
    time, value = staircase([0.0, -0.34, 0.34], dwell=200e-9, edge=50e-9, step=0.01e-9)
    [(start, stop)] = measure.level_windows(time, value, [0.0], 1e-3, 20e-9)
    assert stop == pytest.approx(200e-9 + 50e-9 * 0.001 / 0.34, abs=0.02e-9)
    with pytest.raises(MeasureError):
        measure.level_windows(time, value, [0.0], 1e-3)


def test_departure_of_a_step_both_ways():
    for sign in (1, -1):
        time, value = staircase([0.0, sign * 0.34])
        assert measure.departure(time, value, 50e-9, 1e-4) == pytest.approx(100e-9, abs=0.6e-9)
    time, value = staircase([0.0, 0.34])
    with pytest.raises(MeasureError):
        measure.departure(time, value, 150e-9, 1e-4)
    with pytest.raises(MeasureError):
        measure.departure(time, value, 1e-6, 1e-4)


def test_average_of_a_known_waveform():
    time = np.linspace(0, 1e-6, 1001)
    ramp = 1e6 * time
    assert measure.average(time, ramp, 0.2e-6, 0.6e-6) == pytest.approx(0.4, rel=1e-9)
    ripple = 2.0 + np.sin(2 * np.pi * 30e6 * time)
    assert measure.average(time, ripple, 0, 0.9e-6) == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("start, stop", [(0.5e-6, 0.2e-6), (0.0, 2e-6), (0.3e-6, 0.3001e-6)])
def test_average_outside_or_empty_window_fails(start, stop):
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.average(time, time, start, stop)


def test_word_windows_span_sixteen_periods_two_edges_back():
    edges = np.arange(30) * 1.0
    words = [(20.5, 3520), (25.5, 3519)]
    found = measure.word_windows(words, edges, 16)
    assert found == [(3520, 2.0, 18.0), (3519, 7.0, 23.0)]
    assert measure.word_windows(words, edges, 1) == [(3520, 17.0, 18.0), (3519, 22.0, 23.0)]


def test_word_windows_leave_out_words_too_early():
    edges = np.arange(30) * 1.0
    assert measure.word_windows([(10.5, 1)], edges, 16) == []


def test_word_windows_refuse_garbled_edges():
    with pytest.raises(MeasureError):
        measure.word_windows([(1.5, 1)], [3.0, 2.0, 1.0], 1)
    with pytest.raises(MeasureError):
        measure.word_windows([(1.5, 1)], [0.0, 1.0, 2.0], 0)


# BENCH POSTS

VDD = 1.2


def square(time, phase):
    """Logic levels of a ring phase, high over the first half of each cycle."""
    return np.where(np.mod(phase, 1.0) < 0.5, VDD, 0.0)


def linearity_waves(levels_mv, gain_hz_per_v=80e6, dwell=250e-9, first=100e-9):
    from benches import linearity
    step = 0.05e-9
    time = np.arange(0, first + len(levels_mv) * dwell, step)
    index = ((time - first) // dwell).astype(int)
    level = np.where(index < 0, 0.0, np.array(levels_mv)[np.clip(index, 0, None)] / 1000)
    freq_p = 30e6 - gain_hz_per_v * level / 2
    freq_n = 30e6 + gain_hz_per_v * level / 2
    columns = {
        "phase_p0": square(time, np.cumsum(freq_p) * step),
        "phase_n0": square(time, np.cumsum(freq_n) * step),
        "mic_p": level / 2,
        "mic_n": -level / 2,
    }
    return linearity, time, columns


def test_linearity_difference_is_n_minus_p():
    linearity, time, columns = linearity_waves(list(linearity_levels()))
    levels, difference, freq = linearity.differential_frequency(time, columns, VDD)
    assert difference == pytest.approx(80e6 * levels, abs=20e3)
    assert freq["p"][0] > freq["n"][0]
    assert measure.line_deviation_pct(levels, difference) < 0.05


def linearity_levels():
    from benches import linearity
    return linearity.LEVELS_MV


def test_linearity_missing_level_fails():
    levels = list(linearity_levels())
    levels.remove(10)
    linearity, time, columns = linearity_waves(levels)
    with pytest.raises(MeasureError):
        linearity.differential_frequency(time, columns, VDD)


def test_linearity_level_names():
    from benches import linearity
    assert [linearity.level_name(level) for level in (-340, 0, 10)] == ["m340mv", "0mv", "p10mv"]


def startup_waves(settle_p, settle_n):
    """Both rings start at 20 MHz and reach 30 MHz at their own settle times after en."""
    step = 0.05e-9
    time = np.arange(0, 3e-6, step)
    enabled = 0.2e-6
    columns = {"en": np.where(time < enabled, 0.0, VDD), "settle": np.where(time < 1.5e-6, VDD, 0.0)}
    for ring, settle in (("p", settle_p), ("n", settle_n)):
        freq = np.where(time < enabled + settle, 20e6, 30e6)
        columns[f"phase_{ring}0"] = square(time, np.cumsum(freq) * step)
    return time, columns


@pytest.mark.parametrize("settle_p, settle_n", [(0.8e-6, 1.4e-6), (1.4e-6, 0.8e-6)])
def test_startup_times_in_either_order(settle_p, settle_n):
    from benches import startup
    time, columns = startup_waves(settle_p, settle_n)
    times = startup.settle_times(time, columns, VDD)
    assert times["p"] == pytest.approx(settle_p, abs=40e-9)
    assert times["n"] == pytest.approx(settle_n, abs=40e-9)


def test_startup_without_enable_edge_fails():
    from benches import startup
    time, columns = startup_waves(0.8e-6, 1.4e-6)
    columns["en"] = np.full(time.size, VDD)
    with pytest.raises(MeasureError):
        startup.settle_times(time, columns, VDD)


def power_waves(current, rings_running=True, stop=0.5e-6):
    time = np.linspace(0, stop, 10001)
    ripple = 20e-6 * np.sin(2 * np.pi * 30e6 * time)
    # the rings start at 50 ns, inside the REST that the window leaves out
    columns = {"i_board": np.where(time < 50e-9, -1e-3, current + ripple)}
    # each block's share of the supply, all different so that a swap shows
    for block, share in (("gm", 200e-6), ("mirror", 11e-6), ("bias", 7e-6), ("rp", 13e-6),
                         ("rn", 19e-6)):
        columns[f"i_{block}"] = np.where(time < 50e-9, 1e-3, share + ripple / 10)
    for ring, freq in (("p", 30e6), ("n", 31e6)):
        columns[f"phase_{ring}0"] = (square(time, freq * time) if rings_running
                                     else np.full(time.size, 0.19))
    return time, columns


def test_power_known_current():
    from benches import power
    time, columns = power_waves(-250e-6)
    watts, freq = power.analog_power(time, columns, VDD)
    assert watts == pytest.approx(255e-6 * VDD, rel=2e-3)
    assert freq["n"] == pytest.approx(31e6, rel=1e-3)
    with pytest.raises(MeasureError):
        power.analog_power(*power_waves(250e-6), VDD)


def test_power_with_a_ring_at_rest_fails():
    from benches import power
    with pytest.raises(MeasureError):
        power.analog_power(*power_waves(-250e-6, rings_running=False), VDD)


def test_power_by_block():
    from benches import power
    time, columns = power_waves(-250e-6)
    blocks = power.block_power(time, columns, VDD)
    assert blocks["transconductor_rings"] == pytest.approx(200e-6 * VDD, rel=2e-3)
    assert blocks["shifters"] == pytest.approx(32e-6 * VDD, rel=2e-3)
    assert blocks["mirror"] == pytest.approx(11e-6 * VDD, rel=2e-3)
    assert blocks["bias"] == pytest.approx(7e-6 * VDD, rel=2e-3)
    assert blocks["reference"] == pytest.approx(5e-6 * VDD)


def test_power_of_a_block_that_draws_nothing_fails():
    from benches import power
    time, columns = power_waves(-250e-6)
    columns["i_bias"] = -columns["i_bias"]
    with pytest.raises(MeasureError):
        power.block_power(time, columns, VDD)


def test_power_of_a_run_shorter_than_its_rest_fails():
    from benches import power
    with pytest.raises(MeasureError):
        power.analog_power(*power_waves(-250e-6, stop=0.08e-6), VDD)


def count_waves(word, ring_hz=30e6):
    """A 3 MHz clk and one test-mode sum registered on the 24th rising edge."""
    period = 1 / 3e6
    step = 0.05e-9
    time = np.arange(0, 10e-9 + 24 * period, step)
    clk_phase = (time - 10e-9) / period
    clk = np.where((clk_phase >= 0) & (np.mod(clk_phase, 1.0) < 0.5), VDD, 0.0)
    registered = (clk_phase >= 23) & (clk_phase < 24)
    columns = {"clk": clk, "valid": np.where(registered, VDD, 0.0),
               "phase_p0": square(time, ring_hz * time + 0.3)}
    for bit in range(13):
        columns[f"data{bit}"] = np.where(registered & bool((word >> bit) & 1), VDD, 0.0)
    return time, columns


def test_count_error_known_answer():
    from benches import test_count
    time, columns = count_waves(3520)
    [(word, reference, error)] = test_count.count_errors(time, columns, VDD)
    assert word == 3520
    assert reference == pytest.approx(3520, abs=0.05)
    assert error < 0.002
    time, columns = count_waves(3527)
    assert test_count.count_errors(time, columns, VDD)[0][2] == pytest.approx(100 * 7 / 3520, abs=2e-3)


def test_count_without_a_sum_fails():
    from benches import test_count
    time, columns = count_waves(3520)
    columns["valid"] = np.zeros(time.size)
    with pytest.raises(MeasureError):
        test_count.count_errors(time, columns, VDD)


def test_noise_post_known_white_spectrum(tmp_path):
    from benches import front_end_noise
    freq = np.geomspace(10, 100e3, 201)
    path = tmp_path / "noise_spectrum.txt"
    np.savetxt(path, np.column_stack([freq, np.full(freq.size, 1e-8)]))
    assert front_end_noise.total_noise(path) == pytest.approx(1e-8 * math.sqrt(12470), rel=0.02)


@pytest.mark.parametrize("text", ["", "10 1e-8\n100000 x\n", "10 1e-8 3\n100000 1e-8 3\n",
                                  "10 1e-8\n20000 1e-8\n"])
def test_noise_post_garbled_spectrum_fails(tmp_path, text):
    from benches import front_end_noise
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(text)
    with pytest.raises((MeasureError, ValueError)):
        front_end_noise.total_noise(path)


def test_noise_post_missing_file_fails(tmp_path):
    from benches import front_end_noise
    with pytest.raises(OSError):
        front_end_noise.total_noise(tmp_path / "noise_spectrum.txt")
