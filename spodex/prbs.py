"""PRBS7 bit patterns for the benches and the model."""

import numbers

import numpy as np

PERIOD = 127


def prbs7(n, seed=0x7F):
    """First n bits of PRBS7 (x^7 + x^6 + 1) as a uint8 array.

    The 7-bit seed leaves first, most significant bit first, and every later
    bit is s[k] = s[k-6] xor s[k-7]. The default all-ones seed starts
    1111111 0000001 0000011."""
    if isinstance(n, (bool, np.bool_)) or not isinstance(n, numbers.Integral):
        raise ValueError(f"bit count must be an integer, got {n!r}")
    if n < 1:
        raise ValueError(f"bit count must be at least 1, got {n}")
    if isinstance(seed, (bool, np.bool_)) or not isinstance(seed, numbers.Integral):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    if not 0 < seed < 128:
        raise ValueError(f"seed must be a nonzero 7-bit value, got {seed}")

    # one period, then tile
    period = np.empty(PERIOD, dtype=np.uint8)
    state = int(seed)
    for k in range(PERIOD):
        period[k] = (state >> 6) & 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    repeats = -(-int(n) // PERIOD)
    return np.tile(period, repeats)[: int(n)]
