import numpy as np
import pytest

from snorx.model import stimulus
from snorx.model.params import UI


def test_tia_levels_are_twice_the_stated_swing():
    starts, levels = stimulus.tia_levels()
    strong = levels[1:1 + stimulus.STRONG_BITS]
    weak = levels[1 + stimulus.STRONG_BITS:]
    assert levels[0] == 0.0
    assert strong.max() - strong.min() == pytest.approx(2 * 0.6)
    assert weak.max() - weak.min() == pytest.approx(2 * 0.04)


def test_weak_packet_starts_off_grid_by_0p37_ui():
    starts, _ = stimulus.tia_levels()
    first_weak = starts[1 + stimulus.STRONG_BITS]
    phase = (first_weak - stimulus.T_IDLE) / UI
    assert phase == pytest.approx(16.37)
    assert np.allclose(np.diff(starts[1 + stimulus.STRONG_BITS:]), UI)


def test_weak_packet_is_preamble_then_prbs7():
    preamble, payload, _ = stimulus.weak_bits()
    assert preamble.tolist() == [1, 0] * 8
    assert "".join(map(str, payload[:16])) == "0000001000001100"
    _, levels = stimulus.tia_levels()
    sent = (levels[1 + stimulus.STRONG_BITS:] > 0).astype(int)
    assert sent[:16].tolist() == [1, 0] * 8
    assert len(payload) == 144
    assert sent[16:16 + 144].tolist() == payload.tolist()


def test_pwl_edges_are_centred_on_bit_boundaries():
    points = stimulus.pwl_points(np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 1.0, -1.0]), 50e-12)
    expected = [(0.0, 0.0), (0.975e-9, 0.0), (1.025e-9, 1.0), (1.975e-9, 1.0), (2.025e-9, -1.0)]
    assert np.allclose(points, expected, rtol=0, atol=1e-18)


def test_power_window_covers_the_payload():
    times = stimulus.timeline()
    start, stop = times["t_power"]
    assert stop - start == pytest.approx(144 * UI)
    assert times["t_stop"] > stop
    assert times["t_stop"] - times["t_payload"] == pytest.approx((144 + 24) * UI)


def test_payload_holds_a_checked_word_at_every_boundary():
    # 128 bits, 7 of history and up to 7 more before the next cycle boundary
    assert stimulus.PAYLOAD_BITS >= 128 + 7 + 7
