import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from snorx import measure
from snorx.benches import spice
from snorx.measure import prbs, raw
from snorx.model.params import STEP, UI

# flag 0 compares samplers 0 and 1 and takes its clock from phase 7
FLAG_PHASE = 7

# sampler outputs as the flag sees them, timed from the sampler's bench phase
Q_DELAY = 37e-12
Q_EDGE_1090 = 20e-12
Q_HIGH_BELOW_VCC = 0.04
Q_SWING = 0.28
Q_SOURCE_OHMS = 400

CLEAR_WIDTH = 8 * UI
CLEAR_SOURCE_OHMS = 100
DATA_SEED = 0x5b

# after a sample a flag has settled within a UI, after a clear rise within 400 ps
SET_SETTLE = UI
CLEAR_SETTLE = 400e-12

# blind-window sweep: a coarse pass from a step before the clear rise to 470 ps after it, then the
# steps between its last lost edge and its first surviving one
BLIND_FIRST = -STEP
BLIND_COARSE = 4 * STEP
BLIND_TRIALS = 11
# flag_clr stays low about 390 ps between trials, long enough for the clear pulse to re-arm
BLIND_PERIOD_UI = 13
BLIND_READ_LAG = 100e-12

# these steps gave the 1 ps counts, margins (within 4 mV) and sweep patterns at typ, slow, slow_cold and fast.
# at 4 ps the fast margin moved 7 mV, and at 4.5 ps every deck stopped on a too small time step at typ.
FUNCTIONAL_MAX_STEP = 3e-12
SWEEP_MAX_STEP = 4e-12
HOLD_LAST = 1e-6
SAVED = ["v(fp)", "v(fn)", "v(flag)", "v(clr)", "v(xflag.eps)", "v(xflag.ens)"]


class FlagError(Exception):
    pass


def t_sample(n):
    """Bench-phase time at which the flag's clock samples UI n."""
    return spice.CLOCK_START + FLAG_PHASE * STEP + n * UI


@dataclass
class Stimulus:
    """Sampler values a (q0) and b (q1) for each UI, the clear rises and the checks to make."""
    a: np.ndarray
    b: np.ndarray
    clears: list
    checks: list = field(default_factory=list)
    segments: list = field(default_factory=list)
    edge_windows: list = field(default_factory=list)

    @property
    def t_stop(self):
        return t_sample(len(self.a))


def equal_data(count):
    bits = prbs.prbs7(count, seed=DATA_SEED)
    return bits.copy(), bits.copy()


def functional_stimulus():
    """Clear with equal samples, one set held 128 UI, a clear, and a set inside a clear pulse."""
    a, b = equal_data(200)
    edges = [24, 190]
    for n in edges:
        b[n] = 1 - a[n]
    clear_rise = [t_sample(n) + UI / 2 for n in (6, 158, 184)]
    checks = [(t_sample(n), False, "false_sets") for n in range(16, 24)]
    checks += [(t_sample(27), True, "missed_sets")]
    checks += [(t_sample(n), True, "hold_lost") for n in range(28, 28 + 129)]
    checks += [(t_sample(169), False, "clear_failed")]
    checks += [(t_sample(n), False, "false_sets") for n in range(170, 184)]
    checks += [(t_sample(197), True, "missed_sets")]

    # expected sign of fp - fn where the flag must be settled
    segments = [
        (clear_rise[0] + CLEAR_SETTLE, t_sample(24) - UI / 4, -1),
        (t_sample(24) + SET_SETTLE, clear_rise[1], +1),
        (clear_rise[1] + CLEAR_SETTLE, t_sample(190) - UI / 4, -1),
        (t_sample(190) + SET_SETTLE, t_sample(200), +1),
    ]
    edge_windows = [(t_sample(n) - UI / 4, t_sample(n) + 3 * UI / 4) for n in edges]
    return Stimulus(a, b, clear_rise, checks, segments, edge_windows)


def coarse_offsets():
    return BLIND_FIRST + BLIND_COARSE * np.arange(BLIND_TRIALS)


