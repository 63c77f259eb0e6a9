import numpy as np
import pytest

from osscar import trim


def test_target_puts_both_ends_equally_far_inside():
    target = trim.target_frequency(0.9, 1.1)
    assert target == pytest.approx(30e6)
    target = trim.target_frequency(0.93, 1.11)
    assert target * 0.93 - 25.5e6 == pytest.approx(34.5e6 - target * 1.11)
    assert trim.worst_margin(30e6, 0.9, 1.1) == pytest.approx(1.5e6)
    # the hot end is the nearer one above the target, the cold end below it
    assert trim.worst_margin(31e6, 0.9, 1.1) == pytest.approx(34.5e6 - 34.1e6)
    assert trim.worst_margin(29e6, 0.9, 1.1) == pytest.approx(26.1e6 - 25.5e6)


def test_frequency_code_interpolates_to_the_target():
    # 1 MHz a code, 26 MHz at code 4: 30 MHz lies at code 8
    assert trim.frequency_code(4, 26e6, 12, 34e6, 0.9, 1.1) == 8
    assert trim.frequency_code(12, 34e6, 4, 26e6, 0.9, 1.1) == 8


def test_frequency_code_takes_the_neighbour_with_the_larger_margin():
    # target 29.41 MHz, between code 7 (29 MHz) and code 8 (30 MHz)
    assert trim.frequency_code(4, 26e6, 12, 34e6, 0.93, 1.11) == 7
    # target 29.70 MHz, nearer code 8 (29.8 MHz, 2.02 MHz inside) than code 7
    # (28.8 MHz, 1.28 MHz inside)
    assert trim.frequency_code(4, 25.8e6, 12, 33.8e6, 0.93, 1.09) == 8
    # target 29.41 MHz lies nearer code 8 (29.89 MHz), but its hot end comes closer to
    # the limit (1.32 MHz) than code 7's cold end (1.37 MHz)
    assert trim.frequency_code(4, 25.89e6, 12, 33.89e6, 0.93, 1.11) == 7


def test_frequency_code_clamps():
    assert trim.frequency_code(4, 40e6, 12, 48e6) == 0
    assert trim.frequency_code(4, 10e6, 12, 18e6) == 15


def test_frequency_code_follows_a_falling_slope():
    assert trim.frequency_code(4, 34e6, 12, 26e6, 0.9, 1.1) == 8


def test_frequency_code_needs_two_points():
    with pytest.raises(ValueError):
        trim.frequency_code(4, 26e6, 4, 34e6)
    with pytest.raises(ValueError):
        trim.frequency_code(4, 26e6, 12, 26e6)


def test_gain_code_moves_the_right_way():
    ladder = np.linspace(0.75, 1.25, 16)
    # measured gain too high at code 8: a larger resistance (higher code) is needed
    high = trim.gain_code(8, 100e6, degeneration=ladder)
    low = trim.gain_code(8, 76e6, degeneration=ladder)
    assert high > 8 > low


def test_gain_code_known_answer():
    ladder = np.linspace(0.75, 1.25, 16)
    total = ladder + trim.SOURCE_SHARE
    gain_at_8 = 88e6 * total[11] / total[8]
    assert trim.gain_code(8, gain_at_8, degeneration=ladder) == 11
    with pytest.raises(ValueError):
        trim.gain_code(8, -1.0, degeneration=ladder)


def test_design_ladder_lowers_the_code_for_too_much_gain():
    # the transconductor's ladder falls with code, so a high gain needs a lower code
    assert trim.gain_code(8, 110e6) < 8 < trim.gain_code(8, 70e6)
    assert trim.gain_code(8, 88e6) == 8


def test_design_ladder_known_answer():
    # a gain that code 5 would bring to 88 MHz/V, measured at code 8
    total = trim.DEGENERATION + trim.SOURCE_SHARE
    assert trim.gain_code(8, 88e6 * total[5] / total[8]) == 5
    assert trim.gain_code(8, 88e6 * total[12] / total[8]) == 12


def test_design_ladder_falls_with_code():
    assert trim.DEGENERATION[8] == 1.0
    assert np.all(np.diff(trim.DEGENERATION) < 0)
    assert len(trim.DEGENERATION) == trim.CODES


def test_corner_figures_pick_codes_clear_of_the_ends():
    # trim probes and code-8 gains at typical, slow and fast with every block drawn,
    # aimed at 29.48 MHz, the equal-margin target of the characterised ratios
    assert trim.frequency_code(4, 26.75e6, 12, 32.28e6) == 8
    assert trim.frequency_code(4, 24.01e6, 12, 29.10e6) == 13
    assert trim.frequency_code(4, 29.97e6, 12, 36.01e6) == 3
    assert trim.gain_code(8, 90.35e6) == 7
    assert trim.gain_code(8, 78.03e6) == 12
    assert trim.gain_code(8, 106.84e6) == 3
