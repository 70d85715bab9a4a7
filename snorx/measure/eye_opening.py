import numpy as np

from snorx.measure.decode import MeasureError, crossings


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
