import math

import numpy as np
import pytest

from snorx import measure, model
from snorx.model import stimulus

UI = model.UI
HEATED = model.CornerParams.nominal().replace(thermal_offset=5e-3, thermal_tau=5.5e-9)


def held_then_balanced(params, dt=UI / 64, t_hold=30e-9, t_after=30e-9, level=0.3, small=10e-3):
    """The first stage's thermal offset for level held at the LA input, then a 1010 of +-small."""
    t = np.arange(int(round((t_hold + t_after) / dt))) * dt
    bits = np.floor((t - t_hold) / UI).astype(int)
    x = np.where(t < t_hold, level, small * (1 - 2 * (bits % 2)))
    _, heat = model.heated_stage(params, x, dt)
    return t, heat


def test_thermal_offset_builds_up_over_a_long_run_and_relaxes_after_it():
    t, heat = held_then_balanced(HEATED)
    v_sat = HEATED.la_stages[0].v_sat
    full = 5e-3 * math.tanh(HEATED.la_stages[0].gain * 0.3 / v_sat)
    # the drive reaches the state half a UI late
    t_at = np.array([HEATED.thermal_tau, 30e-9])
    at = np.interp(t_at, t, heat)
    assert at == pytest.approx(full * (1 - np.exp(-(t_at - UI / 2) / HEATED.thermal_tau)), rel=0.01)

    # the 1010 keeps the first stage linear, where the loop's own gain slows the decay; its ripple is
    # averaged over a period
    lapse = np.array([1.0, 2.0, 3.0])
    after = np.array([heat[np.abs(t - t_mid) < UI].mean() for t_mid in 30e-9 + lapse * HEATED.thermal_tau]) / at[1]
    slowed = 1 - model.thermal_loop_gain(HEATED)
    assert after == pytest.approx(np.exp(-slowed * (lapse - UI / 2 / HEATED.thermal_tau)), rel=0.02)


def test_the_offset_follows_the_sign_of_the_run():
    _, up = held_then_balanced(HEATED, level=0.3)
    _, down = held_then_balanced(HEATED, level=-0.3, small=-10e-3)
    assert up.max() > 4e-3 and down == pytest.approx(-up, abs=1e-12)


@pytest.mark.parametrize("v_os", [0.0, 5e-3])
def test_balanced_patterns_leave_no_mean_offset(v_os):
    # the static offset does not heat the pair, so it shifts neither the mean nor the idle level
    dt = UI / 64
    t = np.arange(int(40e-9 / dt)) * dt
    bits = (t / UI).astype(int)
    for level in (0.1, 0.01):
        alternating = level * (1 - 2 * (bits % 2))
        _, heat = model.heated_stage(HEATED, alternating, dt, v_os)
        assert abs(heat[t > 10e-9].mean()) < 1e-3 * HEATED.thermal_offset
        assert np.abs(heat).max() < 0.02 * HEATED.thermal_offset
    _, idle = model.heated_stage(HEATED, np.zeros(1000), dt, v_os)
    assert np.abs(idle).max() < 1e-3 * HEATED.thermal_offset

    # a strong PRBS7 through the link: its runs move the offset, and its one spare one in 127 bits is all
    # that its mean may keep
    burst = model.Burst(t_start=0.37 * UI, vppd=0.6, preamble_bits=64, payload_bits=40 * 128, payload="prbs7")
    link = model.WordLink(HEATED, [burst], seed=1, v_os=v_os)
    offsets = []
    for _ in range(40):
        link.word(1, 32)
        offsets.append(link.heat[0])
    offsets = np.array(offsets[4:])
    assert np.abs(offsets).max() > 0.03 * HEATED.thermal_offset
    assert abs(offsets.mean()) < 2 * HEATED.thermal_offset / 127


def test_link_matches_the_reference_through_a_strong_run_and_the_idle_after_it():
    # the link holds its output once the LA is quiet, which it must not do before the thermal state has settled
    params = HEATED.replace(t_rj_rms=0.0, t_dj_pp=0.0)
    bursts = model.sequence(model.Burst(t_start=1e-9, vppd=0.6, preamble_bits=16, payload_bits=48, payload="ones"),
                            model.Burst(t_start=0.0, vppd=0.04, preamble_bits=64))
    link = model.WordLink(params, bursts, seed=1, v_os=1e-3)
    held, k_starts = [], []
    for _ in range(15):
        k_starts.append(link.k_done)
        link.word(1, 32)
        held.append(link.quiet_words > 2 and abs(link.heat[0]) < link.THERMAL_SETTLED)
    assert 4 < held.index(True) < 12 and all(held[held.index(True):])
    n = link.k_done - link.k_base
    assert link.k_base == 0
    reference = model.la_response(params, link.v_in[:n], link.dt, 1e-3)
    assert np.abs(reference - link.v_out[:n]).max() < 1e-5

    # up to the hold, within what the reference's fixed point leaves
    k_held = k_starts[held.index(True)]
    assert np.abs(reference - link.v_out[:n])[:k_held].max() < 1e-11


def lane_levels_with_a_run(ones):
    """The lane's packets with the strong one lengthened by a run of ones, and the time that the run adds."""
    starts, levels = stimulus.tia_levels()
    end = 1 + stimulus.STRONG_BITS
    run = stimulus.T_IDLE + (stimulus.STRONG_BITS + np.arange(ones)) * UI
    starts = np.concatenate([starts[:end], run, starts[end:] + ones * UI])
    levels = np.concatenate([levels[:end], np.full(ones, stimulus.STRONG_VPPD), levels[end:]])
    return starts, levels, ones * UI


@pytest.mark.parametrize("ones, narrower", [(0, (-0.01, 0.01)), (48, (0.02, 0.2))])
def test_a_long_run_narrows_the_lane_eye_through_the_thermal_term(ones, narrower):
    starts, levels, shift = lane_levels_with_a_run(ones)
    times = stimulus.timeline()
    widths = []
    for params in (HEATED.replace(thermal_offset=0.0), HEATED):
        t, v = model.sampler_waveform(params, starts, levels, times["t_stop"] + shift)
        widths.append(measure.eye(t, v, UI, *(np.array(times["t_power"]) + shift))[0])
    assert narrower[0] < widths[0] - widths[1] < narrower[1]


def test_the_statistical_eye_holds_no_thermal_term():
    cold = model.input_eye(HEATED.replace(thermal_offset=0.0), 40e-3, n_phases=32)
    hot = model.input_eye(HEATED, 40e-3, n_phases=32)
    assert hot["eye_height"] == cold["eye_height"] and hot["eye_width"] == cold["eye_width"]


@pytest.mark.parametrize("changes", [
    {"thermal_offset": 5e-3, "thermal_tau": 0.0},
    {"thermal_offset": float("nan"), "thermal_tau": 5e-9},
    {"thermal_offset": 5e-3, "thermal_tau": -1e-9},
    {"thermal_offset": 0.1, "thermal_tau": 5e-9},
])
def test_garbled_thermal_terms_fail(changes):
    with pytest.raises(model.ParamsError):
        model.CornerParams.nominal().replace(**changes)


def test_a_strong_thermal_loop_fails_its_check():
    nominal = model.CornerParams.nominal()
    first = nominal.la_stages[0]
    limit = model.THERMAL_LOOP_LIMIT * first.v_sat / first.gain
    nominal.replace(thermal_offset=-0.99 * limit, thermal_tau=5e-9)
    with pytest.raises(model.ParamsError, match="loop gain"):
        nominal.replace(thermal_offset=-1.01 * limit, thermal_tau=5e-9)
