import dataclasses
import math
from dataclasses import dataclass

import numpy as np

from snorx.model.closed_loop import (ACQUIRE_WINDOW, PPM_LIMIT, VPPD_RANGE, WORD_TIME, Loop, Timing, cut_bits,
                                     eye_centre, pick_error)
from snorx.model.link import Burst, WordLink
from snorx.model.params import STEP

# from the end of a burst, eight quiet words for in_burst to fall and two of flag synchronisation
QUIET_GAP_WORDS = 10
SCAN_BURSTS = 2000
# the points that need an LA run of their own, whose rows are stretch rows
STRETCH_BURSTS = 1000

DJ_PP = (18e-12, 24e-12, 27e-12, 30e-12, 36e-12)
RJ_RMS = (1e-12, 2e-12, 3e-12)
PWD_UI = (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)
VPPD = (0.02, 1.0)
TRIMMED_OFFSET = (0.0,)


@dataclass(frozen=True)
class Arrival:
    """One burst of a scan: straight after the last one by shift_steps, or after an idle gap of gap_words."""

    after_last: bool
    shift_steps: float
    gap_words: float
    vppd: float
    ppm: float


def schedule(rng, count, vppd=None):
    """Arrivals drawn before the run, so that every point of a scan sees the same bursts.

    As in the acquisition row, half the bursts follow the last one with no guard time, 1 to 7 steps later,
    and the rest start at a random point of a word after the line has gone quiet and up to three more words.
    """
    arrivals = []
    for index in range(count):
        after_last = index > 0 and rng.random() < 0.5
        shift_steps = rng.uniform(1, 7)
        gap_words = QUIET_GAP_WORDS + int(rng.integers(0, 4)) + 1 + rng.random()
        level = math.exp(rng.uniform(*np.log(VPPD_RANGE))) if vppd is None else vppd
        arrivals.append(Arrival(after_last, shift_steps, gap_words, level, rng.uniform(-PPM_LIMIT, PPM_LIMIT)))
    return arrivals


def step_loops(link, loops, dac_code):
    """One word of the link for every loop, each on its own tap; the LA runs once for all of them."""
    idle = link.active_burst(link.t_word) is None
    words = link.words([loop.out.phase_sel for loop in loops], dac_code)
    for loop, (flags, _) in zip(loops, words):
        loop.take(flags, idle)


def margin_run(params, logic_factory, seed, arrivals, jitters=((None, None),), pwd_ui=0.0, timing=None):
    """Acquisition of every arrival at each jitter (t_rj_rms, t_dj_pp; None for the corner's), on one link
    whose TIA makes its ones pwd_ui longer than its zeros.

    Returns, for each jitter, the pick errors in steps and whether each burst was acquired, judged as the
    acquisition row judges them. The trimmed offset params.v_os is held throughout, as in that row; the
    logic's offset calibration runs on the idle line but its codes do not reach the link.
    """
    timing = Timing(params) if timing is None else timing
    link = WordLink(params, (), seed, v_os=params.v_os, dac_live=False, pwd_ui=pwd_ui)
    loops = []
    for index, (rj, dj) in enumerate(jitters):
        if index == 0 and (rj is not None or dj is not None):
            raise ValueError("the first jitter of a margin run is the corner's own, (None, None)")
        tap = 0 if index == 0 else link.add_tap(seed + 1000 * index, rj, dj)
        loops.append(Loop(link, logic_factory(), tap))
    t_phase = link.t_phase.tolist()
    results = [([], []) for _ in jitters]

    previous = None
    for arrival in arrivals:
        if arrival.after_last and previous is not None:
            t_start = previous.t_end + arrival.shift_steps * STEP
        else:
            t_from = link.t_word if previous is None else max(link.t_word, previous.t_end)
            t_start = (math.floor(t_from / WORD_TIME) + arrival.gap_words) * WORD_TIME
        burst = Burst(t_start=t_start, vppd=arrival.vppd, ppm=arrival.ppm, bits_sent=cut_bits())
        link.add(burst)

        t_eval = burst.t_start + ACQUIRE_WINDOW
        stepped = False
        while link.t_word + WORD_TIME <= t_eval:
            step_loops(link, loops, 0)
            stepped = True

        centre = eye_centre(burst, timing(burst.vppd), t_eval)
        for loop, (errors, acquired) in zip(loops, results):
            error, within = pick_error(t_phase, loop.out.phase_sel, centre)
            judged = stepped and link.t_word <= t_eval and math.isfinite(error)
            errors.append(error if judged else math.nan)
            acquired.append(bool(within and judged))
        previous = burst
    return [(np.array(errors), np.array(acquired)) for errors, acquired in results]


def point_figures(errors, acquired):
    judged = errors[np.isfinite(errors)]
    worst = float(np.abs(judged).max()) if len(judged) else math.nan
    return 100.0 * float(np.mean(acquired)), worst


def scans(params, logic_factory, seed, bursts=SCAN_BURSTS, stretch_bursts=STRETCH_BURSTS):
    """Acquisition and worst pick against DJ, RJ, pulse-width distortion, amplitude and trimmed offset.

    Every point runs the same arrivals from one seed, and the point of the specification (the corner's
    jitter, no distortion, random amplitude, params.v_os) stands for the zero of each scan. The jitter points
    share one link, and so one LA run, because jitter acts only where the samplers read the LA's output; the
    other points each need their own and run the first stretch_bursts arrivals.
    """
    rng = np.random.default_rng(seed)
    arrivals = schedule(rng, bursts)
    first = arrivals[:stretch_bursts]
    base_rj, base_dj = params.t_rj_rms, params.t_dj_pp
    names = [f"dj{dj * 1e12:.0f}" for dj in DJ_PP] + [f"rj{rj * 1e12:.0f}" for rj in RJ_RMS if rj != base_rj]
    jitters = [(None, None) if dj == base_dj else (base_rj, dj) for dj in DJ_PP]
    jitters += [(rj, base_dj) for rj in RJ_RMS if rj != base_rj]
    timing = Timing(params)
    points = dict(zip(names, margin_run(params, logic_factory, seed + 1, arrivals, jitters, timing=timing)))

    for pwd in PWD_UI:
        if pwd:
            name = f"pwd{'m' if pwd < 0 else 'p'}{abs(pwd) * 10:.0f}"
            points[name] = margin_run(params, logic_factory, seed + 1, first, pwd_ui=pwd, timing=timing)[0]
    for vppd in VPPD:
        fixed = [dataclasses.replace(arrival, vppd=vppd) for arrival in first]
        points[f"vppd{vppd * 1e3:.0f}"] = margin_run(params, logic_factory, seed + 1, fixed, timing=timing)[0]
    for v_os in TRIMMED_OFFSET:
        points[f"offset{v_os * 1e3:.0f}"] = margin_run(params.replace(v_os=v_os), logic_factory, seed + 1, first,
                                                       timing=timing)[0]

    figures = {}
    for name, (errors, acquired) in points.items():
        figures[f"margin_{name}_acquired_pct"], figures[f"margin_{name}_worst_steps"] = point_figures(errors, acquired)
    figures["margin_dj_worst_steps"] = max(figures[f"margin_dj{dj * 1e12:.0f}_worst_steps"] for dj in DJ_PP)
    figures["margin_worst_steps"] = max(figures[f"margin_{name}_worst_steps"] for name in points)
    return figures
