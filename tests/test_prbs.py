# ==============================================================================
# test_prbs.py  PRBS generator period, balance and start
# ==============================================================================

import numpy as np
import pytest

from biaxo.prbs import TAPS, period, prbs

ORDERS = [7, 9, 11, 15]


def proper_divisors(number):
    return [d for d in range(1, number) if number % d == 0]


# ==============================================================================
# Sequence properties
# ==============================================================================

@pytest.mark.parametrize("order", ORDERS)
def test_period_is_exactly_two_to_order_minus_one(order):
    length = 2 ** order - 1
    bits = prbs(order, 2 * length)
    assert period(order) == length
    assert np.array_equal(bits[:length], bits[length:])

    # no shorter period, which must divide the full one
    for shift in proper_divisors(length):
        assert not np.array_equal(bits[:length - shift], bits[shift:length])


@pytest.mark.parametrize("order", ORDERS)
def test_balance(order):
    bits = prbs(order, 2 ** order - 1)
    assert int(bits.sum()) == 2 ** (order - 1)


@pytest.mark.parametrize("order", ORDERS)
def test_output_type_and_count(order):
    bits = prbs(order, 300)
    assert bits.dtype == np.uint8
    assert bits.shape == (300,)
    assert set(np.unique(bits)) <= {0, 1}
    assert len(prbs(order, 3)) == 3
    assert len(prbs(order, 0)) == 0


def test_prbs7_start_from_all_ones():
    # a[i+7] = a[i] xor a[i+1] worked by hand from seven ones
    expected = "1111111" "0000001" "0000011" "0000101" "0001111"
    bits = prbs(7, len(expected))
    assert "".join(str(bit) for bit in bits) == expected


def test_seed_comes_out_first():
    bits = prbs(9, 9, seed=0b100000011)
    assert list(bits) == [1, 0, 0, 0, 0, 0, 0, 1, 1]


@pytest.mark.parametrize("order", ORDERS)
def test_recurrence_holds(order):
    bits = prbs(order, 600, seed=0b1010011)
    lag = order - TAPS[order]
    assert np.array_equal(bits[order:], bits[:-order] ^ bits[lag:len(bits) - order + lag])


def test_orders_differ():
    sequences = [prbs(order, 200) for order in ORDERS]
    for first in range(len(ORDERS)):
        for second in range(first + 1, len(ORDERS)):
            assert not np.array_equal(sequences[first], sequences[second])


def test_seeds_differ():
    assert not np.array_equal(prbs(7, 127), prbs(7, 127, seed=0x55))


# ==============================================================================
# Refused inputs
# ==============================================================================

@pytest.mark.parametrize("order", [0, 5, 8, 23, 31, "7"])
def test_bad_order_fails(order):
    with pytest.raises(ValueError):
        prbs(order, 10)


def test_zero_seed_fails():
    with pytest.raises(ValueError):
        prbs(7, 10, seed=0)


@pytest.mark.parametrize("seed", [-1, 1 << 7])
def test_seed_out_of_range_fails(seed):
    with pytest.raises(ValueError):
        prbs(7, 10, seed=seed)


def test_negative_count_fails():
    with pytest.raises(ValueError):
        prbs(7, -1)