def finer_offsets(offsets, survived):
    """The offsets one step apart between the last lost edge and the next surviving one."""
    offsets = np.asarray(offsets, dtype=float)
    first = boundary(offsets, survived)
    fine = np.arange(offsets[first - 1] + STEP, offsets[first] - STEP / 2, STEP)
    if len(fine) == 0:
        raise FlagError("the coarse offsets are no more than a step apart")
    return fine


def blind_stimulus(offsets):
    """One edge in each clear pulse, sampled at the given offset from the clear rise."""
    first = 3
    count = first + BLIND_PERIOD_UI * (len(offsets) + 1) + 1
    a, b = equal_data(count)
    clears, checks = [t_sample(1) + UI / 2], []
    for trial, offset in enumerate(offsets):
        n = first + BLIND_PERIOD_UI * (trial + 1)
        b[n] = 1 - a[n]
        clears.append(t_sample(n) - offset)
        checks.append((clears[-1] + CLEAR_WIDTH + BLIND_READ_LAG, True, "survived"))
    return Stimulus(a, b, clears, checks)


def sampler_points(values, phase):
    """PWL corners of one sampler output, changing Q_DELAY after its bench phase."""
    edge = Q_EDGE_1090 / 0.8
    points = [(0.0, int(values[0]))]
    for n in range(1, len(values)):
        if values[n] != values[n - 1]:
            t = spice.CLOCK_START + phase * STEP + n * UI + Q_DELAY
            points += [(t - edge / 2, int(values[n - 1])), (t + edge / 2, int(values[n]))]
    return points


def held(points):
    """The corners with the last level held to a microsecond, since a b source's pwl() carries its last slope
    on past the last corner."""
    return points + [(points[-1][0] + HOLD_LAST, points[-1][1])]


# b sources with a pwl of time set no breakpoints, where a v source would restart the time step from a tenth
# at every sampler edge. with v sources the fast margin moved 6 mV at 3 ps.
def sampler_source(name, values, phase):
    low = -Q_HIGH_BELOW_VCC - Q_SWING
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        corners = ", ".join(f"{t:.6e}, {low + Q_SWING * (value if sign > 0 else 1 - value):.4f}"
                            for t, value in held(sampler_points(values, phase)))
        lines += [f"b{name}{side} {name}{side}s vcc v = pwl(time, {corners})",
                  f"r{name}{side} {name}{side}s {name}{side} {Q_SOURCE_OHMS}"]
    return lines


def clear_source(rises):
    edge = spice.CONTROL_EDGE
    points = [(0.0, "0")]
    for rise in rises:
        points += [(rise, "0"), (rise + edge, "{vdd}"), (rise + CLEAR_WIDTH, "{vdd}"), (rise + CLEAR_WIDTH + edge, "0")]
    corners = ", ".join(f"{t:.6e}, {value}" for t, value in held(points))
    return [f"bclr clrs 0 v = pwl(time, {corners})", f"rclr clrs clr {CLEAR_SOURCE_OHMS}"]


