import numpy as np
import pytest

from osscar import channel
from osscar.measure import MeasureError

VDD = 1.2
PERIOD = channel.CLOCK_PERIOD


def waves(words, valid=None):
    """Bit waveforms that change on each clk rise and hold each word for a period."""
    count = len(words)
    time = np.arange(0, count * PERIOD, PERIOD / 40)
    cycle = np.floor(time / PERIOD).astype(int)
    clk = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    index = np.clip(cycle, 0, count - 1)
    codes = np.array([word & 0x1FFF for word in words])[index]
    bits = [np.where((codes >> bit) & 1, VDD, 0.0) for bit in range(13)]
    flag = np.ones(count) if valid is None else np.asarray(valid, dtype=float)
    return time, clk, bits, VDD * flag[index]


def test_words_known_answer_with_sign():
    time, clk, bits, valid = waves([220, -220, 5, -511])
    words = [word for _, word in channel.sampled_words(time, clk, bits, valid, VDD)]
    assert words == [220, -220, 5, -511]


def test_swapped_bit_order_is_seen():
    time, clk, bits, valid = waves([1, 2])
    words = [word for _, word in channel.sampled_words(time, clk, bits[::-1], valid, VDD)]
    assert words != [1, 2]


def test_valid_low_words_are_skipped():
    time, clk, bits, valid = waves([3, 4, 5], valid=[1, 0, 1])
    words = [word for _, word in channel.sampled_words(time, clk, bits, valid, VDD)]
    assert words == [3, 5]


def test_missing_bit_or_mid_rail_fails():
    time, clk, bits, valid = waves([3, 4])
    with pytest.raises(MeasureError):
        channel.sampled_words(time, clk, bits[:12], valid, VDD)
    bits[4] = np.full(time.size, VDD / 2)
    with pytest.raises(MeasureError):
        channel.sampled_words(time, clk, bits, valid, VDD)


def test_test_mode_sums_are_unsigned():
    time, clk, bits, valid = waves([5000, 3520])
    words = [word for _, word in channel.sampled_words(time, clk, bits, valid, VDD, signed=False)]
    assert words == [5000, 3520]
