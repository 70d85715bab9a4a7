import argparse
import resource
import sys

import numpy as np

from snorx import measure
from snorx.benches import devices, spice
from snorx.measure import bit_order, prbs, raw
from snorx.model.params import UI

CYCLE = 8 * UI
LANES = bit_order.LANES
LOAD_BITS = bit_order.LOAD_BITS

# level-shifter-like sources: the output inverter's on-resistance at typ and 100 um of wire to the block
EDGE_1090 = 50e-12
SOURCE_OHMS = 550
PIN_WIRE = 20e-15
# lane k's bits change LANE_SKEW[k] after the rising CKO edge, so the lanes spread over 300 ps
LANE_SKEW = (-150e-12, 107e-12, -64e-12, 21e-12, 150e-12, -107e-12, 64e-12, -21e-12)

# output loads: the logic's input pins and wire, and eight edge-flag clear inputs on 300 um
Q_LOAD = 8e-15
CLOCK_LOAD = 10e-15
FCLR_LOAD = 40e-15

SUPPLY_RAMP = 0.2e-9
RESET_RELEASE = 0.5e-9
FIRST_RISE = 0.8e-9
LOADS = 4
MAX_STEP = 20e-12
HOLD_LAST = 1e-6

# required setup and hold: four probes a lane in each run, the eight lanes at eight offsets
PROBE_FIRST_RISE = 0.3e-9
PROBE_EDGES = (1, 3, 5, 7)
PROBE_EXPECTED = (1, 0, 0, 1)  # D captured, for the four probes
PROBE_READ = CYCLE / 4
PROBE_RESOLVED = 0.2
SETUP_RANGE = (-250e-12, 150e-12)
HOLD_RANGE = (-150e-12, 250e-12)
SEARCH_RUNS = 3
ORDER_SLACK = 3e-12
TESTS = (("setup", +1), ("setup", -1), ("hold", +1), ("hold", -1))  # direction of D at the pin

# lane k's first flop: its data after the input delay, its clock and its output; the delay has three
# inverters, so the flops hold the complement of D
FIRST_DATA = "xlane{k}.data"
FIRST_CLOCK = "xlane{k}.cka"
FIRST_OUTPUT = "xlane{k}.out7"
FIRST_POLARITY = -1

class ShiftLoadError(Exception):
    pass


# timeline


def t_rise(cycle, first=FIRST_RISE):
    """Rising CKO edge that opens cycle `cycle` (1 for the first rise after reset)."""
    return first + (cycle - 1) * CYCLE


def t_fall(cycle, first=FIRST_RISE):
    """Falling CKO edge of cycle `cycle`, at which the lanes capture its bits."""
    return t_rise(cycle, first) + CYCLE / 2


def t_load(index):
    """Rising CKO edge that closes load `index`, which holds the bits of cycles 8 index - 7 to 8 index."""
    return t_rise(8 * index + 1)


def main_stop(loads=LOADS):
    return t_load(loads) + 4 * CYCLE + CYCLE / 4


def probe_stop():
    return t_fall(PROBE_EDGES[-1], PROBE_FIRST_RISE) + PROBE_READ + CYCLE / 2


# stimulus


def lane_streams(loads=LOADS, spare_cycles=5):
    """PRBS7 bits as (lane, cycle), bit n of the stream sent on lane n % 8 in cycle n // 8."""
    cycles = 8 * loads + spare_cycles
    return prbs.prbs7(LANES * cycles).reshape(cycles, LANES).T.copy()


def edge_points(transitions, initial):
    """PWL corners (time, level 0 or 1) from (time, level) changes, with 10-90 % edges of EDGE_1090."""
    edge = EDGE_1090 / 0.8
    points, level = [(0.0, initial)], initial
    for time, value in sorted(transitions):
        if value != level:
            points += [(time - edge / 2, level), (time + edge / 2, value)]
            level = value
    # pwl() carries its last slope on past the last corner
    return points + [(points[-1][0] + HOLD_LAST, level)]


