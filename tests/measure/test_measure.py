import numpy as np
import pytest

from snorx import measure
from snorx.measure.prbs import prbs, prbs7

# first bits of x^7 + x^6 + 1 from the all-ones state, as ITU-T O.150 prints them
PRBS7_START = "00000010000011000010100011110010"


def test_prbs7_known_start():
    assert "".join(map(str, prbs7(32))) == PRBS7_START


def test_prbs7_period_is_127():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert int(bits[:127].sum()) == 64
    for period in (1, 7, 63, 126):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_prbs31_differs_from_prbs7_and_does_not_repeat_early():
    bits = prbs(31, 2000)
    assert not np.array_equal(bits[:127], bits[127:254])
    with pytest.raises(ValueError):
        prbs(7, 10, seed=0)


def test_align_finds_planted_errors_at_both_ends():
    sent = prbs7(96)
    received = np.concatenate([np.ones(20, np.uint8), sent, np.zeros(9, np.uint8)])
    received[20] ^= 1
    received[20 + 95] ^= 1
    assert measure.align(received, sent) == (20, 2)


def test_align_takes_the_fewer_errors_in_either_order():
    sent = prbs7(40)
    early = np.concatenate([sent, sent])
    early[3] ^= 1
    early[40 + 5] ^= 1
    early[40 + 6] ^= 1
    assert measure.align(early, sent) == (0, 1)
    late = np.concatenate([sent, sent])
    late[3] ^= 1
    late[4] ^= 1
    late[40 + 6] ^= 1
    assert measure.align(late, sent) == (40, 1)


def test_align_refuses_short_stream():
    with pytest.raises(measure.MeasureError):
        measure.align(prbs7(50), prbs7(96))


def square_lanes(words, period, vdd=1.2, edge=20e-12):
    """Eight lanes holding one word a clock period, changing on the clock's rising edge."""
    t = np.arange(0, period * (len(words) + 1), 1e-12)
    index = np.minimum((t // period).astype(int), len(words) - 1)
    lanes = [vdd * np.asarray(words)[index, k].astype(float) for k in range(8)]
    phase = (t % period) / period
    clock = np.where(phase < 0.5, vdd, 0.0)
    return t, lanes, clock


def test_decode_words_in_time_order_on_the_falling_edge():
    words = [[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 0, 1, 0, 0], [1, 1, 1, 1, 0, 0, 0, 0]]
    t, lanes, clock = square_lanes(words, 776e-12)
    bits, strobes = measure.decode_words(t, lanes, clock, 0.6)
    assert bits[:24].tolist() == sum(words, [])
    assert np.allclose(strobes[:3], (np.arange(3) + 0.5) * 776e-12, atol=2e-12)


def test_decode_words_rejects_wrong_lane_count():
    t, lanes, clock = square_lanes([[0] * 8], 776e-12)
    with pytest.raises(measure.MeasureError):
        measure.decode_words(t, lanes[:7], clock, 0.6)


def test_crossings_of_a_sine():
    t = np.linspace(0, 1e-9, 10001)
    v = np.cos(2 * np.pi * 2e9 * t)
    assert np.allclose(measure.crossings(t, v, 0.0, +1), [0.375e-9, 0.875e-9], atol=1e-13)
    assert np.allclose(measure.crossings(t, v, 0.0, -1), [0.125e-9, 0.625e-9], atol=1e-13)


def test_average_power_of_known_currents():
    t = np.linspace(0, 10e-9, 5001)
    i_vcc = -(0.2 + 0.05 * np.sin(2 * np.pi * 1e9 * t))
    i_vdd = -0.03 * np.ones_like(t)
    power = measure.average_power(t, [i_vcc, i_vdd], [2.5, 1.2], 1e-9, 9e-9)
    assert power == pytest.approx(2.5 * 0.2 + 1.2 * 0.03, rel=1e-3)


def test_average_power_window_outside_run_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, [np.zeros(11)], [2.5], 0.5e-9, 2e-9)


@pytest.mark.parametrize("flagged, phase", [
    ({3, 4}, 0),
    ({3}, 0),
    ({5, 6}, 2),
    ({7, 0}, 4),
    ({0, 1, 2}, 6),
    ({6, 7, 0, 1}, 4),
    ({1, 2, 3, 4}, 7),
])
def test_pick_phase(flagged, phase):
    flags = [int(k in flagged) for k in range(8)]
    assert measure.pick_phase(flags)[0] == phase


def test_pick_phase_without_flags_fails():
    with pytest.raises(measure.MeasureError):
        measure.pick_phase([0] * 8)
    with pytest.raises(measure.MeasureError):
        measure.pick_phase([1, 0, 0, 0, 1, 0, 0, 0])


def nrz(bits, ui, amplitude, edge, jitter, dt=0.1e-12):
    """NRZ of linear edges, each crossing moved by +jitter/2 or -jitter/2 in turn."""
    t = np.arange(0, len(bits) * ui, dt)
    v = np.full_like(t, amplitude * (2 * bits[0] - 1))
    shift = jitter / 2
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        shift = -shift
        centre = n * ui + shift
        start, end = centre - edge / 2, centre + edge / 2
        level_before, level_after = amplitude * (2 * bits[n - 1] - 1), amplitude * (2 * bits[n] - 1)
        ramp = np.clip((t - start) / (end - start), 0, 1)
        after = t >= start
        v[after] = level_before + (level_after - level_before) * ramp[after]
    return t, v


def test_eye_of_known_width_and_height():
    ui = 100e-12
    bits = prbs7(127).astype(int)
    t, v = nrz(bits, ui, 0.2, 20e-12, 30e-12)
    width, height, centre = measure.eye(t, v, ui, 2 * ui, 120 * ui)
    assert width == pytest.approx(0.7, abs=0.01)
    assert height == pytest.approx(0.4, abs=0.005)
    assert centre == pytest.approx(0.5, abs=0.02)


def test_eye_width_without_jitter_and_with_more_jitter():
    ui = 100e-12
    bits = prbs7(127).astype(int)
    t, v = nrz(bits, ui, 0.2, 20e-12, 0.0)
    assert measure.eye(t, v, ui, 2 * ui, 120 * ui)[0] == pytest.approx(1.0, abs=0.01)
    t, v = nrz(bits, ui, 0.2, 20e-12, 40e-12)
    assert measure.eye(t, v, ui, 2 * ui, 120 * ui)[0] == pytest.approx(0.6, abs=0.01)


def test_eye_of_flat_signal_fails():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.eye(t, np.full_like(t, 0.1), 100e-12, 0, 1e-9)
