import dataclasses
import random

import cocotb
from cocotb.triggers import Timer

from harness import (ACQUISITION_WORDS, CYCLE_PS, Harness, arrival, edge_position, one_hot_phase, read,
                     report, step_distance)
from snorx import model
from snorx.measure import prbs
from snorx.model.logic import (CAL_GUARD, CAL_SETTLE, DAC_ZERO, REG_CONTROL, REG_ERRORS, REG_OVERRIDE, REG_STATUS,
                               REG_THRESHOLDS, WORD_BITS, flag_counts, nonnegative)

PARAMS = model.CornerParams.nominal()
TRIAL_WORDS = CAL_SETTLE + CAL_GUARD + 1
CALIBRATION_WORDS = 6 * TRIAL_WORDS + 4
BURST_WORD = CALIBRATION_WORDS + 4
CLEAN = {"t_rj_rms": 0.2e-12, "t_dj_pp": 0.0}
WEAK_VPPD = 0.04
STRONG_VPPD = 0.6
WORST_OFFSET = 5e-3
HEAVY_DJ = 30e-12


async def start(dut):
    harness = Harness(dut)
    await harness.reset()
    return harness


def finish(harness):
    harness.assert_matches_reference()


def lock_word(harness, first, target, last=None):
    """First word from `first` on with phase_sel on target alone and locked, or None."""
    for index in range(first, len(harness.history) if last is None else last):
        out = harness.history[index]
        if out["locked"] and one_hot_phase(out["phase_sel"]) == target:
            return index
    return None


def check_acquisition(harness, params, burst, first_word):
    """Phase within one step of the eye centre from some word on, and still there 32 words after the preamble start.

    The eye centre is taken where the burst's frequency offset has moved it after the 32 words.
    """
    ideal = (edge_position(params, burst, first_word + ACQUISITION_WORDS) + 4) % 8

    def good(out):
        phase = one_hot_phase(out["phase_sel"])
        return out["locked"] and phase is not None and step_distance(phase, ideal) <= 1

    last = first_word + ACQUISITION_WORDS - 1
    assert len(harness.history) > last, "the run stops before 32 words of the burst"
    for index in range(first_word, last + 1):
        if good(harness.history[index]):
            break
    else:
        out = harness.history[last]
        raise AssertionError(f"no lock within one step of {ideal:.2f} in 32 words: phase_sel "
                             f"{out['phase_sel']:#04x}, locked {out['locked']}")
    out = harness.history[last]
    assert good(out), f"phase_sel {out['phase_sel']:#04x} is not within one step of {ideal:.2f} after 32 words"
    return index - first_word + 1


def target(out):
    """The edge search's target, read back in REG_CODES."""
    return (out["reg_rdata"] >> 16) & 7


def lock_moves(harness, first, last):
    """Every way a lock ended in the burst: a one-step walk straight from it, or a restarted search."""
    moves = []
    for index in range(max(first, 1), last):
        before, after = harness.history[index - 1], harness.history[index]
        if not before["locked"] or after["locked"] or not after["in_burst"]:
            continue
        if target(after) == target(before):
            moves.append(("restart", index))
        elif step_distance(target(after), target(before)) == 1:
            moves.append(("late", index, target(before), target(after)))
        else:
            moves.append(("jump", index, target(before), target(after)))
    return moves


def tie_flag(counts):
    """Flag k when the edge centroid lies exactly on its centre k + 1/2, where round(c + 4) ties; else None."""
    for k in range(8):
        n = lambda j: counts[(k + j) % 8]
        along = (n(0) - n(4), n(1) + n(7) - n(3) - n(5))
        if n(2) == n(6) and n(1) + n(3) == n(5) + n(7) and nonnegative(*along) and along != (0, 0):
            return k
    return None


def first_pick(harness, first_word):
    """The word that declares the burst and the flag counts of the window its pick was made from."""
    start = next((index for index in range(first_word, len(harness.history)) if harness.history[index]["in_burst"]),
                 None)
    assert start is not None, f"no burst declared from word {first_word} on"
    counts = flag_counts(*(harness.history[index]["flags"] for index in range(start - 5, start - 1)))
    return start, counts


async def calibrated(dut, bursts, seed, v_os=None):
    harness = await start(dut)
    link = model.WordLink(PARAMS, bursts, seed=seed, v_os=v_os)
    await harness.link_words(link, CALIBRATION_WORDS)
    assert harness.history[-1]["ready"], "calibration is not ready after six trials"
    return harness, link


