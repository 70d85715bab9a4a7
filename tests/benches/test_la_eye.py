import numpy as np
import pytest

from snorx.benches import la_eye
from snorx.measure import prbs
from snorx.model.params import UI


def nrz(jitter_ui, t_stop, dt=UI / 64, t_edge_ui=0.1, seed=5):
    """Random NRZ with edges centred on the bit boundaries, each moved by up to jitter_ui/2."""
    rng = np.random.default_rng(seed)
    count = int(t_stop / UI) + 2
    levels = 2.0 * rng.integers(0, 2, count) - 1
    shifts = rng.uniform(-jitter_ui / 2, jitter_ui / 2, count) * UI
    shifts[::7] = jitter_ui / 2 * UI
    shifts[3::7] = -jitter_ui / 2 * UI
    t = np.arange(0, t_stop, dt)
    v = np.full_like(t, levels[0])
    for n in range(1, count):
        start = n * UI + shifts[n] - t_edge_ui * UI / 2
        ramp = np.clip((t - start) / (t_edge_ui * UI), 0, 1)
        v += (levels[n] - levels[n - 1]) * ramp
    return t, 0.2 * v


def test_eye_width_of_a_known_jitter():
    t_start, t_stop = 3 * UI, 123 * UI
    t, v = nrz(0.3, t_stop + 2 * UI)
    width, height, count = la_eye.la_eye(t, v, t_start, t_stop)
    assert width == pytest.approx(0.7, abs=0.02)
    assert height == pytest.approx(0.4, abs=0.01)
    assert count == 120


def test_a_run_stopped_early_fails():
    t, v = nrz(0.1, 60 * UI)
    with pytest.raises(la_eye.EyeError, match="stops"):
        la_eye.la_eye(t, v, 3 * UI, 123 * UI)


def test_too_few_bits_fail():
    t, v = nrz(0.1, 60 * UI)
    with pytest.raises(la_eye.EyeError, match="fewer than 100"):
        la_eye.la_eye(t, v, 3 * UI, 55 * UI)


def test_window_holds_at_least_100_prbs_bits_after_the_warm_up():
    t_start, t_stop = la_eye.eye_window()
    assert (t_stop - t_start) / UI >= 100
    assert t_start > la_eye.T_IDLE + la_eye.WARMUP_BITS * UI


def test_stimulus_is_40_mvppd_on_the_matched_load():
    starts, levels = la_eye.tia_levels()
    assert levels[0] == 0.0
    assert levels[1:].max() - levels[1:].min() == pytest.approx(2 * 0.04)
    sent = (levels[1:] > 0).astype(int)
    assert sent[:8].tolist() == [1, 0] * 4
    assert sent[8:].tolist() == prbs.prbs7(la_eye.PRBS_BITS).tolist()
    assert np.allclose(np.diff(starts[1:]), UI)


def test_deck_sets_the_calibrated_code_and_loads_the_la_with_the_bank():
    text = la_eye.deck("h.spice", "n.spice", "channel.sp", 37, 15e-9, "la_eye.raw")
    code_lines = [line for line in text.splitlines() if line[:3] in {f"vc{bit}" for bit in range(6)}]
    assert code_lines == ["vc0 c0 vdd 0", "vc1 c1 0 0", "vc2 c2 vdd 0", "vc3 c3 0 0", "vc4 c4 0 0", "vc5 c5 vdd 0"]
    assert text.count(" clk_buf") == 8
    assert "sampler_bank" in text and "{vcc}" in text and "{vdd}" in text
