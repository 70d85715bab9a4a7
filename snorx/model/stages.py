import math

import numpy as np
from scipy import signal

from snorx import measure
from snorx.model import channel, stimulus
from snorx.model.front import front_end, pulse_response
from snorx.model.params import UI, ParamsError

THERMAL_PASSES = 60
THERMAL_TOLERANCE = 1e-12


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


def thermal_lag(dt):
    """Points by which the thermal state's drive lags, four steps (UI/2) whatever the grid."""
    return max(1, round(UI / 2 / dt))


def thermal_response(share, dt, tau):
    """Thermal offset per volt of amplitude for the pair's share of the tail sampled every dt, from rest:
    one pole of time constant tau.

    The drive reaches the state half a UI late, which lets the link run the first stage in parts of four
    points with its limiter vectorised, and half a UI is under 1 % of the corners' time constants (5.6 ns at
    typ).
    """
    decay = -math.expm1(-dt / tau)
    return signal.lfilter(np.append(np.zeros(thermal_lag(dt) + 1), decay), [1.0, decay - 1.0], share)


def heated_stage(params, x, dt, v_os=0.0):
    """The first stage's output for the signal x and the static offset v_os at its input, with its thermal
    offset added there, and that offset.

    The offset relaxes toward thermal_offset times the pair's share of the tail, the first stage's limited
    output over v_sat for the signal alone, in which the pair's power imbalance is exactly linear. v_os is
    left out of the share because the offset that the model holds is the trimmed residual, and the DAC's
    current flows in the first stage's loads without changing which side of the pair conducts. The drive's
    lag makes each pass of the fixed point exact some samples further, and the loop's gain, held under one
    half, makes the rest converge within a few passes.
    """
    stage = params.la_stages[0]
    b, a = stage_coefficients(stage, dt)
    linear = signal.lfilter(b, a, x + v_os)
    alone = linear - stage.gain * v_os
    heat = np.zeros(len(x))
    for _ in range(THERMAL_PASSES):
        share = np.tanh((alone + signal.lfilter(b, a, heat)) / stage.v_sat)
        heated = params.thermal_offset * thermal_response(share, dt, params.thermal_tau)
        change = np.max(np.abs(heated - heat), initial=0.0)
        heat = heated
        if change < THERMAL_TOLERANCE:
            return stage.v_sat * np.tanh((linear + signal.lfilter(b, a, heat)) / stage.v_sat), heat
    raise ParamsError(f"the first stage's thermal offset did not settle in {THERMAL_PASSES} passes")


def la_response(params, x, dt, v_os=0.0):
    stages = params.la_stages
    if params.thermal_offset:
        x, _ = heated_stage(params, x, dt, v_os)
        stages = stages[1:]
    else:
        x = x + v_os
    for stage in stages:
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
    v_out = la_response(params, front_end(params, v_source, dt, line), dt, v_os)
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
    """Small-signal pulse at the sampler input divided by the LA gain, so it compares with the input noise.

    The first stage's thermal offset is left out: it follows the balance of the last few nanoseconds of data,
    which no pulse response carries, and over the balanced patterns of a statistical eye its mean is zero.
    """
    t, p = pulse_response(params, ui, dt, line)
    for stage in params.la_stages:
        b, a = stage_coefficients(stage, dt)
        p = signal.lfilter(b, a, p) / stage.gain
    return t + la_delay(params), p
