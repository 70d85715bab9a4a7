import argparse
import os
import sys
from dataclasses import dataclass

# OpenBLAS worker threads spin between calls and are charged to the bench, so it runs on one
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from snorx import measure, model
from snorx.benches import spice
from snorx.measure import prbs, raw
from snorx.model.params import STEP, UI
from snorx.model.stimulus import pwl_points

ROOT = spice.ROOT

# stimulus at the pads, no channel
DATA_VPPD = 0.2
DATA_EDGE_2080 = 35e-12
DATA_START = 0.3e-9
DATA_SEED = 0x63

# the first bit boundary on the pads; it reaches the data line about midway between sampling instants 4 and 5
EDGE_OFFSET = 47e-12

# the walk: one segment a phase, each opening with a two-hot word
# the bank clocks grow slowly after the supplies ramp, because each clock buffer's cascode bias charges
# 150 fF through its 50 uA divider; by 3 ns they have 80 % of their swing at typ and 70 % at slow
# the route crosses the wrap backward and then forward early, so the demultiplexed stream holds both crossings
FIRST_SEGMENT = 3.0e-9
ROUTE = [0, 7, 0, 1, 2, 3, 4, 5, 6]
OVERLAP = 8 * UI
SETTLED = 0.6e-9
CLEAR_DELAY = 0.1e-9

# flag reads
READ_DELAY = 0.6 * UI
CLEAR_LEAD = 0.1e-9
CLEAR_SETTLE = 0.4e-9
READ_SETTLE = 0.25e-9

# mux and clock checks
MUX_SETTLE = 0.1e-9
LATENCY_SPAN = 4 * UI
RUNT_SHARE = 0.4
LONG_SHARE = 1.5
CLEAN_LEVEL = 0.1

# demultiplexed stream
# a slip costs as much as three bit errors, because a stream read at the wrong alignment has about half its bits
# wrong; a slip within a few bits of the stream's end may be counted as errors instead, which fails as well
SLIP_COST = 3.0
SLIP_BAND = 4

# the lane transient's step; at typ every row of the walk holds at 1 to 4 ps
MAX_STEP = 3e-12

# name, positive and negative net, divisions by two from the bench clock
CLOCKS = [("mux", "xlane.mcp", "xlane.mcn", 0), ("div1", "xlane.xdemux.ck1p", "xlane.xdemux.ck1n", 1),
          ("div2", "xlane.xdemux.ck2p", "xlane.xdemux.ck2n", 2), ("div3", "xlane.ckop", "xlane.ckon", 3)]
OUTPUTS = spice.SIGNALS


class WalkError(Exception):
    pass


@dataclass
class Segment:
    """One phase of the walk: two-hot with the previous phase for OVERLAP, then one-hot until stop."""
    phase: int
    start: float
    stop: float

    @property
    def clear(self):
        return self.start + CLEAR_DELAY

    @property
    def settled(self):
        return self.start + OVERLAP


def schedule(route=ROUTE):
    segment = OVERLAP + SETTLED
    return [Segment(phase, FIRST_SEGMENT + index * segment, FIRST_SEGMENT + (index + 1) * segment)
            for index, phase in enumerate(route)]


def move(previous, phase):
    """Steps from one selected phase to the next, +1 later or -1 earlier; the walk moves one step at a time."""
    steps = (phase - previous + 4) % 8 - 4
    if abs(steps) != 1:
        raise WalkError(f"the walk moves from phase {previous} to phase {phase}, not one step")
    return steps


def shifts(segments):
    """Start of each segment after the first and the steps by which it moves the data."""
    return [(segment.start, move(before.phase, segment.phase)) for before, segment in zip(segments[:-1], segments[1:])]


def wraps(segments):
    """Segments that move the phase across the wrap, with +1 for 7 to 0 and -1 for 0 to 7."""
    return [(segment, move(before.phase, segment.phase)) for before, segment in zip(segments[:-1], segments[1:])
            if {before.phase, segment.phase} == {0, 7}]


def select_spans(segments):
    """Intervals in which each select is high; a phase stays selected through the next segment's overlap."""
    spans = {k: [] for k in range(8)}
    for index, segment in enumerate(segments):
        start = 0.0 if index == 0 else segment.start
        stop = segments[index + 1].settled if index + 1 < len(segments) else np.inf
        if spans[segment.phase] and spans[segment.phase][-1][1] >= start:
            start = spans[segment.phase].pop()[0]
        spans[segment.phase].append((start, stop))
    return spans