def deck(header, netlist, stimulus, raw_name, max_step):
    ports = spice.subckt_ports(netlist)
    nets = {"vcc": "vcc", "vdd": "vdd", "vss": "0", "nbias": "nbias"}
    phase_deg = -360 * (spice.CLOCK_START + FLAG_PHASE * STEP) / UI
    lines = [
        "snorx one edge flag, fed and loaded as in the lane",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        spice.instance("xbias", "cml_bias", ports, nets),
        "",
        "* flag clock from its bench phase, 50 ohm a side",
        f"vphp phps vcc sin({-spice.CLOCK_CM_BELOW_VCC:g} {spice.CLOCK_SWING:g} {1 / UI:.6g} 0 0 {phase_deg:.4f})",
        f"vphn phns vcc sin({-spice.CLOCK_CM_BELOW_VCC:g} {-spice.CLOCK_SWING:g} {1 / UI:.6g} 0 0 {phase_deg:.4f})",
        "rphp phps php 50",
        "rphn phns phn 50",
        spice.instance("xck", "clk_buf", ports, {**nets, "inp": "php", "inn": "phn", "outp": "ckp", "outn": "ckn"}),
        "",
        "* samplers 0 and 1",
        *sampler_source("a", stimulus.a, 0),
        *sampler_source("b", stimulus.b, 1),
        "",
        "* flag_clr from 1.2 v logic",
        *clear_source(stimulus.clears),
        "",
        spice.instance("xflag", "edge_flag", ports, {
            **nets, "ap": "ap", "an": "an", "bp": "bp", "bn": "bn", "ckp": "ckp", "ckn": "ckn",
            "clr": "clr", "fp": "fp", "fn": "fn"}),
        spice.instance("xls", "level_shift", ports, {**nets, "inp": "fp", "inn": "fn", "out": "flag"}),
        "xlsn load flag 0 0 sg13_lv_nmos w=1u l=0.13u",
        "xlsp load flag vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "",
        # the default solver is kept, because under klu the slow operating point meets a singular matrix and
        # the typ one starts the flag in the other state, whose self-heating moves the blind window a fine step
        ".option noinit",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran 5p {stimulus.t_stop * 1e12:.1f}p 0 {max_step * 1e12:g}p",
        f"write {raw_name} {' '.join(SAVED)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_states(t, v, times, threshold):
    """Logic state of v at each time; a time outside the run is an error."""
    times = np.asarray(times, dtype=float)
    if len(t) < 2 or np.any(times < t[0]) or np.any(times > t[-1]):
        raise FlagError("a check time lies outside the run")
    return np.interp(times, t, v) > threshold


def count_failures(t, v, threshold, checks):
    """Number of checks, by kind, at which v does not read as expected."""
    failures = {kind: 0 for _, _, kind in checks}
    if not checks:
        return failures
    states = read_states(t, v, [time for time, _, _ in checks], threshold)
    for state, (_, expected, kind) in zip(states, checks):
        failures[kind] += int(bool(state) != expected)
    return failures


def held_margin(t, diff, segments):
    """Smallest distance of diff from zero on its expected side, over segments (start, stop, sign)."""
    if not segments:
        raise FlagError("no segment to take a margin over")
    worst = np.inf
    for start, stop, sign in segments:
        inside = (t >= start) & (t <= stop)
        if stop <= start or not inside.any():
            raise FlagError(f"segment {start:g} to {stop:g} s holds no point of the run")
        worst = min(worst, float(np.min(sign * diff[inside])))
    return worst


def peak_margin(t, diff, windows):
    """Smallest of the peaks of diff, one peak a window (start, stop)."""
    if not windows:
        raise FlagError("no window to take a peak over")
    peaks = []
    for start, stop in windows:
        inside = (t >= start) & (t <= stop)
        if stop <= start or not inside.any():
            raise FlagError(f"window {start:g} to {stop:g} s holds no point of the run")
        peaks.append(float(np.max(diff[inside])))
    return min(peaks)


def idle_segments(edge_windows, t_start, t_stop):
    """The stretches between edge windows, where the edge pulse must stay low."""
    segments, start = [], t_start
    for window_start, window_stop in sorted(edge_windows):
        segments.append((start, window_start, -1))
        start = window_stop
    segments.append((start, t_stop, -1))
    return segments


def boundary(offsets, survived):
    """Index of the surviving edge that follows the last lost one."""
    offsets, survived = np.asarray(offsets, dtype=float), np.asarray(survived, dtype=bool)
    if len(offsets) != len(survived) or len(offsets) < 2:
        raise FlagError("the blind-window sweep needs as many results as offsets, at least two")
    if np.any(np.diff(offsets) <= 0):
        raise FlagError("the blind-window offsets do not increase")
    if survived[0] or not survived[-1]:
        raise FlagError("the sweep does not reach from a cleared edge to a surviving one")
    return int(np.nonzero(~survived)[0][-1]) + 1


def blind_span(offsets, survived):
    """Time from the clear rise after which every edge sample leaves the flag set once the clear is over.

    Near the end of the clear pulse an edge can survive and a later one be lost, so the window runs to
    halfway between the last lost edge and the surviving one after it.
    """
    offsets = np.asarray(offsets, dtype=float)
    first = boundary(offsets, survived)
    return max(0.0, (offsets[first - 1] + offsets[first]) / 2)


def merge(first, second):
    """Two sweeps as one, in order of offset."""
    offsets = np.concatenate([first[0], second[0]])
    survived = np.concatenate([first[1], second[1]]).astype(bool)
    order = np.argsort(offsets, kind="stable")
    return offsets[order], survived[order]


def run(folder, header, netlist, name, stimulus, max_step):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vectors = spice.simulate(folder, name, deck(header, netlist, stimulus, f"{name}.raw", max_step))
    missing = [vector for vector in SAVED if vector not in vectors]
    if missing:
        raise FlagError(f"run {name} holds no {', '.join(missing)}")
    return vectors


def cleared(t, state, clears):
    """Whether the flag reads cleared at some time inside each clear pulse."""
    result = []
    for rise in clears:
        inside = (t >= rise) & (t <= rise + CLEAR_WIDTH)
        if not inside.any():
            raise FlagError(f"the clear pulse at {rise:g} s lies outside the run")
        result.append(bool(np.min(state[inside]) < 0))
    return np.array(result)


def sweep(folder, header, netlist, name, offsets):
    """Whether the edge of each trial leaves the flag set once its clear pulse is over."""
    stimulus = blind_stimulus(offsets)
    vectors = run(folder, header, netlist, name, stimulus, SWEEP_MAX_STEP)
    t, state = vectors["time"], vectors["v(fp)"] - vectors["v(fn)"]

    # a trial whose clear never took hold would read as a surviving edge
    failed = np.nonzero(~cleared(t, state, stimulus.clears[1:]))[0]
    if len(failed):
        raise FlagError(f"the flag was never cleared in trial {failed[0]} of run {name}")
    return read_states(t, state, [time for time, _, _ in stimulus.checks], 0.0)


def blind_window(folder, header, netlist, vdd, vcc):
    """Seconds after flag_clr rises in which an edge leaves no set flag once the clear is over."""
    coarse = coarse_offsets()
    coarse_survived = sweep(folder, header, netlist, "flag_coarse", coarse)
    fine = finer_offsets(coarse, coarse_survived)
    fine_survived = sweep(folder, header, netlist, "flag_fine", fine)
    return blind_span(*merge((coarse, coarse_survived), (fine, fine_survived)))


def functional(folder, header, netlist, vdd):
    stimulus = functional_stimulus()
    vectors = run(folder, header, netlist, "flag", stimulus, FUNCTIONAL_MAX_STEP)
    t = vectors["time"]
    failures = count_failures(t, vectors["v(flag)"], vdd / 2, stimulus.checks)
    state = vectors["v(fp)"] - vectors["v(fn)"]
    edge = vectors["v(xflag.eps)"] - vectors["v(xflag.ens)"]
    t_start = stimulus.clears[0] + CLEAR_SETTLE
    margin = min(held_margin(t, state, stimulus.segments),
                 held_margin(t, edge, idle_segments(stimulus.edge_windows, t_start, stimulus.t_stop)),
                 peak_margin(t, edge, stimulus.edge_windows))
    return failures, margin


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m snorx.benches.flag").parse_args(argv)

    def work(folder, header, netlist, vdd, vcc):
        failures, margin = functional(folder, header, netlist, vdd)
        blind = blind_window(folder, header, netlist, vdd, vcc)
        for kind in ("false_sets", "missed_sets", "hold_lost", "clear_failed"):
            print(f"{kind} = {failures[kind]}")
        print(f"margin_min_mv = {margin * 1e3:.1f}")
        print(f"blind_ps = {blind * 1e12:.1f}")

    return spice.run_bench(work, (FlagError, measure.MeasureError, raw.RawError))


if __name__ == "__main__":
    sys.exit(main())
