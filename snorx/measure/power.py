import numpy as np

from snorx.measure.decode import MeasureError


def average_power(t, currents, volts, t_start, t_stop):
    """Mean power drawn from the supplies over [t_start, t_stop], from source currents (ngspice sign: into the + node)."""
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(f"power window {t_start:g} to {t_stop:g} s lies outside the run")
    grid = np.linspace(t_start, t_stop, 20001)
    power = sum(-volt * np.interp(grid, t, current) for current, volt in zip(currents, volts))
    return float(np.trapezoid(power, grid) / (t_stop - t_start))
