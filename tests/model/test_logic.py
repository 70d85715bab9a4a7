import random

import numpy as np
import pytest

from snorx import measure
from snorx.benches import rtl
from snorx.measure import prbs
from snorx.model import logic
from snorx.model.logic import (COUNT_MAX, LATE_WORDS, REG_CODES, Logic, flag_counts, late_pick,
                               pick_phase_code, successive_approximation)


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
        counts = tuple(rng.randint(0, rng.choice([4, COUNT_MAX])) for _ in range(8))
        vector = sum(n * np.exp(2j * np.pi * (k + 0.5) / 8) for k, n in enumerate(counts))
        if abs(vector) < 1e-9:
            assert pick_phase_code(counts) is None
            continue
        centre = (np.angle(vector) / (2 * np.pi) * 8) % 8
        assert pick_phase_code(counts) == int(np.floor(centre + 4.5 + 1e-9)) % 8, counts


@pytest.mark.parametrize("pick, most", [(pick_phase_code, COUNT_MAX), (late_pick, LATE_WORDS)])
def test_garbled_counts_fail(pick, most):
    with pytest.raises(ValueError):
        pick((1, 0, 0))
    with pytest.raises(ValueError):
        pick((most + 1, 0, 0, 0, 0, 0, 0, 0))
    with pytest.raises(ValueError):
        pick((-1, 0, 0, 0, 0, 0, 0, 0))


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


TIE = 0b00111000
SETTLED = 0b00011000
HIGH_TIE = 0b11100000
HIGH_SETTLED = 0b01100000
WIDE = 0b00110011
GAPPY = 0b10101000


def run_words(words):
    reference = Logic()
    outs, states = [], []
    for flags in words:
        outs.append(reference.step(flags, 64))
        states.append((reference.state, reference.age, reference.late_counts))
    return outs, states


def first_locked(outs, start=0):
    return next(index for index in range(start, len(outs)) if outs[index].locked)


def looks(states):
    """Words at which the late look picks, the age having reached LATE_WORDS at the word before."""
    return [index for index in range(1, len(states)) if states[index - 1][1] == LATE_WORDS]


def test_late_pick_on_known_counts():
    assert late_pick((0, 0, 0, 8, 8, 7, 0, 0)) == 0
    assert late_pick((0, 0, 0, 8, 8, 0, 0, 0)) == 0
    assert late_pick((0, 0, 0, 0, 0, 8, 8, 6)) == 2
    assert late_pick((0, 0, 0, 2, 8, 8, 8, 1)) == 1


def test_late_pick_tie_rounds_up():
    assert late_pick((0, 0, 0, 8, 8, 8, 0, 0)) == 1
    for phase in range(8):
        assert late_pick(counts_of(phase, words=LATE_WORDS)) == (phase + 5) % 8


def test_late_pick_wraps_across_phase_7_and_0():
    assert late_pick(counts_of(7, 0, words=LATE_WORDS)) == 4
    assert late_pick(counts_of(6, 7, 0, words=3)) == 4
    assert late_pick((8, 0, 0, 0, 0, 0, 8, 8)) == 4
    assert late_pick((8, 8, 0, 0, 0, 0, 0, 2)) == 5


def test_late_pick_agrees_with_the_first_pick_on_even_clusters():
    for start in range(8):
        for width in range(1, 6):
            # an even cluster picks the same at any count, and the first pick takes one word's
            first = pick_phase_code(counts_of(*range(start, start + width), words=1))
            for words in (1, LATE_WORDS):
                counts = counts_of(*range(start, start + width), words=words)
                assert late_pick(counts) == first, counts


def test_late_pick_needs_exactly_one_start():
    assert late_pick((0,) * 8) is None
    assert late_pick(counts_of(1, 5, words=3)) is None
    assert late_pick(counts_of(0, 1, 4, 5)) is None
    assert late_pick((1,) * 8) is None
    assert late_pick(counts_of(0, 1, 2, 4, 5, 6)) is None


def test_late_pick_takes_a_cluster_six_positions_wide():
    assert late_pick((8, 8, 4, 0, 8, 0, 0, 0)) == 6
    assert late_pick((8, 8, 4, 0, 8, 8, 0, 0)) == 7
    assert late_pick((0, 0, 1, 8, 8, 8, 8, 1)) == 1
    assert late_pick((1, 8, 8, 8, 8, 8, 1, 0)) is None


def tie_then_drift():
    return [0] * 4 + [TIE] * 8 + [TIE, SETTLED, TIE, TIE] * 6


def tie_that_lasts():
    return [0] * 4 + [TIE] * 40


def third_look_then_tie():
    return [0] * 4 + [TIE] * 21 + [TIE, SETTLED, TIE, TIE] * 3 + [TIE] * 24


