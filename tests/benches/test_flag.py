import numpy as np
import pytest

from snorx.benches import flag

T = np.linspace(0.0, 10e-9, 10001)


def square(period, high=1.2):
    return np.where((T // (period / 2)) % 2 == 1, high, 0.0)


def test_count_failures_counts_each_kind():
    v = square(2e-9)
    checks = [(0.5e-9, False, "false_sets"), (1.5e-9, True, "hold_lost"), (2.5e-9, True, "false_sets"),
              (3.5e-9, False, "hold_lost"), (4.5e-9, False, "clear_failed")]
    assert flag.count_failures(T, v, 0.6, checks) == {"false_sets": 1, "hold_lost": 1, "clear_failed": 0}
    assert flag.count_failures(T, v, 0.6, checks[::-1]) == {"false_sets": 1, "hold_lost": 1, "clear_failed": 0}


def test_count_failures_reads_polarity():
    v = square(2e-9)
    checks = [(1.5e-9, True, "missed_sets"), (3.5e-9, True, "missed_sets")]
    assert flag.count_failures(T, v, 0.6, checks)["missed_sets"] == 0
    assert flag.count_failures(T, 1.2 - v, 0.6, checks)["missed_sets"] == 2


def test_check_outside_the_run_fails():
    with pytest.raises(flag.FlagError):
        flag.count_failures(T, square(2e-9), 0.6, [(11e-9, True, "hold_lost")])


def test_held_margin_takes_the_smallest_signed_distance():
    diff = np.where(T < 5e-9, -0.25, 0.1) + 0.02 * np.sin(2 * np.pi * T / 1e-9)
    segments = [(0.0, 4e-9, -1), (6e-9, 10e-9, +1)]
    assert flag.held_margin(T, diff, segments) == pytest.approx(0.08, abs=1e-4)
    assert flag.held_margin(T, diff, segments[::-1]) == pytest.approx(0.08, abs=1e-4)
    assert flag.held_margin(T, diff, segments[:1]) == pytest.approx(0.23, abs=1e-4)


def test_held_margin_goes_negative_on_the_wrong_side():
    diff = np.full_like(T, 0.2)
    assert flag.held_margin(T, diff, [(1e-9, 2e-9, -1)]) == pytest.approx(-0.2)


def test_held_margin_rejects_empty_segments():
    with pytest.raises(flag.FlagError):
        flag.held_margin(T, T, [])
    with pytest.raises(flag.FlagError):
        flag.held_margin(T, T, [(12e-9, 13e-9, 1)])


def test_peak_margin_is_the_lowest_peak():
    diff = -0.25 + 0.5 * ((T > 2e-9) & (T < 2.05e-9)) + 0.3 * ((T > 6e-9) & (T < 6.05e-9))
    windows = [(1.9e-9, 2.2e-9), (5.9e-9, 6.2e-9)]
    assert flag.peak_margin(T, diff, windows) == pytest.approx(0.05)
    assert flag.peak_margin(T, diff, windows[::-1]) == pytest.approx(0.05)
    with pytest.raises(flag.FlagError):
        flag.peak_margin(T, diff, [(20e-9, 21e-9)])


def test_idle_segments_fill_the_gaps_between_edges():
    segments = flag.idle_segments([(5e-9, 6e-9), (2e-9, 3e-9)], 1e-9, 9e-9)
    assert segments == [(1e-9, 2e-9, -1), (3e-9, 5e-9, -1), (6e-9, 9e-9, -1)]


def test_blind_span_is_halfway_to_the_first_survivor():
    offsets = np.array([-10, 10, 30, 50, 70]) * 1e-12
    assert flag.blind_span(offsets, [0, 0, 0, 1, 1]) == pytest.approx(40e-12)
    assert flag.blind_span(offsets, [0, 1, 1, 1, 1]) == pytest.approx(0.0)


def test_blind_span_runs_past_a_lost_edge_after_a_survivor():
    offsets = np.array([-10, 10, 30, 50, 70, 90]) * 1e-12
    assert flag.blind_span(offsets, [0, 0, 1, 0, 1, 1]) == pytest.approx(60e-12)
    assert flag.blind_span(offsets, [0, 1, 0, 0, 1, 1]) == pytest.approx(60e-12)


@pytest.mark.parametrize("offsets, survived", [
    ([0, 10, 20], [0, 1]),
    ([20, 10, 0], [0, 0, 1]),
    ([0, 10, 20, 30], [1, 0, 0, 1]),
    ([0, 10, 20], [0, 0, 0]),
    ([0, 10, 20], [1, 1, 1]),
    ([0], [1]),
])
def test_blind_span_rejects_garbled_sweeps(offsets, survived):
    with pytest.raises(flag.FlagError):
        flag.blind_span(np.array(offsets) * 1e-12, survived)


def test_finer_offsets_fill_the_coarse_bracket():
    coarse = flag.coarse_offsets()
    survived = coarse > 200e-12
    fine = flag.finer_offsets(coarse, survived)
    last_lost = coarse[~survived].max()
    assert np.allclose(fine, last_lost + flag.STEP * np.arange(1, 4))
    assert fine.max() < coarse[survived].min()


def test_merged_sweeps_give_the_fine_boundary():
    coarse = flag.coarse_offsets()
    coarse_survived = coarse > 200e-12
    fine = flag.finer_offsets(coarse, coarse_survived)
    fine_survived = fine > 215e-12
    offsets, survived = flag.merge((coarse, coarse_survived), (fine, fine_survived))
    assert np.all(np.diff(offsets) > 0)
    expected = (fine[fine <= 215e-12].max() + fine[fine > 215e-12].min()) / 2
    assert flag.blind_span(offsets, survived) == pytest.approx(expected)
    assert flag.blind_span(*flag.merge((fine, fine_survived), (coarse, coarse_survived))) == pytest.approx(expected)


def test_blind_trials_place_each_edge_at_its_offset():
    offsets = flag.coarse_offsets()
    stimulus = flag.blind_stimulus(offsets)
    edges = np.nonzero(stimulus.a != stimulus.b)[0]
    assert len(edges) == len(offsets) == len(stimulus.clears) - 1
    assert np.allclose(flag.t_sample(edges) - np.array(stimulus.clears[1:]), offsets, rtol=0, atol=1e-15)
    reads = np.array([time for time, _, _ in stimulus.checks])
    assert np.all(reads[:-1] < stimulus.clears[2:])
    assert np.all(reads > np.array(stimulus.clears[1:]) + flag.CLEAR_WIDTH)
    assert reads[-1] < stimulus.t_stop


def test_sampler_edges_follow_their_phases():
    values = np.array([0, 1, 1, 0])
    a = flag.sampler_points(values, 0)
    b = flag.sampler_points(values, 1)
    a_edges = [t for t, _ in a[1::2]]
    b_edges = [t for t, _ in b[1::2]]
    assert np.allclose(np.array(b_edges) - np.array(a_edges), flag.STEP)
    centre = (a[1][0] + a[2][0]) / 2
    assert centre == pytest.approx(flag.spice.CLOCK_START + flag.UI + flag.Q_DELAY)
    assert [value for _, value in a] == [0, 0, 1, 1, 0]


def test_functional_run_has_two_single_ui_edges_and_a_sample_between_sampler_changes():
    stimulus = flag.functional_stimulus()
    assert np.nonzero(stimulus.a != stimulus.b)[0].tolist() == [24, 190]
    sample = flag.t_sample(24) - flag.spice.CLOCK_START - 24 * flag.UI
    b_settled = flag.STEP + flag.Q_DELAY
    a_changes = flag.UI + flag.Q_DELAY
    assert b_settled + 20e-12 < sample < a_changes - 20e-12


def test_second_edge_falls_well_inside_its_clear_pulse():
    stimulus = flag.functional_stimulus()
    rise = stimulus.clears[2]
    sample = flag.t_sample(190)
    assert rise + 5 * flag.UI < sample < rise + flag.CLEAR_WIDTH - 2 * flag.UI
    assert not any(rise < flag.t_sample(n) < rise + flag.CLEAR_WIDTH for n in (24,))


def test_cleared_needs_the_flag_below_zero_inside_each_pulse():
    state = np.where((T > 2.2e-9) & (T < 2.4e-9), -0.2, 0.2)
    clears = [2e-9, 5e-9]
    assert flag.cleared(T, state, clears).tolist() == [True, False]
    assert flag.cleared(T, state, clears[::-1]).tolist() == [False, True]
    with pytest.raises(flag.FlagError):
        flag.cleared(T, state, [12e-9])


def test_breakpoint_free_sources_hold_their_last_level():
    line = flag.clear_source([1e-9, 3e-9])[0]
    corners = [word.strip() for word in line.split("pwl(time,")[1].rstrip(")").split(",")]
    assert corners[-1] == corners[-3] == "0"
    assert float(corners[-2]) - float(corners[-4]) == pytest.approx(flag.HOLD_LAST)
    for line in flag.sampler_source("a", [0, 1, 1, 0, 1], 0)[0::2]:
        corners = [float(word) for word in line.split("pwl(time,")[1].rstrip(")").split(",")]
        assert corners[-1] == corners[-3]
        assert corners[-2] - corners[-4] == pytest.approx(flag.HOLD_LAST)
