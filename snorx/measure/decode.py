import numpy as np


class MeasureError(Exception):
    pass


def crossings(t, v, level, edge):
    """Interpolated times at which v crosses level, rising (edge=+1) or falling (edge=-1)."""
    above = v > level
    if edge > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times, level):
    return (np.interp(times, t, v) > level).astype(np.uint8)


def decode_words(t, lanes, clock, level, after=0.0):
    """Bits in time order from the demux lanes D0..D7, sampled at the falling edges of the word-rate clock."""
    if len(lanes) != 8:
        raise MeasureError(f"{len(lanes)} demux lanes given, 8 expected")
    strobes = crossings(t, clock, level, -1)
    strobes = strobes[strobes > after]
    if len(strobes) == 0:
        raise MeasureError("the demux clock never falls")
    words = np.stack([sample(t, lane, strobes, level) for lane in lanes], axis=1)
    return words.reshape(-1), strobes


def align(received, sent):
    """Offset of sent within received that gives the fewest bit errors, and that count."""
    received, sent = np.asarray(received, dtype=np.uint8), np.asarray(sent, dtype=np.uint8)
    if len(received) < len(sent):
        raise MeasureError(f"{len(received)} bits received, fewer than the {len(sent)} sent")
    errors = [int(np.count_nonzero(received[offset:offset + len(sent)] != sent))
              for offset in range(len(received) - len(sent) + 1)]
    offset = int(np.argmin(errors))
    return offset, errors[offset]



def pick_phase(flags):
    """Phase four steps from the circular centroid of the flagged edges, flag k marking an edge at k + 1/2."""
    flags = np.asarray(flags, dtype=bool)
    if len(flags) != 8:
        raise MeasureError(f"{len(flags)} flags given, 8 expected")
    if not flags.any():
        raise MeasureError("no edge flag is set, so there is no edge centre")
    angle = 2 * np.pi * (np.nonzero(flags)[0] + 0.5) / 8
    vector = np.exp(1j * angle).sum()
    if abs(vector) < 1e-9:
        raise MeasureError("the flagged edges have no circular centre")
    centre = (np.angle(vector) / (2 * np.pi) * 8) % 8
    # ties round up; the margin keeps a tie that lands a hair low from rounding down
    return int(np.floor(centre + 4 + 0.5 + 1e-9)) % 8, float(centre)