# acquisition

async def clean_burst(dut, phase):
    burst = arrival(PARAMS, BURST_WORD, phase, WEAK_VPPD, preamble_bits=4800, **CLEAN)
    harness, link = await calibrated(dut, [burst], seed=100 + phase)
    await harness.link_words(link, BURST_WORD - harness.word_index + 40)
    check_acquisition(harness, PARAMS, burst, BURST_WORD)
    finish(harness)


for _phase in range(8):
    async def _case(dut, phase=_phase):
        await clean_burst(dut, phase)
    _case.__name__ = _case.__qualname__ = f"clean_burst_phase_{_phase}"
    globals()[_case.__name__] = cocotb.test()(_case)


@cocotb.test()
async def jitter_burst_18ps(dut):
    burst = arrival(PARAMS, BURST_WORD, 5.3, WEAK_VPPD, preamble_bits=4800, payload_bits=2000)
    harness, link = await calibrated(dut, [burst], seed=7)
    await harness.link_words(link, BURST_WORD - harness.word_index + 40)
    check_acquisition(harness, PARAMS, burst, BURST_WORD)
    finish(harness)


async def late_look_after_tie(dut, ppm, phase, seed, moves_down):
    burst = arrival(PARAMS, BURST_WORD, phase, WEAK_VPPD, preamble_bits=4800, ppm=ppm)
    harness, link = await calibrated(dut, [burst], seed=seed)
    await harness.link_words(link, BURST_WORD - harness.word_index + 40)

    start, counts = first_pick(harness, BURST_WORD)
    tie = tie_flag(counts)
    assert tie is not None, f"the first pick's flag counts {counts} are no tie"
    assert target(harness.history[start]) == (tie + 5) % 8, f"the tie on flag {tie} is not rounded up"

    check_acquisition(harness, PARAMS, burst, BURST_WORD)
    last = BURST_WORD + ACQUISITION_WORDS - 1
    centre = (edge_position(PARAMS, burst, last + 1) + 4) % 8
    phase = one_hot_phase(harness.history[last]["phase_sel"])
    assert step_distance(phase, centre) <= 0.5, f"phase {phase} is not the nearest to the eye centre {centre:.2f}"
    moves = lock_moves(harness, start, last + 1)
    if moves_down:
        assert moves and all(move[0] == "late" for move in moves), f"the lock ended by {moves}"
        assert phase == (tie + 4) % 8, f"the late look left phase {phase}, not the tie's lower phase {(tie + 4) % 8}"
    else:
        assert not moves, f"the lock ended by {moves}"
        assert phase == (tie + 5) % 8, f"the late look left phase {phase}, not the tie's upper phase {(tie + 5) % 8}"
    finish(harness)


@cocotb.test()
async def late_look_after_tie_plus_5ppm(dut):
    """The first pick of a weak burst at +5 ppm ties on flag 3 and is rounded up to phase 0.

    The first late look reads the edges' lower tail in the burst's first eight words and walks to phase
    7, the phase nearest the eye centre at 32 words, after the offset has moved the centre down by 0.16 step.
    """
    await late_look_after_tie(dut, 5.0, 2.6, 2, True)


@cocotb.test()
async def late_look_after_tie_minus_5ppm(dut):
    """The first pick of a weak burst at -5 ppm ties on flag 3 and is rounded up to phase 0.

    The offset moves the centre up by 0.16 step to 7.56, so phase 0 stays the nearest, and the three late
    looks hold it. At this arrival phase the tie and the held phase 0 came out the same for seeds 1 to 8
    of the Python reference on the model.
    """
    await late_look_after_tie(dut, -5.0, 2.9, 11, False)


async def no_guard_shift(dut, steps):
    strong = arrival(PARAMS, BURST_WORD, 1.2, STRONG_VPPD, preamble_bits=16 * WORD_BITS, payload_bits=0)
    weak_phase = 1.2 + steps
    t_weak = strong.t_end + steps * model.STEP
    weak = model.Burst(t_start=t_weak, vppd=WEAK_VPPD, preamble_bits=4800, payload_bits=0)
    assert abs((edge_position(PARAMS, weak) - weak_phase - 0.5 + 4) % 8 - 4) < 0.2
    harness, link = await calibrated(dut, [strong, weak], seed=20 + steps)
    await harness.link_words(link, BURST_WORD - harness.word_index + 16)
    strong_lock = lock_word(harness, BURST_WORD, one_hot_phase(harness.history[-1]["phase_sel"]))
    assert strong_lock is not None, "the strong burst is not locked"
    weak_word = int(t_weak / (WORD_BITS * model.UI))
    await harness.link_words(link, weak_word - harness.word_index + 40)
    check_acquisition(harness, PARAMS, weak, weak_word)
    finish(harness)