def source(name, net, points):
    # a B source's pwl() sets no breakpoints, where a V source's corners would cut the time step a dozen times a cycle
    body = ", ".join(f"{time * 1e12:.3f}p, {value}" for time, value in points)
    return [f"b{name} {net}s 0 v={{vdd}}*pwl(time, {body})",
            f"r{name} {net}s {net} {SOURCE_OHMS}",
            f"c{name} {net} 0 {PIN_WIRE * 1e15:g}f"]


def clock_transitions(first, t_stop):
    transitions, time = [], first
    while time < t_stop:
        transitions += [(time, 1), (time + CYCLE / 2, 0)]
        time += CYCLE
    return transitions


def data_transitions(stream, skew, first=FIRST_RISE):
    return [(t_rise(cycle + 1, first) + skew, int(bit)) for cycle, bit in enumerate(stream)]


def main_sources(streams):
    lines = source("cko", "cko", edge_points(clock_transitions(FIRST_RISE, main_stop()), 0))
    lines += source("rst", "rstn", edge_points([(RESET_RELEASE, 1)], 0))
    for k in range(LANES):
        lines += source(f"d{k}", f"d{k}", edge_points(data_transitions(streams[k], LANE_SKEW[k]), 0))
    return lines


# decks


def block_nets():
    """Bench net of each port of shift_load."""
    nets = {f"d{k}": f"d{k}" for k in range(LANES)}
    nets.update({f"q{n}": f"q{n}" for n in range(LOAD_BITS)})
    nets.update({"cko": "cko", "rstn": "rstn", "clk161": "clk161", "clkw": "clkw", "fclr": "fclr",
                 "vdd": "vdd", "vss": "0"})
    return nets


def block_ports(netlist):
    ports = spice.subckt_ports(netlist)
    if "shift_load" not in ports:
        raise ShiftLoadError("the netlist holds no subcircuit shift_load")
    return ports


def deck(header, netlist, title, sources, t_stop, saved, raw_name, max_step=MAX_STEP):
    lines = [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP * 1e12:g}p {{vdd}})",
        "",
        "* level-shifter-like sources",
        *sources,
        "",
        "* block and loads",
        spice.instance("xdut", "shift_load", block_ports(netlist), block_nets()),
        *(f"cq{n} q{n} 0 {Q_LOAD * 1e15:g}f" for n in range(LOAD_BITS)),
        f"cclk161 clk161 0 {CLOCK_LOAD * 1e15:g}f",
        f"cclkw clkw 0 {CLOCK_LOAD * 1e15:g}f",
        f"cfclr fclr 0 {FCLR_LOAD * 1e15:g}f",
        "",
        ".option noinit klu",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        *(f"save {' '.join(saved[index:index + 40])}" for index in range(0, len(saved), 40)),
        f"tran 5p {t_stop * 1e12:.1f}p 0 {max_step * 1e12:g}p uic",
        f"write {raw_name}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, saved):
    vectors = spice.simulate(folder, name, text)
    missing = [vector for vector in ["time"] + saved if vector not in vectors]
    if missing:
        raise ShiftLoadError(f"run {name} holds no {', '.join(missing[:4])}")
    return vectors


def inner(template, k):
    return f"v(xdut.{template.format(k=k)})"


# decoding


def decode_loads(t, outputs, times, level):
    """data64 read from Q0..Q63 at each time."""
    if len(outputs) != LOAD_BITS:
        raise ShiftLoadError(f"{len(outputs)} outputs given, {LOAD_BITS} expected")
    times = np.asarray(times, dtype=float)
    if len(times) == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise ShiftLoadError("a load is read outside the run")
    words = [0] * len(times)
    for n, v in enumerate(outputs):
        for index, bit in enumerate(measure.sample(t, v, times, level)):
            words[index] |= int(bit) << n
    return words


