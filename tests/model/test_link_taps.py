import numpy as np
import pytest

from snorx import model
from snorx.model import link as link_module

NOMINAL = model.CornerParams.nominal()
WORDS = 8


def burst_link(seed=3, **options):
    burst = model.burst_at(1, 0.37, 60e-3, payload_bits=1200, payload="prbs7", ppm=2.0, **options)
    return model.WordLink(NOMINAL, [burst], seed=seed, v_os=1e-3)


def step(link, phase_sels, words=WORDS):
    """Each word's results and every tap's decisions, jitter and noise after it."""
    results = []
    for _ in range(words):
        out = link.words(phase_sels, 33)
        results.append((out, [(tap.decisions.copy(), tap.jitter.copy(), tap.noise.copy()) for tap in link.taps]))
    return results


def test_taps_like_tap_0_give_its_flags_and_data():
    alone = burst_link()
    own = [alone.word(0b100, 33) for _ in range(WORDS)]

    link = burst_link()
    for _ in range(2):
        link.add_tap(3, NOMINAL.t_rj_rms, NOMINAL.t_dj_pp)
    assert len(link.taps) == 3
    for out, arrays in step(link, [0b100] * 3):
        assert out[0] == out[1] == out[2]
        for decisions, jitter, noise in arrays[1:]:
            assert np.array_equal(decisions, arrays[0][0])
            assert np.array_equal(jitter, arrays[0][1]) and np.array_equal(noise, arrays[0][2])
    assert [out[0] for out, _ in step(burst_link(), [0b100])] == own
    assert any(flags for flags, _ in own) and any(data for _, data in own)


def test_taps_of_other_seeds_draw_other_jitter_and_decisions():
    link = burst_link()
    link.add_tap(4, NOMINAL.t_rj_rms, NOMINAL.t_dj_pp)
    results = step(link, [0b100, 0b100])
    assert all(not np.array_equal(arrays[0][1], arrays[1][1]) for _, arrays in results)
    assert any(not np.array_equal(arrays[0][0], arrays[1][0]) for _, arrays in results)


def test_a_tap_draws_its_own_jitter_and_follows_the_burst_without_one():
    link = burst_link(t_rj_rms=0.0, t_dj_pp=20e-12)
    wide = link.add_tap(5, 0.0, 36e-12)
    following = link.add_tap(6)
    step(link, [1, 1, 1], words=3)
    assert np.allclose(np.abs(link.taps[0].jitter), 10e-12)
    assert np.allclose(np.abs(link.taps[wide].jitter), 18e-12)
    assert np.allclose(np.abs(link.taps[following].jitter), 10e-12)


def test_the_la_runs_once_a_word_whatever_the_taps(monkeypatch):
    calls = []
    run_la = link_module.run_la

    def counted(*args):
        calls.append(args[3] - args[2])
        return run_la(*args)

    monkeypatch.setattr(link_module, "run_la", counted)
    link = burst_link()
    for seed in range(4, 9):
        link.add_tap(seed, 2e-12, 30e-12)
    step(link, [0b1000] * 6)
    assert len(calls) == WORDS and all(points > 2000 for points in calls)


def test_each_tap_keeps_the_last_ui_of_the_word_before():
    link = burst_link()
    link.add_tap(9, 1e-12, 18e-12)
    assert all(tap.last_sample == 0 and not tap.previous_last_row.any() for tap in link.taps)
    before = None
    for _ in range(WORDS):
        link.words([0b10, 0b1000], 32)
        if before is not None:
            for tap, row in zip(link.taps, before):
                assert np.array_equal(tap.previous_last_row, row)
        before = [tap.decisions[-1].copy() for tap in link.taps]
        assert [tap.last_sample for tap in link.taps] == [int(row[-1]) for row in before]
    assert link.decisions is not link.taps[1].decisions
    assert np.array_equal(link.decisions, link.taps[0].decisions) and link.last_sample == link.taps[0].last_sample


def test_word_steps_every_tap_on_its_last_phase():
    link = burst_link()
    link.add_tap(3, NOMINAL.t_rj_rms, NOMINAL.t_dj_pp)
    link.words([0b100, 0b100], 33)
    flags, data = link.word(0b100, 33)
    assert (link.taps[1].flags, link.taps[1].data) == (flags, data)
    with pytest.raises(ValueError):
        link.words([0b100], 33)