for _steps in range(1, 8):
    async def _case(dut, steps=_steps):
        await no_guard_shift(dut, steps)
    _case.__name__ = _case.__qualname__ = f"no_guard_shift_{_steps}"
    globals()[_case.__name__] = cocotb.test()(_case)


# heavy jitter: 30 ps of dual-Dirac jitter against the specified 18, with the worst trimmed offset held, so that
# a weak burst's rising and falling edges split into groups spread over up to seven phases

async def held_offset(dut, bursts, seed):
    harness, link = await calibrated(dut, bursts, seed=seed, v_os=WORST_OFFSET)
    link.dac_live = False
    return harness, link


async def acquired_moves(harness, link, burst, first_word):
    """The ways a lock ended in the judged burst's first 32 words, once the burst is checked as acquired."""
    await harness.link_words(link, first_word - harness.word_index + 40)
    check_acquisition(harness, PARAMS, burst, first_word)
    return lock_moves(harness, first_word, first_word + ACQUISITION_WORDS)


@cocotb.test()
async def wide_flags_start_a_burst(dut):
    """The flags of this weak burst from idle spread over seven phases, which the detector takes as a burst."""
    burst = arrival(PARAMS, BURST_WORD, 0.2, WEAK_VPPD, preamble_bits=4800, t_dj_pp=HEAVY_DJ)
    harness, link = await held_offset(dut, [burst], seed=30)
    await harness.link_words(link, BURST_WORD - harness.word_index + 40)
    check_acquisition(harness, PARAMS, burst, BURST_WORD)
    spread = max(bin(out["flags"]).count("1") for out in harness.history[BURST_WORD:BURST_WORD + 8])
    assert spread >= 6, f"the burst's first words flag {spread} phases at most"
    finish(harness)


@cocotb.test()
async def split_flags_restart_a_lock(dut):
    """A weak burst six steps after a locked strong one, with no guard time, restarts the search on flags over
    six phases with holes."""
    strong = arrival(PARAMS, BURST_WORD, 3.6, STRONG_VPPD, preamble_bits=16 * WORD_BITS, t_dj_pp=HEAVY_DJ)
    weak = model.Burst(t_start=strong.t_end + 6 * model.STEP, vppd=WEAK_VPPD, preamble_bits=4800, t_dj_pp=HEAVY_DJ)
    harness, link = await held_offset(dut, [strong, weak], seed=21)
    moves = await acquired_moves(harness, link, weak, int(weak.t_start / (WORD_BITS * model.UI)))
    assert any(move[0] == "restart" for move in moves), f"the weak burst did not restart the search: {moves}"
    finish(harness)


@cocotb.test()
async def late_look_over_six_positions(dut):
    """A late look whose counts span six positions walks this weak burst from idle one step."""
    burst = arrival(PARAMS, BURST_WORD, 1.0, WEAK_VPPD, preamble_bits=4800, t_dj_pp=HEAVY_DJ)
    harness, link = await held_offset(dut, [burst], seed=4)
    moves = await acquired_moves(harness, link, burst, BURST_WORD)
    assert any(move[0] == "late" for move in moves), f"no late look walked: {moves}"
    finish(harness)


@cocotb.test()
async def late_look_through_a_following_burst(dut):
    """A strong burst one step after a locked one, with no guard time, starts no search and no restart.

    The first burst's first three looks have passed when the second arrives, and a later look walks the
    held phase one step to the second burst's centre.
    """
    first = arrival(PARAMS, BURST_WORD, 4.7, STRONG_VPPD, preamble_bits=40 * WORD_BITS, t_dj_pp=HEAVY_DJ)
    second = model.Burst(t_start=first.t_end + model.STEP, vppd=STRONG_VPPD, preamble_bits=4800, ppm=-2.9,
                         t_dj_pp=HEAVY_DJ)
    harness, link = await held_offset(dut, [first, second], seed=15)
    moves = await acquired_moves(harness, link, second, int(second.t_start / (WORD_BITS * model.UI)))
    assert moves and all(move[0] == "late" for move in moves), f"the second burst's lock ended by {moves}"
    finish(harness)