def count_errors(received, expected):
    """Bits that differ between the data64 words read and those sent, and the bits compared."""
    if len(received) != len(expected) or not expected:
        raise ShiftLoadError(f"{len(received)} loads read against {len(expected)} expected")
    errors = sum(bin(got ^ sent).count("1") for got, sent in zip(received, expected))
    return errors, LOAD_BITS * len(expected)


# first-stage timing


def data_edges(t, v, level):
    """Times and directions (+1 rising, -1 falling) of every crossing of level, in time order."""
    rising, falling = measure.crossings(t, v, level, +1), measure.crossings(t, v, level, -1)
    times = np.concatenate([rising, falling])
    signs = np.concatenate([np.ones(len(rising)), -np.ones(len(falling))])
    order = np.argsort(times, kind="stable")
    return times[order], signs[order].astype(int)


def capture_edges(t, clock, level, t_from, t_to):
    """Falling crossings of a lane's clock between t_from and t_to."""
    edges = measure.crossings(t, clock, level, -1)
    return edges[(edges >= t_from) & (edges <= t_to)]


def margins(edge_times, edge_signs, captures, setup, hold):
    """Worst setup and hold margin of one lane over its captures.

    A capture's setup side is the last data crossing before the middle of the flop's window (the capture
    less the mean setup, plus the mean hold, halved), and its hold side the first crossing after it. The
    setup margin is the time from that crossing to the capture less the setup required for its direction,
    and the hold margin the time from the capture to the next crossing less the hold required.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    middle = (np.mean(list(hold.values())) - np.mean(list(setup.values()))) / 2
    worst_setup, worst_hold = np.inf, np.inf
    for capture in captures:
        index = int(np.searchsorted(edge_times, capture + middle))
        if index > 0:
            sign = int(edge_signs[index - 1])
            worst_setup = min(worst_setup, capture - edge_times[index - 1] - setup[sign])
        if index < len(edge_times):
            sign = int(edge_signs[index])
            worst_hold = min(worst_hold, edge_times[index] - capture - hold[sign])
    return worst_setup, worst_hold


# required setup and hold


def probe_offsets(low, high, first):
    if first:
        return np.linspace(low, high, LANES)
    return low + (high - low) * np.arange(1, LANES + 1) / (LANES + 1)


def probe_transitions(offsets):
    """D changes of one lane for the four probes, at PWL offsets from their capturing CKO falls.

    The lane rises for setup at the first probe edge, falls for setup at the second, rises after the
    third and falls after the fourth. The probe edges are two cycles apart, so the capture between two
    probes takes a settled bit and every probe starts from a flop that holds the bit before it; a flop
    left between the rails by the last probe would otherwise shift the next one's boundary.
    """
    edges = [t_fall(n, PROBE_FIRST_RISE) for n in PROBE_EDGES]
    return [(edges[0] - offsets[0], 1), (edges[1] - offsets[1], 0),
            (edges[2] + offsets[2], 1), (edges[3] + offsets[3], 0)]


def probe_saved():
    return [inner(template, k) for template in (FIRST_DATA, FIRST_CLOCK, FIRST_OUTPUT) for k in range(LANES)]


def probe_deck(header, netlist, offsets, raw_name):
    """offsets[test][k]: PWL offset of lane k's change in each of the four probes."""
    t_stop = probe_stop()
    lines = source("cko", "cko", edge_points(clock_transitions(PROBE_FIRST_RISE, t_stop), 0))
    # the counter stays in reset; the lanes need none
    lines += ["vrst rstn 0 0"]
    for k in range(LANES):
        lines += source(f"d{k}", f"d{k}", edge_points(probe_transitions([offsets[test][k] for test in TESTS]), 0))
    return deck(header, netlist, "snorx shift-and-load, first-stage setup and hold probes", lines, t_stop,
                probe_saved(), raw_name)


