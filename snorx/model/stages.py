import math

import numpy as np
from scipy import signal

from snorx import measure
from snorx.model import channel, stimulus
from snorx.model.front import front_end, pulse_response
from snorx.model.params import UI


def expm(m, terms=20):
    """Matrix exponential by scaling, a Taylor series and squaring.

    scipy's expm starts OpenBLAS threads that then spin for a fraction of a second at every call.
    """
    norm = np.abs(m).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    x = m / 2 ** squarings
    term = np.eye(len(m))
    result = np.eye(len(m))
    for k in range(1, terms):
        term = term @ x / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def stage_coefficients(stage, dt):
    """First-order-hold recursion b(z)/a(z) for gain * omega_n^2 / (s^2 + 2 zeta omega_n s + omega_n^2)."""
    # states scaled by omega_n so that every entry of A dt is near one
    omega, zeta = stage.omega_n, stage.zeta
    a_c = np.array([[0.0, omega], [-omega, -2 * zeta * omega]])
    b_c = np.array([0.0, omega])
    c_c = np.array([stage.gain, 0.0])

    # input held as a ramp between samples: exp of [[A, B, 0], [0, 0, 1/dt], [0, 0, 0]] * dt
    block = np.zeros((4, 4))
    block[:2, :2] = a_c * dt
    block[:2, 2] = b_c * dt
    block[2, 3] = 1.0
    m = expm(block)
    a_d = m[:2, :2]
    b_d = m[:2, 2] - m[:2, 3] + a_d @ m[:2, 3]
    d_d = c_c @ m[:2, 3]

    # C adj(zI - A) B / det(zI - A) + D
    trace, det = np.trace(a_d), np.linalg.det(a_d)
    adjugate = np.array([[-a_d[1, 1], a_d[0, 1]], [a_d[1, 0], -a_d[0, 0]]])
    a = np.array([1.0, -trace, det])
    b = d_d * a + np.array([0.0, c_c @ b_d, c_c @ adjugate @ b_d])
    return b, a


def stage_response(stage, x, dt):
    b, a = stage_coefficients(stage, dt)
    y = signal.lfilter(b, a, x)
    return stage.v_sat * np.tanh(y / stage.v_sat)


def la_response(params, x, dt):
    for stage in params.la_stages:
        x = stage_response(stage, x, dt)
    return x


def la_delay(params):
    return sum(stage.t_delay for stage in params.la_stages)


def small_signal_gain(params):
    return math.prod(stage.gain for stage in params.la_stages)


def sampling_phases(params):
    """Sampling instants taken in order from sampler 0 through one UI, so t_k' = t_0 + ((t_k - t_0) mod ui)."""
    t = np.asarray(params.t_sample)
    return t[0] + (t - t[0]) % UI


def sampler_waveform(params, starts, levels, t_stop, dt=UI / 64, v_os=0.0, line=channel.DEFAULT):
    """LA output for open-circuit TIA levels held from each start time (as snorx.model.stimulus.tia_levels gives them)."""
    points = stimulus.pwl_points(starts, levels, params.t_edge_2080 / 0.6)
    t = np.arange(int(math.ceil(t_stop / dt))) * dt
    v_source = np.interp(t, [p[0] for p in points], [p[1] for p in points])
    v_out = la_response(params, front_end(params, v_source, dt, line) + v_os, dt)
    return t + la_delay(params), v_out


def lane_waveform(params, dt=UI / 64, v_os=0.0):
    """The lane bench's packet sequence at the sampler input, on the lane's own time axis."""
    starts, levels = stimulus.tia_levels()
    return sampler_waveform(params, starts, levels, stimulus.timeline()["t_stop"], dt, v_os)


def lane_eye(params, v_os=0.0):
    """Eye width (UI) and height (V) of the weak packet's payload at the sampler input, in the lane's window."""
    t, v = lane_waveform(params, v_os=v_os)
    width_ui, height, _ = measure.eye(t, v, UI, *stimulus.timeline()["t_power"])
    return width_ui, height


def latency(params, vppd, ui=UI):
    """Delay from a TIA bit boundary to the zero crossing at the sampler input, for a long 1010 pattern."""
    bits = 64
    starts = np.arange(bits) * ui
    levels = vppd * (1 - 2 * (np.arange(bits) % 2))
    dt = ui / 256
    t, v = sampler_waveform(params, starts, levels, (bits + 4) * ui, dt)
    late = t > (bits // 2) * ui
    t, v = t[late], v[late]
    edges = np.concatenate([measure.crossings(t, v, 0.0, +1), measure.crossings(t, v, 0.0, -1)])
    return float(np.angle(np.exp(2j * np.pi * edges / ui).mean()) / (2 * np.pi) * ui % ui)


def referred_pulse(params, ui=UI, dt=UI / 64, line=channel.DEFAULT):
    """Small-signal pulse at the sampler input divided by the LA gain, so it compares with the input noise."""
    t, p = pulse_response(params, ui, dt, line)
    for stage in params.la_stages:
        b, a = stage_coefficients(stage, dt)
        p = signal.lfilter(b, a, p) / stage.gain
    return t + la_delay(params), p
