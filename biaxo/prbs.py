# ==============================================================================
# prbs.py  Fibonacci LFSR pseudo-random bit sequences
# ==============================================================================

import numpy as np

# order -> second tap of x^order + x^tap + 1
TAPS = {
    7:  6,
    9:  5,
    11: 9,
    15: 14,
}

# training: neighbour bit k is the victim's PRBS15 bit k + offset, a third of
# the period apart
TRAINING_OFFSETS = {"a": 10922, "b": 21845}


def prbs(order, count, seed=None):
    """Return `count` bits of PRBS`order` as a uint8 array.

    The register is a Fibonacci LFSR for x^order + x^tap + 1. The bit
    shifted out is the output, so the first `order` bits are the seed
    itself, most significant bit first, and every later bit obeys
    a[i + order] = a[i] xor a[i + order - tap]. The seed defaults to all
    ones and must be a nonzero integer of at most `order` bits. The
    sequence repeats every 2^order - 1 bits.
    """
    if order not in TAPS:
        raise ValueError(f"PRBS order {order!r} not supported, use one of {sorted(TAPS)}")
    count = int(count)
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")

    mask = (1 << order) - 1
    if seed is None:
        seed = mask
    seed = int(seed)
    if seed == 0:
        raise ValueError("PRBS seed 0 locks the register at zero")
    if seed < 0 or seed > mask:
        raise ValueError(f"PRBS{order} seed must fit in {order} bits, got {seed:#x}")

    # seed bits, first output first
    bits = [(seed >> (order - 1 - i)) & 1 for i in range(order)]

    # recurrence
    lag = order - TAPS[order]
    for i in range(count - order):
        bits.append(bits[i] ^ bits[i + lag])

    return np.array(bits[:count], dtype=np.uint8)


def period(order):
    """Return the sequence length 2^order - 1 of PRBS`order`."""
    if order not in TAPS:
        raise ValueError(f"PRBS order {order!r} not supported, use one of {sorted(TAPS)}")
    return (1 << order) - 1