def probe_results(t, data, clock, output, vdd, offsets):
    """Measured offset and pass of each of the four probes of one lane.

    The offset is taken between the data and the clock at the first flop (the lane's delayed data and its
    clock's falling crossing), as in the main run. A probe passes when the flop's output is within
    PROBE_RESOLVED of the right rail a quarter cycle after the capture. The pass-gate latches do not
    regenerate, so a capture inside the flop's window leaves the output between the rails, and the stages
    after it would turn that into either bit.
    """
    level = vdd / 2
    edge_times, edge_signs = data_edges(t, data, level)
    results = []
    for (kind, pin_sign), n, bit, (time, _) in zip(TESTS, PROBE_EDGES, PROBE_EXPECTED, probe_transitions(offsets)):
        sign = pin_sign * FIRST_POLARITY
        expected = bit if FIRST_POLARITY > 0 else 1 - bit
        edge = t_fall(n, PROBE_FIRST_RISE)
        clocks = capture_edges(t, clock, level, edge - CYCLE / 4, edge + 3 * CYCLE / 4)
        if len(clocks) != 1:
            raise ShiftLoadError(f"{len(clocks)} lane clock falls follow the probe edge at {edge:g} s")
        changes = edge_times[(edge_signs == sign) & (edge_times > time) & (edge_times < time + CYCLE / 2)]
        if len(changes) != 1:
            raise ShiftLoadError(f"{len(changes)} data changes at the flop follow the probe change at {time:g} s")
        offset = clocks[0] - changes[0] if kind == "setup" else changes[0] - clocks[0]
        read = float(np.interp(clocks[0] + PROBE_READ, t, output)) / vdd
        passed = read > 1 - PROBE_RESOLVED if expected else read < PROBE_RESOLVED
        results.append((offset, passed))
    return results


def boundary(records):
    """The last failing and the first passing record around the boundary, by PWL offset.

    Records are (PWL offset, measured offset, passed). Near the boundary a probe can fail a picosecond
    above one that passes, because the lane clock's delay moves a little with the data in the other
    lanes; such a zone up to ORDER_SLACK wide is taken whole into the bracket.
    """
    records = sorted(records, key=lambda record: record[0])
    fails = [record for record in records if not record[2]]
    passes = [record for record in records if record[2]]
    if not fails or not passes:
        raise ShiftLoadError("the probes do not reach from a failing to a passing offset")
    if fails[-1][0] > passes[0][0]:
        if fails[-1][0] - passes[0][0] > ORDER_SLACK:
            raise ShiftLoadError(f"a probe fails {(fails[-1][0] - passes[0][0]) * 1e12:.1f} ps above one that passes")
        below = [record for record in fails if record[0] < passes[0][0]]
        above = [record for record in passes if record[0] > fails[-1][0]]
        if not below or not above:
            raise ShiftLoadError("the probes do not reach past the zone where they disagree")
        return below[-1], above[0]
    return fails[-1], passes[0]


def narrow(offsets, passed, low, high):
    """Bracket of PWL offsets around the boundary, from one run's probes inside (low, high)."""
    records = [(low, 0.0, False), (high, 0.0, True)] + [(offset, 0.0, bool(ok)) for offset, ok in zip(offsets, passed)]
    last_fail, first_pass = boundary(records)
    return last_fail[0], first_pass[0]


def requirement(records):
    """Requirement, the middle of the measured offsets of the bracketing probes, and half their distance."""
    last_fail, first_pass = boundary(records)
    return (last_fail[1] + first_pass[1]) / 2, abs(first_pass[1] - last_fail[1]) / 2