def two_steps_away():
    # a single word two steps away between flagless words sets restart but never fires it
    return [0] * 4 + [SETTLED] * 11 + [0] * 4 + [HIGH_SETTLED] + [0] * 3 + [SETTLED] * 12


def restart_then_drift():
    return [0] * 4 + [1 << 3] * 32 + [HIGH_TIE] * 10 + [HIGH_TIE, HIGH_SETTLED, HIGH_TIE, HIGH_TIE] * 8


def hold_then_agree():
    return [0] * 8 + [1 << 3] * 12 + [1 << 6] * 3 + [0b00100010] * 30 + [1 << 3] * 6 + [0] * 3 + [1 << 3] * 8


def hold_then_tie():
    return hold_then_agree() + [TIE] * 24


def flagless_gaps():
    return [0] * 4 + [SETTLED] * 8 + ([SETTLED] + [0] * 7) * 6


def locked_on_phase_0():
    # the probes that follow start at a late look, so the next look comes after them
    return [0] * 4 + [SETTLED] * 34 + [0] * 3


def moved_across_flagless():
    return locked_on_phase_0() + [HIGH_SETTLED] + [0] * 3 + [HIGH_SETTLED] + [0] * 3


def moved_apart():
    return locked_on_phase_0() + [HIGH_SETTLED] + [0] * 3 + [SETTLED] + [0] * 3 + [HIGH_SETTLED] + [0] * 3


def moved_through_wide_words():
    return locked_on_phase_0() + [HIGH_SETTLED] + [WIDE] + [HIGH_SETTLED] + [WIDE] * 3


SEVEN_WIDE = 0b11101111
SPLIT = 0b11010011
NEAR_7 = 0b00001100
NEAR_7_WIDE = 0b10101100
GROUPS = 0b00101100


def seven_wide_burst():
    return [0] * 4 + [SEVEN_WIDE] * 12


def moved_to_a_split_burst():
    return locked_on_phase_0() + [SPLIT] * 10


def locked_on_phase_7():
    return [0] * 4 + [NEAR_7] * 34 + [0] * 3


def late_counts_six_wide():
    # one wide word in four keeps every window's centre within one step, so only the late look can move
    return locked_on_phase_7() + ([NEAR_7_WIDE] + [NEAR_7] * 3) * 6


def groups_after_the_third_look():
    return locked_on_phase_7() + [GROUPS] * 40


def moved_through_gappy_words():
    return locked_on_phase_0() + [GAPPY] * 6


def test_late_look_moves_a_tie_one_step():
    outs, states = run_words(tie_then_drift())
    lock = first_locked(outs)
    assert outs[lock].phase_sel == 1 << 1
    look = looks(states)[0]
    assert states[look - 1][2] == (0, 0, 0, 8, 8, 7, 0, 0)
    assert not outs[look].locked
    assert outs[-1].phase_sel == 1 << 0 and outs[-1].locked
    changes = [index for index in range(1, len(outs)) if outs[index].phase_sel != outs[index - 1].phase_sel]
    assert changes[-1] <= look + 2


def test_late_look_keeps_a_tie_that_lasts():
    outs, states = run_words(tie_that_lasts())
    lock = first_locked(outs)
    assert all(out.phase_sel == 1 << 1 and out.locked for out in outs[lock:])
    assert {age for _, age, _ in states[lock:]} == set(range(1, LATE_WORDS + 1)) and states[-1][1] != 0


def test_late_look_goes_on_after_the_third():
    outs, states = run_words(third_look_then_tie())
    third = looks(states)[2]
    assert outs[third - 1].phase_sel == 1 << 1 and not outs[third].locked
    later = [look for look in looks(states)[3:] if not outs[look].locked]
    assert later and outs[later[0] - 1].phase_sel == 1 << 0
    assert outs[-1].phase_sel == 1 << 1 and outs[-1].locked


def test_late_look_does_not_move_two_steps():
    outs, states = run_words(two_steps_away())
    look = looks(states)[1]
    assert late_pick(states[look - 1][2]) == 2
    lock = first_locked(outs)
    assert all(out.phase_sel == 1 << 0 and out.locked for out in outs[lock:])


def test_restart_arms_the_late_look_again():
    words = restart_then_drift()
    outs, states = run_words(words)
    restart = next(index for index in range(1, len(outs)) if outs[index - 1].locked and not outs[index].locked)
    assert states[restart][1] == 1 and states[restart][2] == flag_counts(HIGH_TIE)
    relock = first_locked(outs, restart)
    assert outs[relock].phase_sel == 1 << 3
    assert outs[-1].phase_sel == 1 << 2 and outs[-1].locked


