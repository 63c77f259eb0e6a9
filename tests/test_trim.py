import numpy as np
import pytest

from osscar import trim


def test_frequency_code_interpolates_to_the_target():
    # 1 MHz a code, 26 MHz at code 4: 30 MHz lies at code 8
    assert trim.frequency_code(4, 26e6, 12, 34e6) == 8
    assert trim.frequency_code(12, 34e6, 4, 26e6) == 8


def test_frequency_code_rounds_and_clamps():
    assert trim.frequency_code(4, 26e6, 12, 34e6, target=30.6e6) == 9
    assert trim.frequency_code(4, 26e6, 12, 34e6, target=30.4e6) == 8
    assert trim.frequency_code(4, 40e6, 12, 48e6) == 0
    assert trim.frequency_code(4, 10e6, 12, 18e6) == 15


def test_frequency_code_follows_a_falling_slope():
    assert trim.frequency_code(4, 34e6, 12, 26e6) == 8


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