def requirements(folder, header, netlist, vdd):
    """Required setup and hold of the first flop, by direction of its data (+1 rising, -1 falling), and the
    largest half-width of their brackets."""
    brackets = {test: (SETUP_RANGE if test[0] == "setup" else HOLD_RANGE) for test in TESTS}
    records = {test: [] for test in TESTS}
    saved = probe_saved()
    for run in range(SEARCH_RUNS):
        offsets = {test: probe_offsets(*brackets[test], first=run == 0) for test in TESTS}
        name = f"shift_load_probe{run}"
        vectors = simulate(folder, name, probe_deck(header, netlist, offsets, f"{name}.raw"), saved)
        t = vectors["time"]
        outcome = {test: [] for test in TESTS}
        for k in range(LANES):
            lane = probe_results(t, vectors[inner(FIRST_DATA, k)], vectors[inner(FIRST_CLOCK, k)],
                                 vectors[inner(FIRST_OUTPUT, k)], vdd, [offsets[test][k] for test in TESTS])
            for test, (measured, passed) in zip(TESTS, lane):
                outcome[test].append(passed)
                records[test].append((offsets[test][k], measured, passed))
        for test in TESTS:
            if run == 0 and (all(outcome[test]) or not any(outcome[test])):
                raise ShiftLoadError(f"the {test[0]} probes for {'rising' if test[1] > 0 else 'falling'} D "
                                     f"all {'pass' if all(outcome[test]) else 'fail'}")
            brackets[test] = narrow(offsets[test], outcome[test], *brackets[test])
    setup, hold, spread = {}, {}, 0.0
    for kind, pin_sign in TESTS:
        middle, half = requirement(records[(kind, pin_sign)])
        (setup if kind == "setup" else hold)[pin_sign * FIRST_POLARITY] = middle
        spread = max(spread, half)
    return setup, hold, spread


# clocks and flag_clr at the outputs


def flag_clear_timing(t, clkw, fclr, level):
    """Delay of each flag_clr pulse after the last clk_word rise (CKO cycles), the pulse widths, and the
    clk_word periods that hold other than exactly one pulse."""
    word_rises = measure.crossings(t, clkw, level, +1)
    rises, falls = measure.crossings(t, fclr, level, +1), measure.crossings(t, fclr, level, -1)
    if len(word_rises) < 2:
        raise ShiftLoadError("clk_word rises fewer than twice")
    delays, widths = [], []
    for rise in rises:
        before, after = word_rises[word_rises < rise], falls[falls > rise]
        if len(before) and len(after):
            delays.append((rise - before[-1]) / CYCLE)
            widths.append(after[0] - rise)
    if not delays:
        raise ShiftLoadError("no whole flag_clr pulse after a clk_word rise")
    counts = [int(np.count_nonzero((rises > start) & (rises <= stop)))
              for start, stop in zip(word_rises[:-1], word_rises[1:])]
    return np.array(delays), np.array(widths), sum(count != 1 for count in counts)


def word_clock_timing(t, clk161, clkw, outputs, level, t_from):
    """Smallest distance of a clk_word edge after t_from from the last load edge (CLK161 rising), and the
    smallest data64 setup and hold at clk_word's edges (last output change before, first after)."""
    loads = measure.crossings(t, clk161, level, +1)
    edges = np.sort(np.concatenate([measure.crossings(t, clkw, level, +1), measure.crossings(t, clkw, level, -1)]))
    edges = edges[edges > t_from]
    changes = np.sort(np.concatenate([measure.crossings(t, v, level, sign) for v in outputs for sign in (+1, -1)]))
    distances, setups, holds = [], [], []
    for edge in edges:
        before = loads[loads < edge]
        if len(before):
            distances.append(edge - before[-1])
        earlier, later = changes[changes < edge], changes[changes > edge]
        if len(earlier) and len(later):
            setups.append(edge - earlier[-1])
            holds.append(later[0] - edge)
    if not distances or not setups:
        raise ShiftLoadError("no clk_word edge between loads")
    return min(distances), min(setups), min(holds)


# bench


def main_saved(found):
    saved = [inner(template, k) for template in (FIRST_DATA, FIRST_CLOCK) for k in range(LANES)]
    saved += [f"v(q{n})" for n in range(LOAD_BITS)] + ["v(clk161)", "v(clkw)", "v(fclr)", "i(vdd)"]
    return list(dict.fromkeys(saved + devices.saved_vectors(found)))