@cocotb.test()
async def weak_payload_frozen_dac(dut):
    preamble = arrival(PARAMS, BURST_WORD, 2.5, WEAK_VPPD, preamble_bits=2000, payload_bits=0)
    payload = model.Burst(t_start=preamble.t_end, vppd=WEAK_VPPD, preamble_bits=0, payload_bits=6000,
                          t_dj_pp=44e-12, t_rj_rms=4e-12)
    harness, link = await calibrated(dut, [preamble, payload], seed=31)
    await harness.link_words(link, BURST_WORD - harness.word_index + 80)
    check_acquisition(harness, PARAMS, preamble, BURST_WORD)
    in_burst = [out for out in harness.history if out["in_burst"]]
    assert len(in_burst) >= 60, f"the burst was held for {len(in_burst)} words only"
    codes = {out["dac_code"] for out in in_burst}
    assert len(codes) == 1, f"dac_code moved during the burst: {sorted(codes)}"
    wide = sum(1 for out in in_burst if bin(out["flags"]).count("1") >= 6)
    assert wide >= 3, f"only {wide} words of the payload flag six phases or more"
    finish(harness)


@cocotb.test()
async def identical_bit_runs_hold_lock(dut):
    """Runs of ones and zeros of one, two and three words in a locked payload, with PRBS7 between them.

    Each run starts 16 UI into a word at the samplers, where its edges fall in the flags' blind span,
    so a run of n words leaves n words without a flag. Those words change nothing: phase_sel, locked and dac_code
    hold from the word before the first run to four words after the last, and the burst stays declared.
    """
    gap = model.Burst(t_start=0.0, vppd=WEAK_VPPD, preamble_bits=0, payload_bits=512, payload="prbs7")
    preamble = arrival(PARAMS, BURST_WORD, 4.5, WEAK_VPPD, preamble_bits=4800)
    t_run = preamble.t_end + gap.payload_bits * model.UI + model.latency(PARAMS, WEAK_VPPD)
    offset = round(16 - t_run / model.UI) % WORD_BITS
    preamble = dataclasses.replace(preamble, preamble_bits=preamble.preamble_bits + offset)
    parts = [preamble, gap]
    for payload, bits in (("ones", 128), ("zeros", 128), ("ones", 256), ("zeros", 256), ("ones", 384),
                          ("zeros", 384)):
        parts += [model.Burst(t_start=0.0, vppd=WEAK_VPPD, preamble_bits=0, payload_bits=bits, payload=payload), gap]
    bursts = model.sequence(*parts)
    first = int(bursts[2].t_start / (WORD_BITS * model.UI))
    last = int(bursts[-2].t_end / (WORD_BITS * model.UI))

    harness, link = await calibrated(dut, bursts, seed=141)
    await harness.link_words(link, last + 8 - harness.word_index)
    check_acquisition(harness, PARAMS, preamble, BURST_WORD)
    span = harness.history[first - 1:last + 5]
    held = {(out["phase_sel"], out["locked"], out["dac_code"]) for out in span}
    assert len(held) == 1 and span[0]["locked"], f"phase_sel, locked and dac_code through the runs: {sorted(held)}"
    assert all(out["in_burst"] for out in span), "the burst ended in a run"
    quiet = sum(1 for out in span if out["flags"] == 0)
    assert quiet >= 12, f"only {quiet} words of the runs are without a flag"
    finish(harness)


@cocotb.test()
async def idle_noise_declares_no_burst(dut):
    for sigmas in (2.5, 3.0):
        harness = await start(dut)
        link = model.WordLink(PARAMS, [], seed=121, v_os=sigmas * PARAMS.v_noise_rms, dac_live=False)
        await harness.link_words(link, 1000)
        partial = sum(1 for out in harness.history if out["flags"] not in (0, 0xff))
        assert partial >= 100, f"{sigmas} sigma: only {partial} words show a few flags"
        bursts = sum(1 for out in harness.history if out["in_burst"])
        assert bursts == 0, f"{sigmas} sigma: {bursts} idle words read as a burst"
        finish(harness)