def bit_boundaries(t_stop, moves):
    """Start times of the bits at the pads; each (time, steps) delays the bits after time by steps steps."""
    times, t = [], DATA_START + EDGE_OFFSET
    while t < t_stop:
        times.append(t)
        t += UI + STEP * sum(steps for shift, steps in moves if times[-1] < shift <= times[-1] + UI)
    return np.array(times)


def control_pwl(spans):
    edge = spice.CONTROL_EDGE
    points = ["0 0"]
    for start, stop in spans:
        rise = max(start, spice.SUPPLY_RAMP)
        points += [f"{rise * 1e12:.3f}p 0", f"{(rise + edge) * 1e12:.3f}p {{vdd}}"]
        if np.isfinite(stop):
            points += [f"{stop * 1e12:.3f}p {{vdd}}", f"{(stop + edge) * 1e12:.3f}p 0"]
    return "pwl(" + " ".join(points) + ")"


@dataclass
class Stimulus:
    segments: list
    boundaries: np.ndarray
    bits: np.ndarray

    @property
    def t_stop(self):
        return self.segments[-1].stop


def stimulus():
    segments = schedule()
    boundaries = bit_boundaries(segments[-1].stop, shifts(segments))
    return Stimulus(segments, boundaries, prbs.prbs7(len(boundaries), seed=DATA_SEED))


def saved_vectors():
    saved = [f"v(f{k})" for k in range(8)]
    saved += [f"v(xlane.{net}{k}{side})" for net in ("q", "ck") for k in range(8) for side in "pn"]
    saved += [f"v({net})" for _, positive, negative, _ in CLOCKS for net in (positive, negative)]
    saved += [f"v(xlane.dm{k}{side})" for k in range(8) for side in "pn"]
    return saved + ["v(xlane.mdp)", "v(xlane.mdn)"]