def bench(folder, header, netlist, vdd):
    found = devices.block_devices(netlist, "shift_load", block_nets(), "xdut")

    setup, hold, spread = requirements(folder, header, netlist, vdd)

    streams = lane_streams()
    saved = main_saved(found)
    vectors = simulate(folder, "shift_load", deck(header, netlist, "snorx shift-and-load, PRBS7 on skewed lanes",
                                                  main_sources(streams), main_stop(), saved, "shift_load.raw"), saved)
    t = vectors["time"]
    level = vdd / 2
    outputs = [vectors[f"v(q{n})"] for n in range(LOAD_BITS)]

    # each load read halfway to the next
    expected = bit_order.loads(streams[:, :8 * LOADS])
    reads = [t_load(index) + 4 * CYCLE for index in range(1, LOADS + 1)]
    errors, bits = count_errors(decode_loads(t, outputs, reads, level), expected)

    worst_setup, worst_hold = np.inf, np.inf
    for k in range(LANES):
        captures = capture_edges(t, vectors[inner(FIRST_CLOCK, k)], level, t_fall(1) - CYCLE / 4,
                                 t_fall(8 * LOADS) + 3 * CYCLE / 4)
        if len(captures) != 8 * LOADS:
            raise ShiftLoadError(f"lane {k}'s clock falls {len(captures)} times over {8 * LOADS} captures")
        lane_setup, lane_hold = margins(*data_edges(t, vectors[inner(FIRST_DATA, k)], level), captures, setup, hold)
        worst_setup, worst_hold = min(worst_setup, lane_setup), min(worst_hold, lane_hold)
    if not np.isfinite(worst_setup) or not np.isfinite(worst_hold):
        raise ShiftLoadError("no data change near a capture to take a margin from")

    delays, widths, wrong = flag_clear_timing(t, vectors["v(clkw)"], vectors["v(fclr)"], level)
    from_load, data_setup, data_hold = word_clock_timing(t, vectors["v(clk161)"], vectors["v(clkw)"], outputs,
                                                        level, t_load(1))
    power = measure.average_power(t, [vectors["i(vdd)"]], [vdd], t_load(1), t_load(LOADS))
    stress, device, pair = devices.terminal_stress(t, vectors, found, RESET_RELEASE)
    print(f"largest terminal voltage {stress:.3f} V on {device}, terminals {pair}", file=sys.stderr)

    return {
        "errors": errors,
        "bits": bits,
        "setup_margin_ps": worst_setup * 1e12,
        "hold_margin_ps": worst_hold * 1e12,
        "setup_rise_ps": setup[+1] * 1e12,
        "setup_fall_ps": setup[-1] * 1e12,
        "hold_rise_ps": hold[+1] * 1e12,
        "hold_fall_ps": hold[-1] * 1e12,
        "requirement_bracket_ps": spread * 1e12,
        "flag_clr_delay_cycles": float(delays.min()),
        "flag_clr_width_ps": float(widths[np.argmax(np.abs(widths - CYCLE))] * 1e12),
        "flag_clr_count_errors": wrong,
        "clkw_from_load_ps": from_load * 1e12,
        "data64_setup_ps": data_setup * 1e12,
        "data64_hold_ps": data_hold * 1e12,
        "terminal_max_v": stress,
        "power_w": power,
    }


FORMATS = {"errors": "{:d}", "bits": "{:d}", "flag_clr_count_errors": "{:d}", "flag_clr_delay_cycles": "{:.3f}",
           "terminal_max_v": "{:.3f}", "power_w": "{:.5f}"}


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m snorx.benches.shift_load").parse_args(argv)

    def work(folder, header, netlist, vdd, _):
        figures = bench(folder, header, netlist, vdd)
        for name, value in figures.items():
            print(f"{name} = {FORMATS.get(name, '{:.1f}').format(value)}")
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"ngspice cpu time {used.ru_utime + used.ru_stime:.1f} s", file=sys.stderr)

    return spice.run_bench(work, (ShiftLoadError, devices.DevicesError, measure.MeasureError, raw.RawError,
                                  bit_order.BitOrderError, OSError))


if __name__ == "__main__":
    sys.exit(main())
