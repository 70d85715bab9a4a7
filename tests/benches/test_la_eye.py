import re

import numpy as np
import pytest

from snorx import measure
from snorx.benches import la_eye
from snorx.measure import prbs
from snorx.model import channel, stimulus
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


def la_output(offset_ui, decay_bits, dt=UI / 64, t_edge_ui=0.2):
    """The bench's bits at the LA output, with ones stretched by an offset that decays after the strong packet."""
    starts, levels = la_eye.tia_levels()
    t_arrive = channel.delay_s() + stimulus.LA_DELAY
    t_weak = la_eye.T_IDLE + len(la_eye.strong_bits()) * UI
    t = np.arange(0, la_eye.eye_window()[1] + 2 * UI, dt)
    v = np.full_like(t, -1.0)
    signs = np.where(levels > 0, 1.0, -1.0)
    for start, before, after in zip(starts[1:], signs[:-1], signs[1:]):
        if after == before:
            continue
        stretch = offset_ui * np.exp(-max(start - t_weak, 0.0) / (decay_bits * UI)) * UI / 2
        edge = start + t_arrive - after * stretch
        v += (after - before) * np.clip((t - edge) / (t_edge_ui * UI) + 0.5, 0, 1)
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


def test_nan_in_the_window_fails():
    t, v = nrz(0.1, 125 * UI)
    v[len(v) // 2] = np.nan
    with pytest.raises(la_eye.EyeError, match="NaN"):
        la_eye.la_eye(t, v, 3 * UI, 123 * UI)


def test_strong_packet_is_600_mvppd_then_40_mvppd_on_the_matched_load():
    starts, levels = la_eye.tia_levels()
    strong, weak = len(la_eye.strong_bits()), len(la_eye.weak_bits())
    assert levels[0] == 0.0
    assert np.abs(levels[1:strong + 1]) == pytest.approx(0.6)
    assert np.abs(levels[strong + 1:]) == pytest.approx(0.04)
    assert len(levels) == 1 + strong + weak
    assert starts[1] == la_eye.T_IDLE


def test_strong_packet_is_prbs7_then_a_run_of_at_least_32():
    sent = la_eye.strong_bits()
    prefix = prbs.prbs7(la_eye.STRONG_PRBS_BITS, seed=stimulus.STRONG_SEED)
    assert sent[:la_eye.STRONG_PRBS_BITS].tolist() == prefix.tolist()
    assert la_eye.RUN_BITS >= 32
    assert sent[la_eye.STRONG_PRBS_BITS:].tolist() == [la_eye.RUN_BIT] * la_eye.RUN_BITS
    assert la_eye.strong_run(*la_eye.tia_levels()) == la_eye.RUN_BITS


def test_run_opposes_the_weak_preamble():
    assert la_eye.RUN_BIT != la_eye.weak_bits()[0]


def test_weak_packet_is_the_preamble_then_prbs7():
    sent = la_eye.weak_bits()
    assert sent[:16].tolist() == [1, 0] * 8
    assert sent[16:].tolist() == prbs.prbs7(la_eye.PRBS_BITS).tolist()


def test_weak_packet_follows_with_no_guard_time():
    starts, levels = la_eye.tia_levels()
    strong = len(la_eye.strong_bits())
    assert np.allclose(np.diff(starts[1:]), UI)
    assert starts[strong + 1] - starts[strong] == pytest.approx(UI)


def test_deck_carries_the_strong_packet_into_the_weak_one_without_a_gap():
    text = la_eye.deck("h.spice", "n.spice", "channel.sp", 37, 15e-9, "la_eye.raw")
    body = re.search(r"^vtiap tiap vcc pwl\((.*)\)$", text, re.M).group(1)
    pairs = re.findall(r"([\d.]+)p \{-0\.4([+-][\d.]+)\}", body)
    times = np.array([float(time) for time, _ in pairs]) * 1e-12
    values = np.array([float(value) for _, value in pairs])
    t_weak = la_eye.T_IDLE + len(la_eye.strong_bits()) * UI
    edge = stimulus.TIA_EDGE_2080 / 0.6
    before = values[times < t_weak - edge / 2 - 1e-15]
    after = values[times > t_weak + edge / 2 + 1e-15]
    assert before[-1] == pytest.approx(0.3 * (2 * la_eye.RUN_BIT - 1))
    assert after[0] == pytest.approx(0.02)
    assert np.all(np.abs(values[(times > t_weak - edge) & (times < t_weak + edge)]) > 0.01)


def test_strong_run_refuses_a_guard_time():
    starts, levels = la_eye.tia_levels()
    strong = len(la_eye.strong_bits())
    starts[strong + 1:] += 5 * UI
    with pytest.raises(la_eye.EyeError, match="guard time"):
        la_eye.strong_run(starts, levels)


def test_strong_run_refuses_an_idle_gap():
    starts, levels = la_eye.tia_levels()
    strong = len(la_eye.strong_bits())
    levels = np.insert(levels, strong + 1, 0.0)
    starts = np.insert(starts, strong + 1, starts[strong + 1])
    with pytest.raises(la_eye.EyeError, match="not followed by a weak symbol"):
        la_eye.strong_run(starts, levels)


def test_strong_run_refuses_a_stimulus_without_a_strong_packet():
    starts, levels = la_eye.tia_levels()
    with pytest.raises(la_eye.EyeError, match="no strong packet"):
        la_eye.strong_run(starts, np.clip(levels, -0.04, 0.04))


def test_window_opens_at_the_first_prbs_bit_and_holds_at_least_100():
    t_start, t_stop = la_eye.eye_window()
    t_arrive = channel.delay_s() + stimulus.LA_DELAY
    t_weak = la_eye.T_IDLE + len(la_eye.strong_bits()) * UI
    assert t_start == pytest.approx(t_weak + 16 * UI + t_arrive)
    assert la_eye.first_judged_bit(t_start) == 16
    assert round((t_stop - t_start) / UI) == la_eye.PRBS_BITS >= 100


def test_window_sees_the_offset_of_the_first_weak_bits():
    t_start, t_stop = la_eye.eye_window()
    t, v = la_output(0.0, 10.0)
    clean, _, _ = la_eye.la_eye(t, v, t_start, t_stop)
    t, v = la_output(0.6, 10.0)
    spoilt, _, count = la_eye.la_eye(t, v, t_start, t_stop)
    late, _, _ = measure.eye(t, v, UI, t_start + 8 * UI, t_stop)
    assert clean == pytest.approx(1.0, abs=0.01)
    assert spoilt < late - 0.02
    assert count == la_eye.PRBS_BITS


def test_deck_sets_the_calibrated_code_and_loads_the_la_with_the_bank():
    text = la_eye.deck("h.spice", "n.spice", "channel.sp", 37, 15e-9, "la_eye.raw")
    code_lines = [line for line in text.splitlines() if line[:3] in {f"vc{bit}" for bit in range(6)}]
    assert code_lines == ["vc0 c0 vdd 0", "vc1 c1 0 0", "vc2 c2 vdd 0", "vc3 c3 0 0", "vc4 c4 0 0", "vc5 c5 vdd 0"]
    assert text.count(" clk_buf") == 8
    assert "sampler_bank" in text and "{vcc}" in text and "{vdd}" in text