def test_hold_locks_after_two_agreeing_words():
    words = hold_then_agree()
    outs, states = run_words(words)
    first = words.index(1 << 3, 20)
    assert outs[first + 1].search_timeout and not outs[first + 1].locked
    assert not outs[first + 2].locked
    assert outs[first + 3].locked and not outs[first + 3].search_timeout
    assert states[first + 3][1] == 1
    assert all(out.locked and out.phase_sel == 1 << 0 for out in outs[first + 3:])


def test_hold_to_locked_arms_the_late_look():
    outs, _ = run_words(hold_then_tie())
    lock = first_locked(outs, len(hold_then_agree()) - 10)
    assert outs[lock].phase_sel == 1 << 0
    assert outs[-1].phase_sel == 1 << 1 and outs[-1].locked


def test_flagless_words_change_nothing():
    outs, _ = run_words(flagless_gaps())
    lock = first_locked(outs)
    held = {(out.phase_sel, out.locked, out.dac_code, out.in_burst) for out in outs[lock:]}
    assert held == {(outs[lock].phase_sel, True, outs[lock].dac_code, True)}


def test_only_flagged_words_count_toward_a_restart():
    base = len(locked_on_phase_0())
    _, states = run_words(moved_across_flagless())
    assert any(state == logic.SEARCH for state, _, _ in states[base:])
    _, states = run_words(moved_apart())
    assert all(state in (logic.LOCKED, logic.WALK) for state, _, _ in states[base:])


def test_wide_words_count_toward_no_restart():
    outs, _ = run_words(moved_through_wide_words())
    assert all(out.locked and out.phase_sel == 1 << 0 for out in outs[len(locked_on_phase_0()):])
    outs, _ = run_words(locked_on_phase_0() + [HIGH_SETTLED] * 4)
    assert not outs[-1].locked


def test_gappy_words_within_six_phases_restart():
    # dual-Dirac jitter can leave two holes in the flags of one burst, and such a word still has a centre
    outs, _ = run_words(moved_through_gappy_words())
    assert not outs[-1].locked or outs[-1].phase_sel != 1 << 0


def test_word_over_seven_phases_starts_a_burst():
    # 36 ps of dual-Dirac jitter and a weak burst's offset split leave one flag of eight clear
    outs, states = run_words(seven_wide_burst())
    start = next(index for index, out in enumerate(outs) if out.in_burst)
    assert start <= 4 + 2 + 4
    assert outs[-1].locked and outs[-1].phase_sel == 1 << logic.WORD_PICK[SEVEN_WIDE]


def test_split_burst_restarts_a_lock():
    base = len(locked_on_phase_0())
    outs, states = run_words(moved_to_a_split_burst())
    assert any(state == logic.SEARCH for state, _, _ in states[base:])
    assert logic.WORD_PICK[SPLIT] == 4 and outs[-1].phase_sel != 1 << 0


def test_late_look_over_six_positions_walks_one_step():
    base = len(locked_on_phase_7())
    outs, states = run_words(late_counts_six_wide())
    assert outs[base - 1].phase_sel == 1 << 7
    assert all(state != logic.SEARCH for state, _, _ in states[base:])
    assert outs[-1].phase_sel == 1 << 0 and outs[-1].locked


def test_late_look_moves_after_the_third_look():
    base = len(locked_on_phase_7())
    outs, states = run_words(groups_after_the_third_look())
    walks = [index for index in range(base, len(outs)) if states[index - 1][0] == logic.LOCKED
             and states[index][0] == logic.WALK]
    assert walks and len([look for look in looks(states) if look <= walks[0]]) > 3
    assert outs[-1].phase_sel == 1 << 0 and outs[-1].locked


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


@pytest.mark.parametrize("sequence", [tie_then_drift, tie_that_lasts, third_look_then_tie, two_steps_away,
                                      restart_then_drift, hold_then_agree, hold_then_tie, flagless_gaps,
                                      moved_across_flagless, moved_apart, moved_through_wide_words,
                                      moved_through_gappy_words, seven_wide_burst, moved_to_a_split_burst,
                                      late_counts_six_wide, groups_after_the_third_look])
def test_rtl_matches_the_reference_through_the_late_look(sequence, tmp_path):
    rng = random.Random(11)
    words = [(flags, rng.getrandbits(128), None, REG_CODES) for flags in sequence()]
    assert rtl.mismatches(words, tmp_path) == []


def test_rtl_matches_the_reference_on_a_weak_burst_at_the_data_sampler(tmp_path):
    rng = random.Random(13)
    flags = [0] * 4 + [0b11000011] * 14 + [0b00000011] * 8 + [0b11000010] * 10 + [0b10000011] * 12
    words = [(flag, 0 if index % 3 else (1 << 128) - 1) for index, flag in enumerate(flags)]
    words += [(0b00011000, rng.getrandbits(128)) for _ in range(12)]
    assert rtl.mismatches(words, tmp_path) == []