# offset calibration

def residual_lsb(code, v_os):
    return (v_os + PARAMS.dac_lsb * (code - DAC_ZERO)) / PARAMS.dac_lsb


@cocotb.test()
async def calibration_converges(dut):
    for v_os in (12e-3, -23e-3):
        harness = await start(dut)
        link = model.WordLink(PARAMS, [], seed=41, v_os=v_os)
        await harness.link_words(link, CALIBRATION_WORDS)
        out = harness.history[-1]
        assert out["ready"] and not out["cal_fail"], f"v_os {v_os * 1e3:g} mV: ready {out['ready']}, " \
                                                     f"cal_fail {out['cal_fail']}"
        good = (out["reg_rdata"] >> 8) & 63
        assert abs(residual_lsb(good, v_os)) <= 1.5, f"v_os {v_os * 1e3:g} mV leaves code {good}"
        await harness.link_words(link, 40)
        good = (harness.history[-1]["reg_rdata"] >> 8) & 63
        assert abs(residual_lsb(good, v_os)) <= 1.5, f"tracking moved to code {good}"
        finish(harness)


async def calibration_fails(dut, v_os, end_code):
    harness = await start(dut)
    link = model.WordLink(PARAMS, [], seed=43, v_os=v_os)
    await harness.link_words(link, CALIBRATION_WORDS)
    out = harness.history[-1]
    assert out["ready"] and out["cal_fail"], f"ready {out['ready']}, cal_fail {out['cal_fail']}"
    assert (out["reg_rdata"] >> 8) & 63 == end_code
    finish(harness)


@cocotb.test()
async def calibration_fails_high_offset(dut):
    await calibration_fails(dut, 60e-3, 0)


@cocotb.test()
async def calibration_fails_low_offset(dut):
    await calibration_fails(dut, -60e-3, 63)