def deck(header, netlist, sent, method):
    starts = np.concatenate([[0.0], sent.boundaries])
    levels = np.concatenate([[-DATA_VPPD], DATA_VPPD * (2.0 * sent.bits - 1)])
    points = pwl_points(starts, levels, DATA_EDGE_2080 / 0.6)
    clears = [(segment.clear, segment.clear + spice.FLAG_CLR_WIDTH) for segment in sent.segments]

    lines = [
        "snorx edge flags and phase walk, lane without the channel",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{ROOT / "spice" / name}.sp"' for name in ("la", "demux8", "lane")),
        "",
        *spice.supplies(),
        "",
        "* tia model, 50 ohm a side",
        *spice.tia_source(points, breakpoints=False),
        "rtiap tiap padp 50",
        "rtian tian padn 50",
        "",
        "* bench phases, 50 ohm a side",
        *spice.bench_phases(),
        "",
        "* controls from 1.2 v logic",
        *spice.controls(model.DAC_ZERO_CODE),
        f"vclr clrs 0 {control_pwl(clears)}",
        "rclr clrs clr 100",
    ]
    lines += [f"vs{k} s{k} 0 {control_pwl(spans)}" for k, spans in select_spans(sent.segments).items()]

    lines += spice.receiver(OUTPUTS)

    lines += [
        "",
        f".option noinit klu method={method}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        # the lane powers up from zero, because the operating point of its latches does not converge
        f"tran 5p {sent.t_stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:g}p uic",
        f"write walk.raw {' '.join(saved_vectors())}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# flags against the samples

def read_decisions(t, clock, q, t_from, t_to, read_delay=READ_DELAY):
    """Rising clock edges in [t_from, t_to] and the sign of q read_delay after each."""
    if len(t) < 2 or len(t) != len(clock) or len(t) != len(q):
        raise WalkError("a clock or sampler vector is empty or of another length than time")
    if not (np.all(np.isfinite(clock)) and np.all(np.isfinite(q))):
        raise WalkError("a clock or sampler vector holds NaN")
    edges = measure.crossings(t, clock, 0.0, +1)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if len(edges) == 0:
        raise WalkError(f"no rising clock edge between {t_from:g} and {t_to:g} s")
    if edges[-1] + read_delay > t[-1]:
        raise WalkError("a decision is read after the end of the run")
    return edges, np.interp(edges + read_delay, t, q) > 0


def sample_grid(edges, decisions):
    """Rows of the eight samples of one UI, in the bench frame where phase k rises at CLOCK_START + k STEP.

    Only UIs in which every sampler has exactly one edge are kept.
    """
    if len(edges) != 8 or len(decisions) != 8:
        raise WalkError(f"{len(edges)} samplers given, 8 expected")
    rows = {}
    for k in range(8):
        index = np.floor((np.asarray(edges[k]) - spice.CLOCK_START - k * STEP) / UI).astype(int)
        for n, time, value in zip(index, edges[k], decisions[k]):
            rows.setdefault(n, {}).setdefault(k, []).append((time, bool(value)))
    full = sorted(n for n, row in rows.items() if len(row) == 8 and all(len(hits) == 1 for hits in row.values()))
    if not full:
        raise WalkError("no UI holds one decision of every sampler")
    times = np.array([[rows[n][k][0][0] for k in range(8)] for n in full])
    samples = np.array([[rows[n][k][0][1] for k in range(8)] for n in full])
    return np.array(full), times, samples


def pair_edges(index, samples):
    """Whether samples k and k+1 differ, with flag 7 pairing sample 7 with the next UI's sample 0, and where
    the pair is known."""
    following = np.empty_like(samples)
    following[:, :7] = samples[:, 1:]
    following[:-1, 7] = samples[1:, 0]
    # a missing next row leaves flag 7 with nothing to compare
    known = np.ones_like(samples, dtype=bool)
    known[:-1, 7] = np.diff(index) == 1
    known[-1, 7] = False
    return (samples != following) & known, known


def expected_flags(index, times, samples, clear, t_read):
    """Flag k must be set if its pair differed after the clear had settled, and clear if it never differed
    from shortly before the clear to the read; otherwise its state is not judged (None)."""
    differ, known = pair_edges(index, samples)
    counted = (times >= clear + CLEAR_SETTLE) & (times <= t_read - READ_SETTLE)
    watched = (times >= clear - CLEAR_LEAD) & (times <= t_read)
    if not (counted & known).any(axis=0).all():
        raise WalkError(f"no sample of some pair lies between the clear at {clear:g} s and the read at {t_read:g} s")
    expected = []
    for k in range(8):
        if (differ[:, k] & counted[:, k]).any():
            expected.append(1)
        elif not (differ[:, k] & watched[:, k]).any():
            expected.append(0)
        else:
            expected.append(None)
    return expected


def flag_mismatches(expected, read):
    """Mismatches and comparisons between the expected flags and those read; None is not compared."""
    if len(expected) != len(read):
        raise WalkError(f"{len(read)} flags read against {len(expected)} expected")
    judged = [(want, got) for want, got in zip(expected, read) if want is not None]
    return sum(int(want != got) for want, got in judged), len(judged)


# data and clock through the mux

def sent_bits(times, boundaries, bits):
    """The bit on the pads at each time."""
    times = np.asarray(times, dtype=float)
    if len(boundaries) != len(bits) or len(bits) == 0:
        raise WalkError("the sent bits and their boundaries differ in number")
    index = np.searchsorted(boundaries, times, side="right") - 1
    if np.any(index < 0) or np.any(times > boundaries[-1] + 2 * UI):
        raise WalkError("a capture maps to a time outside the sent data")
    return np.asarray(bits)[index].astype(bool)


def find_latency(captures, received, boundaries, bits, span=LATENCY_SPAN, resolution=STEP / 4):
    """Pad-to-capture delay that explains the most captured bits: the middle of the widest run of best shifts."""
    if len(captures) == 0:
        raise WalkError("no captured bit to find the latency from")
    candidates = np.arange(0.0, span, resolution)
    errors = np.array([np.count_nonzero(sent_bits(captures - shift, boundaries, bits) != received)
                       for shift in candidates])
    best = errors == errors.min()
    runs, start = [], None
    for index, is_best in enumerate(np.append(best, False)):
        if is_best and start is None:
            start = index
        elif not is_best and start is not None:
            runs.append((index - start, start))
            start = None
    width, start = max(runs)
    return float(candidates[start + (width - 1) // 2]), int(errors.min())


def phase_offset(times, reference, period=UI):
    """Circular mean of times after reference, modulo period, or None where the times spread over the period."""
    times = np.asarray(times, dtype=float)
    if len(times) == 0:
        raise WalkError("no edge to take a phase from")
    vector = np.exp(2j * np.pi * (times - reference) / period).mean()
    if abs(vector) < 0.5:
        return None
    return float(np.angle(vector) / (2 * np.pi) * period) % period


def phase_distance(first, second, period=UI):
    """Circular distance of two offsets; one that shows no phase is half a period from everything."""
    if first is None or second is None:
        return period / 2
    difference = (first - second) % period
    return min(difference, period - difference)


# divider clocks

def pulse_faults(t, v, t_from, t_to, half_period):
    """Pulses between zero crossings of v in [t_from, t_to] that are short, long or shallow, and the pulses seen."""
    if not np.all(np.isfinite(v)):
        raise WalkError("a clock vector holds NaN")
    inside = (t >= t_from) & (t <= t_to)
    crossings = np.sort(np.concatenate([measure.crossings(t[inside], v[inside], 0.0, edge) for edge in (+1, -1)]))
    if len(crossings) < 3:
        raise WalkError(f"the clock crosses zero {len(crossings)} times between {t_from:g} and {t_to:g} s")
    faults = 0
    for start, stop in zip(crossings[:-1], crossings[1:]):
        width = stop - start
        peak = np.max(np.abs(v[(t > start) & (t < stop)]), initial=0.0)
        faults += int(width < RUNT_SHARE * half_period or width > LONG_SHARE * half_period or peak < CLEAN_LEVEL)
    return faults, len(crossings) - 1


def toggle_faults(t, output, source, t_from, t_to):
    """Intervals between output crossings that do not hold exactly one rising crossing of the divider's input."""
    inside = (t >= t_from) & (t <= t_to)
    toggles = np.sort(np.concatenate([measure.crossings(t[inside], output[inside], 0.0, edge) for edge in (+1, -1)]))
    rising = measure.crossings(t[inside], source[inside], 0.0, +1)
    if len(toggles) < 2 or len(rising) < 2:
        raise WalkError(f"a divider or its input does not toggle between {t_from:g} and {t_to:g} s")
    counts = np.diff(np.searchsorted(rising, toggles))
    return int(np.count_nonzero(counts != 1)), len(counts)


# demultiplexed stream

def decode_stream(t, lanes, clock, t_from, t_to):
    """Bits in time order from the demux outputs D0 to D7, read at each fall of the word clock in [t_from, t_to].

    The outputs change after each rise of the word clock, and at a fall output k holds the k-th bit of the word.
    """
    if len(lanes) != 8:
        raise WalkError(f"{len(lanes)} demux outputs given, 8 expected")
    waves = [clock, *lanes]
    if len(t) < 2 or any(len(wave) != len(t) for wave in waves):
        raise WalkError("a demux output or the word clock is empty or of another length than time")
    if not all(np.all(np.isfinite(wave)) for wave in waves):
        raise WalkError("a demux output or the word clock holds NaN")
    strobes = measure.crossings(t, clock, 0.0, -1)
    strobes = strobes[(strobes >= t_from) & (strobes <= t_to)]
    if len(strobes) == 0:
        raise WalkError(f"the word clock does not fall between {t_from:g} and {t_to:g} s")
    words = np.stack([np.interp(strobes, t, lane) > 0 for lane in lanes], axis=1)
    return words.reshape(-1), strobes


def align_stream(received, sent, slip_cost=SLIP_COST, band=SLIP_BAND):
    """Bit errors and slips of the received stream against the sent bits, and the sent bit of each received one.

    The offset with the fewest errors over the whole stream is found once. From it a path of offsets, one per
    received bit and within band bits of the first, explains the stream with the fewest errors plus slip_cost
    for each bit by which it moves. A dropped bit moves the path up by one, a repeated bit down by one.
    """
    received, sent = np.asarray(received, dtype=bool), np.asarray(sent, dtype=bool)
    count = len(received)
    if count == 0:
        raise WalkError("no demultiplexed bit to align")
    if count > len(sent):
        raise WalkError(f"{count} bits received, more than the {len(sent)} sent")
    offset = int(np.argmin([np.count_nonzero(received != sent[start:start + count])
                            for start in range(len(sent) - count + 1)]))

    # one state for each drift from the offset; a drift past either end of the sent bits is barred
    drifts = np.arange(-band, band + 1)
    index = np.arange(count)[:, None] + offset + drifts[None, :]
    inside = (index >= 0) & (index < len(sent))
    wrong = (received[:, None] != sent[np.clip(index, 0, len(sent) - 1)]).astype(float)
    wrong[~inside] = np.inf
    move_cost = slip_cost * np.abs(drifts[:, None] - drifts[None, :])

    cost = wrong[0].copy()
    back = np.zeros((count, len(drifts)), dtype=int)
    for n in range(1, count):
        total = cost[:, None] + move_cost
        back[n] = np.argmin(total, axis=0)
        cost = total[back[n], np.arange(len(drifts))] + wrong[n]

    states = [int(np.argmin(cost))]
    for n in range(count - 1, 0, -1):
        states.append(int(back[n][states[-1]]))
    path = drifts[np.array(states[::-1])]
    indices = np.arange(count) + offset + path
    errors = int(np.count_nonzero(received != sent[indices]))
    return errors, int(np.abs(np.diff(path)).sum()), indices


# the run

def vector(vectors, name):
    try:
        return vectors[name]
    except KeyError:
        raise WalkError(f"the run wrote no vector {name}") from None


def differential(vectors, positive, negative):
    return vector(vectors, f"v({positive})") - vector(vectors, f"v({negative})")


def check_flags(vectors, sent, vdd):
    t = vector(vectors, "time")
    edges, decisions = [], []
    for k in range(8):
        clock = differential(vectors, f"xlane.ck{k}p", f"xlane.ck{k}n")
        q = differential(vectors, f"xlane.q{k}p", f"xlane.q{k}n")
        found = read_decisions(t, clock, q, sent.segments[0].start - UI, sent.t_stop - READ_DELAY)
        edges.append(found[0])
        decisions.append(found[1])
    index, times, samples = sample_grid(edges, decisions)

    mismatches = checks = 0
    for segment in sent.segments:
        t_read = segment.stop - spice.CONTROL_EDGE
        if t_read > t[-1]:
            raise WalkError("a flag read lies after the end of the run")
        read = [int(np.interp(t_read, t, vector(vectors, f"v(f{k})")) > vdd / 2) for k in range(8)]
        wrong, judged = flag_mismatches(expected_flags(index, times, samples, segment.clear, t_read), read)
        mismatches += wrong
        checks += judged
    return mismatches, checks


def check_mux(vectors, sent):
    t = vector(vectors, "time")
    data = differential(vectors, "xlane.mdp", "xlane.mdn")
    mux_clock = differential(vectors, "xlane.mcp", "xlane.mcn")
    capture_clock = differential(vectors, "xlane.xdemux.ck1p", "xlane.xdemux.ck1n")

    # the first demux stage takes the mux output on both edges of the first divider
    captures = np.sort(np.concatenate([measure.crossings(t, capture_clock, 0.0, edge) for edge in (+1, -1)]))
    windows = [(segment.settled + MUX_SETTLE, segment.stop) for segment in sent.segments]
    taken = [captures[(captures >= start) & (captures <= stop)] for start, stop in windows]
    if any(len(times) == 0 for times in taken):
        raise WalkError("a settled phase holds no capture edge")
    received = [np.interp(times, t, data) > 0 for times in taken]
    latency, _ = find_latency(np.concatenate(taken), np.concatenate(received), sent.boundaries, sent.bits)

    errors = bits = 0
    for times, values in zip(taken, received):
        errors += int(np.count_nonzero(sent_bits(times - latency, sent.boundaries, sent.bits) != values))
        bits += len(times)

    # a wrong data or clock input moves the mux output's edges by whole steps against the selected phase
    data_edges = np.sort(np.concatenate([measure.crossings(t, data, 0.0, edge) for edge in (+1, -1)]))
    clock_edges = measure.crossings(t, mux_clock, 0.0, +1)
    offsets = []
    for segment, (start, stop) in zip(sent.segments, windows):
        reference = spice.CLOCK_START + segment.phase * STEP
        offsets.append([phase_offset(edges[(edges >= start) & (edges <= stop)], reference)
                        for edges in (data_edges, clock_edges)])
    faults = sum(int(phase_distance(offset, first) > STEP / 2)
                 for row in offsets for offset, first in zip(row, offsets[0]))
    return errors, bits, faults, 2 * len(offsets), latency


def check_clocks(vectors, sent):
    t = vector(vectors, "time")
    t_from, t_to = sent.segments[0].start, sent.t_stop - UI
    clocks = [differential(vectors, positive, negative) for _, positive, negative, _ in CLOCKS]
    faults = pulses = 0
    for (_, _, _, divisions), clock in zip(CLOCKS, clocks):
        found, seen = pulse_faults(t, clock, t_from, t_to, (UI / 2) * 2 ** divisions)
        faults += found
        pulses += seen
    toggles = 0
    for source, output in zip(clocks[:-1], clocks[1:]):
        found, seen = toggle_faults(t, output, source, t_from, t_to)
        faults += found
        toggles += seen
    return faults, pulses, toggles


def check_stream(vectors, sent):
    t = vector(vectors, "time")
    lanes = [differential(vectors, f"xlane.dm{k}p", f"xlane.dm{k}n") for k in range(8)]
    clock = differential(vectors, "xlane.ckop", "xlane.ckon")
    received, _ = decode_stream(t, lanes, clock, sent.segments[0].start, sent.t_stop)
    errors, slips, indices = align_stream(received, sent.bits)

    # the stream must hold each crossing from before its move until the old phase is released
    crossings = wraps(sent.segments)
    if sorted({steps for _, steps in crossings}) != [-1, 1]:
        raise WalkError("the walk does not cross the wrap both ways")
    first, last = sent.boundaries[indices[0]], sent.boundaries[indices[-1]]
    for segment, _ in crossings:
        if not first < segment.start < segment.settled < last:
            raise WalkError(f"the demultiplexed stream does not hold the crossing at {segment.start:g} s")
    return errors, slips, len(received)


def bench(folder, header, netlist, vdd):
    sent = stimulus()
    # trapezoidal steps drive an hbt's self-heating node to NaN at the ss corners
    method = "gear" if os.environ.get("SIGNOFF_PROCESS") == "ss" else "trap"
    vectors = spice.simulate(folder, "walk", deck(header, netlist, sent, method))
    if vector(vectors, "time")[-1] < sent.t_stop - MAX_STEP:
        raise WalkError("the run stopped before the end of the walk")

    flag_wrong, flag_checks = check_flags(vectors, sent, vdd)
    mux_errors, mux_bits, phase_faults, phase_checks, latency = check_mux(vectors, sent)
    clock_faults, clock_pulses, clock_toggles = check_clocks(vectors, sent)
    stream_errors, stream_slips, stream_bits = check_stream(vectors, sent)

    print(f"gear_integration = {int(method == 'gear')}")
    print(f"flag_mismatches = {flag_wrong}")
    print(f"flag_checks = {flag_checks}")
    print(f"mux_errors = {mux_errors}")
    print(f"mux_bits = {mux_bits}")
    print(f"mux_phase_faults = {phase_faults}")
    print(f"mux_phase_checks = {phase_checks}")
    print(f"mux_latency_ps = {latency * 1e12:.1f}")
    print(f"clock_faults = {clock_faults}")
    print(f"clock_pulses = {clock_pulses}")
    print(f"clock_toggles = {clock_toggles}")
    print(f"stream_errors = {stream_errors}")
    print(f"stream_slips = {stream_slips}")
    print(f"stream_bits = {stream_bits}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snorx.benches.walk")
    parser.add_argument("--drawn", action="store_true", help="the configuration gives the sampler bank a layout")
    args = parser.parse_args(argv)

    def work(folder, header, netlist, vdd, _):
        if args.drawn:
            spice.drawn_bank(netlist)
        bench(folder, header, netlist, vdd)

    return spice.run_bench(work, (WalkError, measure.MeasureError, raw.RawError))


if __name__ == "__main__":
    sys.exit(main())
