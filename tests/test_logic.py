import random

import numpy as np
import pytest

from snorx import logic, measure, prbs, rtl
from snorx.logic import LOOK_WORDS, Logic, flag_counts, pick_phase_code, successive_approximation


def counts_of(*phases, words=4):
    counts = [0] * 8
    for phase in phases:
        counts[phase % 8] = words
    return tuple(counts)


def run_flags(words):
    reference = Logic()
    return [reference.step(flags, 64) for flags in words]


def test_flags_3_and_4_pick_phase_0():
    assert pick_phase_code(counts_of(3, 4)) == 0
    assert pick_phase_code(counts_of(3, 4, words=1)) == 0


def test_single_flag_is_a_tie_that_rounds_up():
    for phase in range(8):
        assert pick_phase_code(counts_of(phase)) == (phase + 5) % 8


def test_pick_wraps_across_phase_7_and_0():
    assert pick_phase_code(counts_of(7, 0)) == 4
    assert pick_phase_code(counts_of(6, 7, 0)) == 4
    assert pick_phase_code(counts_of(0, 1)) == 5


def test_pick_agrees_with_the_floating_rule():
    for flags in range(1, 256):
        pattern = [(flags >> k) & 1 for k in range(8)]
        try:
            expected, _ = measure.pick_phase(pattern)
        except measure.MeasureError:
            assert pick_phase_code(flag_counts(flags)) is None
            continue
        assert pick_phase_code(flag_counts(flags)) == expected, f"flags {flags:08b}"


def test_weighted_pick_agrees_with_the_centroid():
    rng = random.Random(5)
    for _ in range(3000):
        counts = tuple(rng.randint(0, rng.choice([4, LOOK_WORDS])) for _ in range(8))
        vector = sum(n * np.exp(2j * np.pi * (k + 0.5) / 8) for k, n in enumerate(counts))
        if abs(vector) < 1e-9:
            assert pick_phase_code(counts) is None
            continue
        centre = (np.angle(vector) / (2 * np.pi) * 8) % 8
        assert pick_phase_code(counts) == int(np.floor(centre + 4.5 + 1e-9)) % 8, counts


def test_garbled_counts_fail():
    with pytest.raises(ValueError):
        pick_phase_code((1, 0, 0))
    with pytest.raises(ValueError):
        pick_phase_code((LOOK_WORDS + 1, 0, 0, 0, 0, 0, 0, 0))
    with pytest.raises(ValueError):
        pick_phase_code((-1, 0, 0, 0, 0, 0, 0, 0))


def test_centre_one_step_away_restarts_only_beyond_one_step():
    # phase 0 implies a centre at 4; the edges of flags 3 and 4 centre there
    assert not logic.centre_away(counts_of(3, 4), 0)
    assert not logic.centre_away(counts_of(3, 4, 5, words=2), 0)
    assert logic.centre_away(counts_of(4, 5), 0)
    assert logic.centre_away(counts_of(2, 3), 0)
    assert logic.centre_away(counts_of(7, 0), 0)


def test_single_flag_and_one_phase_hole_are_bursts():
    assert run_flags([1 << 3] * 7)[-1].in_burst
    assert run_flags([1 << 2 | 1 << 4] * 7)[-1].in_burst
    assert run_flags([0b10000001] * 7)[-1].in_burst


def test_scattered_moving_and_full_flags_are_idle():
    assert not any(out.in_burst for out in run_flags([0b01110111] * 12))
    assert not any(out.in_burst for out in run_flags([0b01010101] * 12))
    assert not any(out.in_burst for out in run_flags([0xff] * 12))
    assert not any(out.in_burst for out in run_flags([0] * 12))
    assert not any(out.in_burst for out in run_flags([1 << (2 * n % 8) for n in range(12)]))


def test_burst_locks_and_walks_through_overlapping_pairs():
    outs = run_flags([1 << 1] * 16)
    path = [out.phase_sel for out in outs]
    assert all(path)
    assert path[-1] == 1 << 6 and outs[-1].locked
    steps = [select for index, select in enumerate(path) if index == 0 or select != path[index - 1]]
    assert steps == [0x01, 0x81, 0xc0, 0x40]


def run_one_sided(flags, words=14):
    reference = Logic()
    return [reference.step(flags, 0) for _ in range(words)]