async def burst_during_calibration(dut, first_word, tracking):
    burst = arrival(PARAMS, first_word, 3.5, WEAK_VPPD, preamble_bits=4800)
    harness = await start(dut)
    link = model.WordLink(PARAMS, [burst], seed=50 + first_word)
    await harness.link_words(link, first_word + 40)
    check_acquisition(harness, PARAMS, burst, first_word)
    for out in harness.history[first_word:]:
        if out["in_burst"]:
            good = (out["reg_rdata"] >> 8) & 63
            assert out["dac_code"] == good, f"dac_code {out['dac_code']} in a burst, good code {good}"
    assert tracking == harness.history[first_word]["ready"]
    await harness.link_words(link, 4800 // WORD_BITS + CALIBRATION_WORDS)
    assert harness.history[-1]["ready"], "calibration did not finish after the burst"
    finish(harness)


for _trial in range(6):
    async def _case(dut, trial=_trial):
        await burst_during_calibration(dut, trial * TRIAL_WORDS + 1, False)
    _case.__name__ = _case.__qualname__ = f"burst_at_sar_trial_{_trial}"
    globals()[_case.__name__] = cocotb.test()(_case)


for _step, _name in enumerate(("up", "down")):
    async def _case(dut, step=_step):
        await burst_during_calibration(dut, (6 + step) * TRIAL_WORDS + 1, True)
    _case.__name__ = _case.__qualname__ = f"burst_at_tracking_step_{_name}"
    globals()[_case.__name__] = cocotb.test()(_case)


# edge search

async def time_out_search(harness, rng):
    """A burst locked on phase 0, whose centre moves and then shows no centre until the search times out."""
    for _ in range(8):
        await harness.word(0, 0)
    for _ in range(12):
        await harness.word(1 << 3, rng.getrandbits(WORD_BITS))
    out = harness.history[-1]
    assert out["in_burst"] and out["locked"] and one_hot_phase(out["phase_sel"]) == 0

    # the centre moves for three words, whose last two windows lie away, which restarts the search; then
    # the edges have no centre
    for _ in range(3):
        await harness.word(1 << 6, rng.getrandbits(WORD_BITS))
    for _ in range(30):
        await harness.word(0b00100010, rng.getrandbits(WORD_BITS))
    out = harness.history[-1]
    assert out["in_burst"] and out["search_timeout"] and not out["locked"], \
        f"in_burst {out['in_burst']}, search_timeout {out['search_timeout']}, locked {out['locked']}"
    assert one_hot_phase(out["phase_sel"]) == 0, "the phase moved without a clear centre"


async def end_burst(harness):
    """Quiet words end the burst, and the run is checked against the reference."""
    for _ in range(12):
        await harness.word(0, 0)
    assert not harness.history[-1]["in_burst"]
    finish(harness)


@cocotb.test()
async def search_times_out(dut):
    harness = await start(dut)
    await time_out_search(harness, random.Random(61))
    await end_burst(harness)


@cocotb.test()
async def timed_out_search_locks_on_agreement(dut):
    """After the time-out, a preamble whose edges centre on 3.5 (flags 0x08, pick phase 0) agrees with the
    held phase, so the third word after it locks phase 0 and clears search_timeout for the rest of the burst."""
    harness = await start(dut)
    rng = random.Random(61)
    await time_out_search(harness, rng)
    first = harness.word_index
    for _ in range(40):
        await harness.word(1 << 3, rng.getrandbits(WORD_BITS))
    held = harness.history[first + 2]
    assert held["search_timeout"] and not held["locked"], "the search left HOLD before two words agreed"
    for index in range(first + 3, first + 40):
        out = harness.history[index]
        assert out["in_burst"] and out["locked"] and not out["search_timeout"], \
            f"word {index}: locked {out['locked']}, search_timeout {out['search_timeout']}"
        assert out["phase_sel"] == 1, f"word {index}: phase_sel {out['phase_sel']:#04x}"
    await end_burst(harness)


@cocotb.test()
async def restart_rearms_late_look(dut):
    """A locked weak burst whose edges move three steps later with no gap between the two preambles.

    Before the move, a late look walks the first pick by one step. The moved centre restarts the search,
    which picks again, and a late look armed by the restart walks the new pick by one step.
    """
    first = arrival(PARAMS, BURST_WORD, 2.6, WEAK_VPPD, preamble_bits=3200)
    second = model.Burst(t_start=first.t_end + 3 * model.STEP, vppd=WEAK_VPPD, preamble_bits=4800)
    harness, link = await calibrated(dut, [first, second], seed=9)
    move_word = int(second.t_start / (WORD_BITS * model.UI))
    await harness.link_words(link, move_word - harness.word_index + 40)

    start, _ = first_pick(harness, BURST_WORD)
    burst = harness.history[start:]
    assert all(out["in_burst"] for out in burst), "the burst was not held across the move"
    moves = lock_moves(harness, start, len(harness.history))
    kinds = [move[0] for move in moves]
    assert "restart" in kinds and moves[kinds.index("restart")][1] >= move_word, f"no restart after the move: {moves}"
    restart = kinds.index("restart")
    assert "late" in kinds[:restart], f"no late look walked before the restart: {moves}"
    assert "late" in kinds[restart + 1:], f"no late look walked after the restart: {moves}"
    assert "jump" not in kinds, f"a lock ended by a jump: {moves}"
    check_acquisition(harness, PARAMS, second, move_word)
    finish(harness)


@cocotb.test()
async def walk_across_phase_7_to_0(dut):
    first = arrival(PARAMS, BURST_WORD, 1, WEAK_VPPD, preamble_bits=3000, **CLEAN)
    second_word = BURST_WORD + 3000 // WORD_BITS + 20
    second = arrival(PARAMS, second_word, 4, WEAK_VPPD, preamble_bits=3000, **CLEAN)
    harness, link = await calibrated(dut, [first, second], seed=71)
    await harness.link_words(link, second_word - harness.word_index)
    assert harness.history[-1]["phase_sel"] == 1 << 6, f"first burst left {harness.history[-1]['phase_sel']:#04x}"
    await harness.link_words(link, 30)
    path = [out["phase_sel"] for out in harness.history[second_word - 1:]]
    steps = [select for index, select in enumerate(path) if index == 0 or select != path[index - 1]]
    assert steps == [0x40, 0xc0, 0x81, 0x03, 0x02], f"walk {[f'{s:#04x}' for s in steps]}"
    for before, after in zip(steps, steps[1:]):
        assert before & after, f"{before:#04x} to {after:#04x} keeps no phase"
    finish(harness)


# prbs checker

async def prbs_case(dut, order):
    harness = await start(dut)
    errors = [(3, 17), (5, 0), (5, 127), (9, 64)]
    bits = prbs.prbs(order, 14 * WORD_BITS)
    words = [int("".join(map(str, bits[n * WORD_BITS:(n + 1) * WORD_BITS][::-1])), 2) for n in range(14)]
    for word, bit in errors:
        words[word] ^= 1 << bit
    await harness.word(0, 0, write=(REG_CONTROL, 0x8 | int(order == 31)))
    await harness.word(0, words[0])
    await harness.word(0, words[1], write=(REG_CONTROL, 0x8 | int(order == 31) | 0x4))
    for word in words[2:]:
        await harness.word(0, word, address=REG_ERRORS)
    await harness.word(0, 0, address=REG_ERRORS)
    count = harness.history[-1]["reg_rdata"] & 0xffff
    assert count == 3 * len(errors), f"{count} mismatches counted for {len(errors)} planted errors"
    finish(harness)


@cocotb.test()
async def prbs7_planted_errors(dut):
    await prbs_case(dut, 7)


@cocotb.test()
async def prbs31_planted_errors(dut):
    await prbs_case(dut, 31)


@cocotb.test()
async def prbs7_payload_through_model(dut):
    burst = arrival(PARAMS, BURST_WORD, 4.5, WEAK_VPPD, preamble_bits=4800, payload_bits=4000, payload="prbs7")
    harness, link = await calibrated(dut, [burst], seed=131)
    payload_word = int(burst.t_start / model.UI + burst.preamble_bits) // WORD_BITS
    last_word = int(burst.t_end / model.UI) // WORD_BITS
    await harness.link_words(link, payload_word + 2 - harness.word_index)
    check_acquisition(harness, PARAMS, burst, BURST_WORD)
    await harness.link_words(link, 1, write_at={0: (REG_CONTROL, 0x8 | 0x4)})
    await harness.link_words(link, last_word - 1 - harness.word_index, address=REG_ERRORS)
    checked = last_word - 2 - payload_word
    count = harness.history[-1]["reg_rdata"] & 0xffff
    assert count == 0, f"{count} mismatches in {checked} payload words"
    finish(harness)


# registers

@cocotb.test()
async def registers_and_overrides(dut):
    harness = await start(dut)
    rng = random.Random(81)
    noise = lambda: rng.getrandbits(WORD_BITS)

    await harness.word(0, noise(), address=REG_THRESHOLDS)
    assert harness.history[-1]["reg_rdata"] == 0x1084
    await harness.word(0, noise(), write=(REG_THRESHOLDS, 0x0a53))
    await harness.word(0, noise(), address=REG_THRESHOLDS)
    assert harness.history[-1]["reg_rdata"] == 0x0a53

    await harness.word(0, noise(), write=(REG_OVERRIDE, 0x2b0151))
    for _ in range(8):
        await harness.word(0, noise(), address=REG_OVERRIDE)
    out = harness.history[-1]
    assert out["reg_rdata"] == 0x2b0151 and out["dac_code"] == 0x2b and out["phase_sel"] == 1 << 5, \
        f"override read {out['reg_rdata']:#x}, dac_code {out['dac_code']}, phase_sel {out['phase_sel']:#04x}"

    await harness.word(0, noise(), write=(REG_OVERRIDE, 0))
    for _ in range(8):
        await harness.word(0, noise(), address=REG_STATUS)
    assert harness.history[-1]["phase_sel"] == 1, "phase_sel did not walk back to the search's phase"

    await harness.word(0, noise(), write=(REG_CONTROL, 0x0))
    await harness.word(0, noise(), address=REG_CONTROL)
    assert harness.history[-1]["reg_rdata"] == 0
    await harness.word(0, noise(), write=(REG_CONTROL, 0xf))
    await harness.word(0, noise(), address=REG_CONTROL)
    assert harness.history[-1]["reg_rdata"] == 0x9, "control bits 1 and 2 must read back as zero"
    for address in range(6, 16):
        await harness.word(0, noise(), address=address)
        assert harness.history[-1]["reg_rdata"] == 0
    finish(harness)


# reset and flags

@cocotb.test()
async def reset_with_divider_chain(dut):
    """rst_n holds the divider chain, so clk_word stays low while it is low and first rises five 1.289 GHz
    cycles after it rises; the reset synchroniser releases the logic at the second rise, with every output
    known. Then a weak burst is acquired, rst_n falls in the middle of a word with clk_word high, and the
    logic comes out of the second reset as from the first and acquires the burst's remaining words."""
    harness = Harness(dut)
    await harness.hold_reset(cycles=8)
    released = await harness.release_reset()
    assert released == [0, 1], f"rst_sync_n after the first two rises: {released}"
    link = model.WordLink(PARAMS, [arrival(PARAMS, 30, 6, WEAK_VPPD, preamble_bits=4800)], seed=91)
    await harness.link_words(link, 40)
    assert harness.history[-1]["in_burst"]

    # rst_n falls in the middle of a word, with clk_word high
    await Timer(4 * CYCLE_PS, unit="ps")
    await harness.hold_reset(cycles=8)
    assert read(dut.in_burst) == 0
    released = await harness.release_reset()
    assert released == [0, 1], f"rst_sync_n after the first two rises: {released}"
    out = await harness.word(0, 0)
    assert out["phase_sel"] == 1 and not out["ready"] and not out["in_burst"]
    await harness.link_words(link, 40)
    finish(harness)


@cocotb.test()
async def flags_read_before_clear(dut):
    """Flags standing at a clk_word rise are read there, and they stand until flag_clr at cycle 4. Flags
    set between the rise and the clear are cleared unread, so the reference is given only what the RTL
    can read. Flags set after the clear, at cycle 5 or cycle 15, are read at the next rise."""
    harness = await start(dut)
    rng = random.Random(101)
    words = [(0x01, 0x00), (0x00, 0x80), (0x80, 0x18), (0x18, 0x00), (0x00, 0xff), (0xff, 0x24), (0x24, 0x81),
             (0x00, 0x42)]
    for index, (flags, early) in enumerate(words):
        await harness.word(flags, rng.getrandbits(WORD_BITS), flag_cycle=15 if index % 2 else 5,
                           early_flags=early, early_cycle=1 + index % 3)
        sampled = read(dut.u_flag_sync.meta_q)
        assert sampled == flags, f"word {index}: flags {flags:#04x} read as {sampled}"
    finish(harness)


# the reference

@cocotb.test()
async def random_words_against_reference(dut):
    harness = await start(dut)
    rng = random.Random(2026)
    centre, mode = 0, "idle"
    for _ in range(3000):
        if rng.random() < 0.04:
            mode = rng.choice(["idle", "burst", "burst", "noise", "shift", "opposite"])
            centre = rng.randrange(8)
        if mode == "idle":
            flags = rng.choice([0, 0, 0xff])
        elif mode == "burst":
            flags = sum(1 << ((centre + k) % 8) for k in range(rng.choice([1, 2, 3])))
            if rng.random() < 0.1:
                flags |= 1 << rng.randrange(8)
        elif mode == "shift":
            if rng.random() < 0.1:
                centre = (centre + rng.choice([-1, 1, 2])) % 8
            flags = 1 << centre | 1 << ((centre + 1) % 8)
        elif mode == "opposite":
            flags = 1 << centre | 1 << ((centre + 4) % 8)
        else:
            flags = rng.randrange(256)
        p_one = rng.random()
        data = sum((rng.random() < p_one) << n for n in range(WORD_BITS))
        write = None
        if rng.random() < 0.01:
            address = rng.randrange(6)
            value = rng.choice([0x1084, 0x0843, 0x0f82]) if address == REG_THRESHOLDS else rng.getrandbits(32)
            write = (address, value)
        await harness.word(flags, data, write=write, address=rng.randrange(8))
    finish(harness)


@cocotb.test()
async def acquisition_sweep(dut):
    harness = await start(dut)
    phases = [2, 6, 3, 7, 0, 4, 5, 1]
    bursts, word = [], BURST_WORD
    for index, phase in enumerate(phases):
        start_ui = [0, 40, 80, 120][index % 4]
        burst = arrival(PARAMS, word, phase, WEAK_VPPD, preamble_bits=4800)
        burst = model.Burst(t_start=burst.t_start + start_ui * model.UI, vppd=WEAK_VPPD, preamble_bits=4800)
        bursts.append((word, burst))
        word += 4800 // WORD_BITS + 24
    link = model.WordLink(PARAMS, [burst for _, burst in bursts], seed=111)
    await harness.link_words(link, word)
    times = [check_acquisition(harness, PARAMS, burst, first) for first, burst in bursts]
    report("acquisition_words_worst", max(times))
    finish(harness)
