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


def average_power(t, currents, volts, t_start, t_stop):
    """Mean power drawn from the supplies over [t_start, t_stop], from source currents (ngspice sign: into the + node)."""
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(f"power window {t_start:g} to {t_stop:g} s lies outside the run")
    grid = np.linspace(t_start, t_stop, 20001)
    power = sum(-volt * np.interp(grid, t, current) for current, volt in zip(currents, volts))
    return float(np.trapezoid(power, grid) / (t_stop - t_start))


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


def eye(t, v, ui, t_start, t_stop):
    """Eye width (UI) from the widest gap between zero crossings folded on one UI, and the eye height at its centre.

    The widest gap is the eye only while the crossings spread over less than half a UI.
    """
    window = (t >= t_start) & (t <= t_stop)
    if window.sum() < 2:
        raise MeasureError(f"no samples between {t_start:g} and {t_stop:g} s")
    tw, vw = t[window], v[window]
    times = np.concatenate([crossings(tw, vw, 0.0, +1), crossings(tw, vw, 0.0, -1)])
    if len(times) < 2:
        raise MeasureError("the signal crosses zero fewer than twice, so it shows no eye")
    phase = np.sort(((times - t_start) / ui) % 1.0)
    gaps = np.diff(np.concatenate([phase, [phase[0] + 1.0]]))

    widest = int(np.argmax(gaps))
    width_ui = float(gaps[widest])
    centre = (phase[widest] + width_ui / 2) % 1.0

    strobes = t_start + (centre + np.arange(int((t_stop - t_start) / ui) + 1)) * ui
    values = np.interp(strobes[(strobes >= tw[0]) & (strobes <= tw[-1])], tw, vw)
    high, low = values[values > 0], values[values < 0]
    height = float(high.min() + (-low).min()) if len(high) and len(low) else 0.0
    return width_ui, height, float(centre)