def test_weak_burst_on_the_data_sampler_starts_after_a_full_run():
    # edges around sampler 0, the data phase after reset, so its data reads the offset only
    outs = run_one_sided(0b11000011)
    first = next(index for index, out in enumerate(outs) if out.in_burst)
    assert first == 2 + 6
    assert outs[-1].phase_sel == 1 << 4


def test_one_sided_data_away_from_the_edges_stays_idle():
    assert not any(out.in_burst for out in run_one_sided(0b00111100))
    assert not any(out.in_burst for out in run_one_sided(0b11000010))
    assert not any(out.in_burst for out in run_one_sided(0b00000011))


def tail_then_settled(tail_words=6, words=40):
    return [0b00111000] * tail_words + [0b00011000] * (words - tail_words)


def test_second_look_moves_a_tie_one_step_toward_the_longer_count():
    outs = run_flags(tail_then_settled())
    first_lock = next(index for index, out in enumerate(outs) if out.locked)
    assert outs[first_lock].phase_sel == 1 << 1
    assert outs[-1].phase_sel == 1 << 0 and outs[-1].locked
    changes = [index for index in range(1, len(outs)) if outs[index].phase_sel != outs[index - 1].phase_sel]
    assert changes[-1] < 2 + 4 + 16 + 4


def test_second_look_keeps_a_tie_that_lasts():
    outs = run_flags([0b00111000] * 40)
    assert all(out.phase_sel == 1 << 1 for out in outs[12:])
    assert outs[-1].locked


def offset_sign(v_os_mv, lsb_mv=1.3):
    trials = []

    def sign_of_code(code):
        trials.append(code)
        return v_os_mv + lsb_mv * (code - 32) > 0

    return sign_of_code, trials


def test_successive_approximation_on_a_positive_offset():
    sign_of_code, trials = offset_sign(10.0)
    assert successive_approximation(sign_of_code) == (24, False)
    assert trials == [32, 16, 24, 28, 26, 25]


def test_successive_approximation_on_a_negative_offset():
    sign_of_code, trials = offset_sign(-10.0)
    assert successive_approximation(sign_of_code) == (39, False)
    assert trials == [32, 48, 40, 36, 38, 39]


def test_calibration_fails_at_both_end_codes():
    assert successive_approximation(lambda code: True) == (0, True)
    assert successive_approximation(lambda code: False) == (63, True)


@pytest.mark.parametrize("v_os_mv", [10.0, -10.0, 60.0, -60.0])
def test_word_logic_calibrates_like_the_function(v_os_mv):
    sign_of_code, _ = offset_sign(v_os_mv)
    reference = Logic()
    out = reference.output()
    for _ in range(60):
        out = reference.step(0, 128 if sign_of_code(out.dac_code) else 0)
    assert out.ready
    assert (out.good_code, out.cal_fail) == successive_approximation(offset_sign(v_os_mv)[0])


def test_prbs_checker_counts_three_mismatches_per_error():
    bits = prbs.prbs7(3 * 128)
    words = [int("".join(map(str, bits[n * 128:(n + 1) * 128][::-1])), 2) for n in range(3)]
    history = words[0] >> 97
    assert logic.prbs_errors(words[1], history, 7) == 0
    assert logic.prbs_errors(words[1] ^ 1 << 40, history, 7) == 3
    assert logic.prbs_errors(words[1], history, 31) > 20


def test_rtl_matches_the_reference_on_random_words(tmp_path):
    rng = random.Random(9)
    words = []
    for _ in range(300):
        centre = rng.randrange(8)
        flags = rng.choice([0, 0xff, 1 << centre, 3 << centre & 0xff, rng.randrange(256)])
        words.append((flags, rng.getrandbits(128), None, rng.randrange(6)))
    assert rtl.mismatches(words, tmp_path) == []


def test_rtl_matches_the_reference_through_the_second_look(tmp_path):
    rng = random.Random(11)
    words = [(flags, rng.getrandbits(128)) for flags in tail_then_settled() + [0] * 12 + [0b00111000] * 40]
    assert rtl.mismatches(words, tmp_path) == []


def test_rtl_matches_the_reference_on_a_weak_burst_at_the_data_sampler(tmp_path):
    rng = random.Random(13)
    flags = [0] * 4 + [0b11000011] * 14 + [0b00000011] * 8 + [0b11000010] * 10 + [0b10000011] * 12
    words = [(flag, 0 if index % 3 else (1 << 128) - 1) for index, flag in enumerate(flags)]
    words += [(0b00011000, rng.getrandbits(128)) for _ in range(12)]
    assert rtl.mismatches(words, tmp_path) == []
