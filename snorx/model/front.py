import numpy as np

from snorx.model import channel
from snorx.model.params import UI

# front-end pulse table
PULSE_DT = UI / 256
PULSE_WINDOW_UI = 128
PULSE_SPAN_UI = 24
PULSE_FLOOR = 1e-4
POLYPHASE_ROWS = 128


def symbol(t, ui, t_edge_2080):
    """Open-circuit TIA symbol of 1 V with linear edges centred at 0 and ui."""
    t_ramp = t_edge_2080 / 0.6
    return np.clip(t / t_ramp + 0.5, 0, 1) - np.clip((t - ui) / t_ramp + 0.5, 0, 1)


def termination(params, f):
    """Admittance at the pads per side and LA input per volt at the pads, from r_term || c_pad or the measured table.

    The table is read linearly in frequency, which is exact for a capacitance. Below its first point the
    susceptance falls linearly to zero, and above its last the conductance and the ratio are held and
    the susceptance grows as a capacitance's.
    """
    f = np.asarray(f, dtype=float)
    if not params.front_f:
        y = 1 / params.r_term + 2j * np.pi * f * params.c_pad
        return y, np.full(f.shape, params.pad_to_input, dtype=complex)
    f_table = np.asarray(params.front_f)
    y_table = np.asarray(params.front_y)
    ratio_table = np.asarray(params.front_ratio)
    f_from_zero = np.append(0.0, f_table)
    susceptance = np.where(f > f_table[-1], y_table[-1].imag * f / f_table[-1],
                           np.interp(f, f_from_zero, np.append(0.0, y_table.imag)))
    y = np.interp(f, f_table, y_table.real) + 1j * susceptance
    ratio = (np.interp(f, f_table, ratio_table.real)
             + 1j * np.interp(f, f_from_zero, np.append(0.0, ratio_table.imag)))
    return y, ratio


def front_end_gain(params, f, line=channel.DEFAULT):
    """LA input per volt of TIA open-circuit voltage: source, line (ABCD), pad and termination, pad to input."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    y_load, ratio = termination(params, f)
    z_load = 1 / y_load
    h = np.empty(f.shape, dtype=complex)
    dc = f == 0
    h[dc] = z_load[dc] / (params.r_source + line.r_dc * line.length + z_load[dc]) * ratio[dc]

    z, y = channel.impedance(line, f[~dc])
    z_c = np.sqrt(z / y)
    gamma_l = np.sqrt(z * y) * line.length
    a = d = np.cosh(gamma_l)
    b = z_c * np.sinh(gamma_l)
    c = np.sinh(gamma_l) / z_c
    z_load = z_load[~dc]
    h[~dc] = z_load / (a * z_load + b + params.r_source * (c * z_load + d)) * ratio[~dc]
    return h


def front_end(params, v_source, dt, line=channel.DEFAULT):
    """LA input for an open-circuit TIA waveform on a uniform grid; the grid is padded so the tail does not wrap."""
    n = 2 * len(v_source)
    h = front_end_gain(params, np.fft.rfftfreq(n, dt), line)
    return np.fft.irfft(np.fft.rfft(v_source, n) * h, n)[:len(v_source)]


def pulse_response(params, ui=UI, dt=PULSE_DT, line=channel.DEFAULT):
    """LA input for one symbol of 1 V across the matched load (2 V open circuit), time from its first edge."""
    if params.front_pulse:
        p = np.asarray(params.front_pulse)
        return np.arange(len(p)) * params.front_pulse_dt, p
    t_lead = 2 * params.t_edge_2080
    t = np.arange(int(round(PULSE_WINDOW_UI * ui / dt))) * dt - t_lead
    return t, front_end(params, 2 * symbol(t, ui, params.t_edge_2080), dt, line)


def pulse_table(params, ui=UI):
    """The pulse cut to where it matters: from PULSE_FLOOR of its peak to PULSE_SPAN_UI after the peak."""
    t, p = pulse_response(params, ui)
    peak = int(np.argmax(np.abs(p)))
    first = int(np.argmax(np.abs(p) > PULSE_FLOOR * abs(p[peak])))
    last = min(len(p), peak + int(round(PULSE_SPAN_UI * ui / (t[1] - t[0]))))
    return t[first], t[1] - t[0], np.ascontiguousarray(p[first:last])


def polyphase_table(params, dt, rows=POLYPHASE_ROWS, ui=UI):
    """table[r, j]: the pulse at t_table + j * dt + r * dt / rows, for a bit whose first edge is at 0."""
    t_pulse, pulse_dt, pulse = pulse_table(params, ui)
    taps = int((len(pulse) - 1) * pulse_dt / dt)
    t = t_pulse + np.arange(rows)[:, None] * dt / rows + np.arange(taps)[None, :] * dt
    t_cut = t_pulse + np.arange(len(pulse)) * pulse_dt
    return np.ascontiguousarray(np.interp(t, t_cut, pulse, left=0.0, right=0.0)), t_pulse


def step_response(params, ui=UI):
    """LA input for a 1 V step across the matched load, the sum of the pulse over every UI before, on the pulse's grid."""
    t_pulse, pulse_dt, pulse = pulse_table(params, ui)
    per_ui = ui / pulse_dt
    n = len(pulse) + int(np.ceil(per_ui))
    t = t_pulse + np.arange(n) * pulse_dt
    s = np.zeros(n)
    for j in range(int(np.ceil(n / per_ui)) + 1):
        s += np.interp(t - j * ui, t_pulse + np.arange(len(pulse)) * pulse_dt, pulse, left=0.0, right=0.0)
    return t, s


def pwd_table(params, dt, shift, rows=POLYPHASE_ROWS, ui=UI):
    """Polyphase table of S(t + shift) - S(t), S the step response: what an edge moved `shift` earlier adds.

    Rows as in polyphase_table, for an edge at 0; t_table is the time of column 0 of row 0.
    """
    t_step, s = step_response(params, ui)
    t_first = t_step[0] - max(shift, 0.0)
    span = t_step[-1] - t_first - ui
    taps = int(span / dt)
    t = t_first + np.arange(rows)[:, None] * dt / rows + np.arange(taps)[None, :] * dt
    level = s[-1]
    moved = np.interp(t + shift, t_step, s, left=0.0, right=level)
    held = np.interp(t, t_step, s, left=0.0, right=level)
    return np.ascontiguousarray(moved - held), t_first
