import numpy as np


def prbs(order, count, seed=None):
    """Bits of the Fibonacci PRBS x^order + x^(order-1) + 1 (order 7) or x^31 + x^28 + 1 (order 31)."""
    taps = {7: (7, 6), 31: (31, 28)}[order]
    state = [1] * order if seed is None else [(seed >> i) & 1 for i in range(order)]
    if not any(state):
        raise ValueError("a PRBS seed of all zeros never leaves zero")

    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        bit = state[taps[0] - 1] ^ state[taps[1] - 1]
        bits[n] = bit
        state = [bit] + state[:-1]
    return bits


def prbs7(count, seed=None):
    return prbs(7, count, seed)
