import numpy as np
import pytest

from noonecho import prbs


def circular_runs(bits):
    bits = np.asarray(bits)
    start = int(np.flatnonzero(bits != bits[-1])[0])
    rotated = np.roll(bits, -start)
    edges = np.flatnonzero(np.diff(rotated)) + 1
    bounds = np.concatenate(([0], edges, [len(rotated)]))
    return [(int(rotated[a]), int(b - a)) for a, b in zip(bounds[:-1], bounds[1:])]


# PERIOD

@pytest.mark.parametrize("order", [7, 15])
def test_period(order):
    period = (1 << order) - 1
    bits = prbs.prbs_bits(order, 2 * period + 5, seed=0x5A)
    assert np.array_equal(bits[:period], bits[period:2 * period])
    for shift in range(1, period):
        if np.array_equal(bits[:order], bits[shift:shift + order]):
            pytest.fail(f"PRBS{order} repeats after {shift} bits")


@pytest.mark.parametrize("order", [7, 15])
def test_recurrence(order):
    bits = prbs.prbs_bits(order, 500, seed=0x33)
    k = np.arange(order, 500)
    assert np.array_equal(bits[k], bits[k - order] ^ bits[k - order + 1])


# RUN LENGTHS

@pytest.mark.parametrize("order", [7, 15])
def test_run_lengths(order):
    period = (1 << order) - 1
    bits = prbs.prbs_bits(order, period)
    assert int(bits.sum()) == 1 << (order - 1)

    runs = circular_runs(bits)
    assert len(runs) == 1 << (order - 1)
    assert max(length for level, length in runs if level == 1) == order
    assert max(length for level, length in runs if level == 0) == order - 1
    for length in range(1, order - 1):
        ones = sum(1 for level, n in runs if level == 1 and n == length)
        zeros = sum(1 for level, n in runs if level == 0 and n == length)
        assert ones == zeros == 1 << (order - length - 2)


# FIRST BITS

def test_first_bits_prbs7_all_ones():
    # s[k] = s[k-7] xor s[k-6] with the seven bits before k = 0 all ones
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert prbs.prbs_bits(7, 16, seed=0x7F).tolist() == expected


def test_first_bits_prbs7_single_one():
    # Seed 0x01: only the newest bit before k = 0 is one
    expected = [0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1]
    assert prbs.prbs_bits(7, 12, seed=0x01).tolist() == expected


def test_first_bits_prbs15_all_ones():
    expected = [0] * 14 + [1, 0]
    assert prbs.prbs_bits(15, 16, seed=0x7FFF).tolist() == expected


@pytest.mark.parametrize("order, seed", [(7, 0), (7, 0x80), (15, 0x8000), (15, -1)])
def test_bad_seed(order, seed):
    with pytest.raises(ValueError):
        prbs.prbs_bits(order, 10, seed=seed)


def test_bad_order():
    with pytest.raises(ValueError):
        prbs.prbs_bits(9, 10)


# WORD PACKING

def test_word_bit0_sent_first():
    bits = np.zeros(32, dtype=np.uint8)
    bits[0] = 1
    bits[17] = 1
    bits[31] = 1
    assert prbs.bits_to_words(bits).tolist() == [0x0001, 0x8002]
    assert np.array_equal(prbs.words_to_bits([0x0001, 0x8002]), bits)


def test_prbs7_first_word():
    # Bits 0000001000001100, first bit in word bit 0
    assert prbs.prbs_words(7, 1, seed=0x7F).tolist() == [0x3040]


def test_words_round_trip():
    words = prbs.prbs_words(15, 40, seed=0x1234)
    assert np.array_equal(prbs.bits_to_words(prbs.words_to_bits(words)), words)


def test_word_packing_refuses_garbage():
    with pytest.raises(ValueError):
        prbs.bits_to_words(np.ones(15, dtype=np.uint8))
    with pytest.raises(ValueError):
        prbs.bits_to_words([0, 1, 2] + [0] * 13)
    with pytest.raises(ValueError):
        prbs.words_to_bits([0x10000])


# CHECKER

@pytest.mark.parametrize("order", [7, 15])
def test_checker_clean(order):
    bits = prbs.prbs_bits(order, 1000, seed=0x21)
    result = prbs.check_bits(bits[13:], order)
    assert result.errors == 0
    assert result.compared == 1000 - 13 - order


def test_checker_counts_each_error_once():
    bits = prbs.prbs_bits(7, 400).copy()
    for position in (20, 21, 150, 399):
        bits[position] ^= 1
    result = prbs.check_bits(bits, 7)
    assert result.errors == 4
    assert result.error_positions.tolist() == [20, 21, 150, 399]


def test_checker_reports_bad_load():
    bits = prbs.prbs_bits(7, 400).copy()
    bits[3] ^= 1
    assert prbs.check_bits(bits, 7).errors > 100


def test_checker_words():
    words = prbs.prbs_words(15, 8)
    words[5] ^= 0x0100
    result = prbs.check_words(words, 15)
    assert result.errors == 1
    assert result.error_positions.tolist() == [5 * 16 + 8]


def test_checker_wrong_polynomial():
    bits = prbs.prbs_bits(15, 500)
    assert prbs.check_bits(bits, 7).errors > 100


def test_checker_too_short():
    with pytest.raises(ValueError):
        prbs.check_bits(prbs.prbs_bits(7, 7), 7)
