"""The receiver's one bit order, from the demux lanes to data128.

The demux lanes D0..D7 are in time order: at each fall of the 1.289 GHz clock, lane k holds the k-th of the
eight bits received in that cycle. The shift-and-load's lane k shifts its bits through stages 0 to 7, so at a
load stage s of lane k holds the bit of the s-th cycle of the load, and

    data64[8 s + k] = D_k in cycle s of the load,

which makes bit n of data64 the n-th bit received. The logic puts the second load of a word above the first:

    data128 = (second data64 << 64) | first data64.

The lane bench, the shift-and-load bench, the model and the RTL replay all use these functions.
"""
import numpy as np

LANES = 8
STAGES = 8
LOAD_BITS = LANES * STAGES
WORD_BITS = 2 * LOAD_BITS


class BitOrderError(Exception):
    pass


def data64_bit(stage, lane):
    """Bit of data64 that stage `stage` of shift register `lane` drives at a load."""
    if not (0 <= stage < STAGES and 0 <= lane < LANES):
        raise BitOrderError(f"stage {stage} or lane {lane} outside 0..7")
    return LANES * stage + lane


def cycles(lanes):
    """(cycles, 8) array of bits from eight per-lane streams of equal length, one bit a 1.289 GHz cycle."""
    lanes = np.asarray(lanes, dtype=np.uint8)
    if lanes.ndim != 2 or lanes.shape[0] != LANES:
        raise BitOrderError(f"eight lane streams expected, got an array of shape {lanes.shape}")
    return lanes.T


def loads(lanes, first_cycle=0):
    """data64 of every whole load from per-lane streams, the first load starting at `first_cycle`."""
    table = cycles(lanes)[first_cycle:]
    count = len(table) // STAGES
    words = []
    for index in range(count):
        block = table[index * STAGES:(index + 1) * STAGES]
        value = 0
        for stage in range(STAGES):
            for lane in range(LANES):
                value |= int(block[stage, lane]) << data64_bit(stage, lane)
        words.append(value)
    return words


def words128(data64s):
    """data128 of every whole word, the first load of a word below the second."""
    return [data64s[index] | (data64s[index + 1] << LOAD_BITS) for index in range(0, len(data64s) - 1, 2)]


def bits(value, width):
    """Bits of an integer, bit 0 first, as the stream order they stand for."""
    return np.array([(value >> n) & 1 for n in range(width)], dtype=np.uint8)
