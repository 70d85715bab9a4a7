import argparse
import os
import sys
from pathlib import Path

# OpenBLAS worker threads spin between calls and are charged to the bench, so it runs on one
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from snorx import measure
from snorx.benches import spice
from snorx.benches.spice import PhaseError
from snorx.measure import raw
from snorx.model.params import STEP, UI

ROOT = spice.ROOT
PHASES = 8

# data line as the la's last stage drives it, 38 ohm loads under a 2 ohm top resistor
DATA_HIGH_BELOW_VCC = 0.015
DATA_LOW_BELOW_VCC = 0.29
DATA_SOURCE_OHMS = 40
DATA_EDGE_0100 = 30e-12

# ideal phases for the bank alone, at the swing a clock buffer gives at the sampler's clock pins at typ
CLOCK_MIDDLE_BELOW_VCC = 0.19
CLOCK_SWING = 0.25
CLOCK_SOURCE_OHMS = 50

# inputs at the end of each 100 um wire, from the charge each drew on a 250 mV differential step at typ
Q_INPUTS_FF = 19
CLOCK_INPUTS_FF = 9

# start
# each run starts from an operating point with every sine phase held at its middle and released at once.
# npn13G2's self-heating takes about 5 ns, so a pair left switched at the operating point stays lopsided for the
# whole run
HOLD_RELEASE = 5e-12
SETTLE = 0.1e-9

# search
# every probe is a half-UI pulse in a slot of two cycles and one phase step, so each slot lands on the
# next sampler and every probe sees the same pattern before it
SLOT = 2 * UI + STEP
PULSE = UI / 2
READ_DELAY = 0.75 * UI
DECIDED = 0.05
SIGN_FLOOR = 1e-3
CLOCK_SETTLED = 0.5e-12
# the first three probes lie 3.1 ps apart around the prior, so four halvings take the bracket under the
# resolution. a sampler outside them is sought in steps of half a span
FIRST_SPAN = 6.2e-12
SPAN = 24e-12
REACH = 40e-12
FIRST_PROBES = 3
PROBES = 1
RESOLUTION = 0.2e-12
MAX_RUNS = 12
# at 2 ps every instant of both benches lands in the bracket that 1 ps gives, at every corner but one
# instant of the bank at fast, one bracket later
MAX_STEP = 2e-12


# steps from instants

def adjacent_steps(instants, period):
    """Time from each sampler's sample to the next sample of the sampler after it, in ring order."""
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or len(instants) < 2:
        raise PhaseError(f"{instants.size} instants given, at least two expected")
    if not np.all(np.isfinite(instants)) or not np.isfinite(period) or period <= 0:
        raise PhaseError("the instants or the period are not finite")
    return np.mod(np.roll(instants, -1) - instants, period)


def step_figures(instants, period, nominal):
    steps = adjacent_steps(instants, period)
    return {
        "step_min": float(steps.min()),
        "step_max": float(steps.max()),
        "step_error": float(np.max(np.abs(steps - nominal))),
    }


# search

def bracket(offsets, decisions):
    """Last edge time that the sampler took as the new level and the first one it did not.

    Decisions must run from taken to not taken as the edge moves later.
    """
    offsets, decisions = np.asarray(offsets, dtype=float), np.asarray(decisions, dtype=bool)
    if len(offsets) != len(decisions) or len(offsets) < 2:
        raise PhaseError("the search needs as many decisions as edge times, at least two")
    if np.any(np.diff(offsets) <= 0):
        raise PhaseError("the edge times do not increase")
    if not decisions[0] or decisions[-1]:
        raise PhaseError("the edge times do not bracket the sampling instant")
    first_late = int(np.argmin(decisions))
    if decisions[first_late:].any():
        raise PhaseError("the decisions change more than once across the edge times")
    return float(offsets[first_late - 1]), float(offsets[first_late])


def next_edges(offsets, decisions, prior, count, span=SPAN, reach=REACH):
    """count edge times for one sampler: inside its bracket, or half a span apart beyond its probes while it has none."""
    order = np.argsort(offsets)
    offsets, decisions = np.asarray(offsets, dtype=float)[order], np.asarray(decisions, dtype=bool)[order]
    if decisions.all():
        edges = offsets[-1] + np.arange(1, count + 1) * span / 2
    elif not decisions.any():
        edges = offsets[0] - np.arange(count, 0, -1) * span / 2
    else:
        low, high = bracket(offsets, decisions)
        return low + np.arange(1, count + 1) / (count + 1) * (high - low)
    if np.any(np.abs(edges - prior) > reach):
        raise PhaseError(f"no sampling instant within {reach * 1e12:g} ps of {prior * 1e12:.1f} ps")
    return edges


def search(run, priors, first_span=FIRST_SPAN, span=SPAN, first=FIRST_PROBES, probes=PROBES, resolution=RESOLUTION,
           max_runs=MAX_RUNS):
    """Sampling instants of all samplers at once, each the middle of the bracket narrowed around its prior.

    run takes edge times (one row a probe, one column a sampler) and gives the decisions, True where the
    sampler took the level after the edge.
    """
    priors = np.asarray(priors, dtype=float)
    edges = priors[None, :] + np.linspace(-first_span / 2, first_span / 2, first)[:, None]
    offsets, decisions = [[] for _ in priors], [[] for _ in priors]
    for runs in range(1, max_runs + 1):
        taken = np.asarray(run(edges), dtype=bool)
        if taken.shape != edges.shape:
            raise PhaseError(f"{taken.shape} decisions for {edges.shape} edge times")
        widths, following = [], []
        for k in range(len(priors)):
            offsets[k] += list(edges[:, k])
            decisions[k] += list(taken[:, k])
            try:
                if any(decisions[k]) and not all(decisions[k]):
                    low, high = bracket(*zip(*sorted(zip(offsets[k], decisions[k]))))
                    widths.append(high - low)
                else:
                    widths.append(np.inf)
                following.append(next_edges(offsets[k], decisions[k], priors[k], probes, span))
            except PhaseError as error:
                raise PhaseError(f"sampler {k}: {error}") from None
        if max(widths) <= resolution:
            middles = [sum(bracket(*zip(*sorted(zip(o, d))))) / 2 for o, d in zip(offsets, decisions)]
            return np.array(middles), runs
        edges = np.array(following).T
    raise PhaseError(f"the search did not reach {resolution * 1e12:g} ps in {max_runs} runs")


# decisions from a run

def decision(t, diff, t_read, threshold=DECIDED):
    """A Q differential at t_read, which must be further than threshold from zero to count as a decision."""
    t, diff = np.asarray(t, dtype=float), np.asarray(diff, dtype=float)
    if len(t) < 2 or len(diff) != len(t):
        raise PhaseError("the time and Q vectors differ in length or are empty")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(diff))):
        raise PhaseError("a vector holds NaN or infinite values")
    if not t[0] <= t_read <= t[-1]:
        raise PhaseError(f"read time {t_read:.4g} s lies outside the run")
    value = float(np.interp(t_read, t, diff))
    if abs(value) < threshold:
        raise PhaseError(f"Q reads {value * 1e3:.1f} mV at {t_read * 1e12:.1f} ps, too small to decide")
    return value


def capture_edge(t, clock, nominal, settled=CLOCK_SETTLED):
    """The rising clock crossing within half a UI of its nominal time, one UI after the one before it."""
    edges = measure.crossings(np.asarray(t, dtype=float), np.asarray(clock, dtype=float), 0.0, +1)
    index = np.flatnonzero(np.abs(edges - nominal) < UI / 2)
    if len(index) != 1:
        raise PhaseError(f"{len(index)} rising clock edges within half a UI of {nominal * 1e12:.1f} ps")
    index = int(index[0])
    if index == 0 or abs(edges[index] - edges[index - 1] - UI) > settled:
        raise PhaseError(f"the clock edge at {edges[index] * 1e12:.1f} ps does not follow the one before by one UI")
    return float(edges[index])


# stimulus

def slot_cycle(probe, sampler):
    """Whole cycles from the first slot to the slot of a probe of a sampler."""
    slots = probe * PHASES + sampler
    return int(round((slots * SLOT - sampler * STEP) / UI))


def pulses(edges, settle):
    """Start of every data pulse and the nominal clock cycle it is aimed at, the lead-in pulse first."""
    probes = edges.shape[0]
    start = int(np.ceil((settle + SLOT) / UI))
    lead = start + int(round((-SLOT - (PHASES - 1) * STEP) / UI))
    rows = [(edges[0, PHASES - 1] + lead * UI, None)]
    for j in range(probes):
        for k in range(PHASES):
            cycle = start + slot_cycle(j, k)
            rows.append((edges[j, k] + cycle * UI, (j, k, cycle)))
    return rows


def data_source(starts):
    high, low = -DATA_HIGH_BELOW_VCC, -DATA_LOW_BELOW_VCC
    half = DATA_EDGE_0100 / 2
    points = [(0.0, 0)]
    for start in sorted(starts):
        points += [(start - half, 0), (start + half, 1), (start + PULSE - half, 1), (start + PULSE + half, 0)]

    def pwl(sign):
        levels = (low, high) if sign > 0 else (high, low)
        return "pwl(" + " ".join(f"{t * 1e12:.4f}p {levels[v]:+.4f}" for t, v in points) + ")"

    return [
        f"vdatp datp vcc {pwl(+1)}",
        f"vdatn datn vcc {pwl(-1)}",
        f"rdatp datp dp {DATA_SOURCE_OHMS}",
        f"rdatn datn dn {DATA_SOURCE_OHMS}",
    ]


def phase_deg(k):
    return -360 * (spice.CLOCK_START + k * STEP) / UI


def hold(net, amplitude, k):
    """Series source from net to net + 'h' that takes a sine of phase k and this amplitude back to its middle
    at the operating point, and lets go of it by HOLD_RELEASE."""
    offset = -amplitude * np.sin(np.radians(phase_deg(k)))
    return f"vh{net} {net}h {net} pwl(0 {offset:+.6f} {HOLD_RELEASE * 1e12:g}p 0)"


def ideal_phases():
    middle, amplitude = -CLOCK_MIDDLE_BELOW_VCC, CLOCK_SWING / 2
    lines = []
    for k in range(PHASES):
        lines += [
            f"vck{k}p ck{k}ps vcc sin({middle:g} {amplitude:g} {1 / UI:.6g} 0 0 {phase_deg(k):.4f})",
            f"vck{k}n ck{k}ns vcc sin({middle:g} {-amplitude:g} {1 / UI:.6g} 0 0 {phase_deg(k):.4f})",
            hold(f"ck{k}ps", amplitude, k),
            hold(f"ck{k}ns", -amplitude, k),
            f"rck{k}p ck{k}psh ck{k}p {CLOCK_SOURCE_OHMS}",
            f"rck{k}n ck{k}nsh ck{k}n {CLOCK_SOURCE_OHMS}",
        ]
    return lines


def wire_load(net, far, inputs_ff):
    return [
        f"rw{net} {net} {far} r={{10*res_rpara}} tc1=3.53m",
        f"xcw{net} {far} 0 cparasitic c=20f",
        f"xci{net} {far} 0 cparasitic c={inputs_ff}f",
    ]


def q_loads():
    lines = []
    for k in range(PHASES):
        for side in "pn":
            lines += wire_load(f"q{k}{side}", f"qm{k}{side}", Q_INPUTS_FF)
    return lines


def clock_buffers(ports, nets):
    lines = spice.bench_phases()
    for k in range(PHASES):
        lines += [hold(f"ph{k}p", spice.CLOCK_SWING, k), hold(f"ph{k}n", -spice.CLOCK_SWING, k)]
    for k in range(PHASES):
        lines.append(spice.instance(f"xck{k}", "clk_buf", ports, {**nets, "inp": f"ph{k}ph", "inn": f"ph{k}nh",
                                                                  "outp": f"ck{k}p", "outn": f"ck{k}n"}))
    for k in range(PHASES):
        for side in "pn":
            lines += wire_load(f"ck{k}{side}", f"cm{k}{side}", CLOCK_INPUTS_FF)
    return lines


# decks

def deck(title, header, netlist, ports, front, starts, t_stop, raw_name, max_step):
    nets = {"vcc": "vcc", "vdd": "vdd", "vss": "0", "nbias": "nbias"}
    bank = {**nets, "dp": "dp", "dn": "dn"}
    for k in range(PHASES):
        bank.update({f"ck{k}p": f"ck{k}p", f"ck{k}n": f"ck{k}n", f"q{k}p": f"q{k}p", f"q{k}n": f"q{k}n"})
    includes = [f'.include "{header}"', f'.include "{netlist}"']
    if "cml_bias" not in ports:
        path = ROOT / "spice" / "cml_bias.sp"
        includes.append(f'.include "{path}"')
        ports = {**ports, **spice.subckt_ports(path)}
    saved = " ".join(f"v(ck{k}{side}) v(q{k}{side})" for k in range(PHASES) for side in "pn")
    lines = [
        title,
        *includes,
        "",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        spice.instance("xbias", "cml_bias", ports, nets),
        "",
        "* clocks",
        *front(ports, nets),
        "",
        "* data line",
        *data_source(starts),
        "",
        spice.instance("xbank", "sampler_bank", ports, bank),
        "",
        "* q wires and inputs",
        *q_loads(),
        "",
        # the first newton iteration fails at every corner, in the hbts' self-heating or on a singular matrix that
        # the bench would take for a failure, so the operating point goes straight to gmin stepping
        ".option noinit klu noopiter",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran 5p {t_stop * 1e12:.1f}p 0 {max_step * 1e12:g}p",
        f"write {raw_name} {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read(path):
    path = Path(path)
    if not path.exists():
        raise PhaseError(f"the run wrote no {path.name}")
    return raw.read_raw(path)


def vector(vectors, name):
    try:
        return vectors[name]
    except KeyError:
        raise PhaseError(f"the run wrote no vector {name}") from None


def decisions(vectors, rows, probes):
    """Q differential of each probe's sampler in the cycle its pulse is aimed at."""
    t = vector(vectors, "time")
    values = np.zeros((probes, PHASES))
    for _, aim in rows:
        if aim is None:
            continue
        j, k, cycle = aim
        clock = vector(vectors, f"v(ck{k}p)") - vector(vectors, f"v(ck{k}n)")
        t_edge = capture_edge(t, clock, spice.CLOCK_START + k * STEP + cycle * UI)
        q = vector(vectors, f"v(q{k}p)") - vector(vectors, f"v(q{k}n)")
        try:
            # a probe that lands inside the latch's metastable window gives a partly regenerated Q whose sign
            # still tells the side, so only a full-swing decision per side is asked for, by the caller
            values[j, k] = decision(t, q, t_edge + READ_DELAY, SIGN_FLOOR)
        except PhaseError as error:
            raise PhaseError(f"sampler {k}, probe {j}: {error}") from None
    return values


class Bench:
    def __init__(self, name, folder, header, netlist, max_step=MAX_STEP):
        self.name, self.folder, self.header, self.netlist = name, Path(folder), header, netlist
        self.front, self.prior_delay, self.settle = BENCHES[name]
        self.max_step = max_step
        self.ports = spice.subckt_ports(netlist)
        self.runs = 0
        self.margin = np.inf

    def priors(self):
        return spice.CLOCK_START + np.arange(PHASES) * STEP + self.prior_delay

    def run(self, edges):
        rows = pulses(edges, self.settle)
        t_stop = max(start for start, _ in rows) + SLOT
        name = f"{self.name}{self.runs}"
        self.runs += 1
        text = deck(f"snorx phase-step search, run {self.runs}", self.header, self.netlist, self.ports, self.front,
                    [start for start, _ in rows], t_stop, f"{name}.raw", self.max_step)
        try:
            spice.simulate(self.folder, name, text, read=False)
        except spice.BenchError as error:
            raise PhaseError(str(error)) from None
        vectors = read(self.folder / f"{name}.raw")
        values = decisions(vectors, rows, edges.shape[0])
        self.margin = min(self.margin, float(np.min(np.abs(values))))
        self.strongest = np.maximum(self.strongest, np.max(values, axis=0))
        self.weakest = np.minimum(self.weakest, np.min(values, axis=0))
        return values > 0

    def instants(self):
        self.strongest, self.weakest = np.full(PHASES, -np.inf), np.full(PHASES, np.inf)
        found, _ = search(self.run, self.priors())
        full_swing(self.strongest, self.weakest)
        return np.mod(found, UI)


def full_swing(strongest, weakest, threshold=DECIDED):
    """Every sampler must have given a full decision each way somewhere in its search."""
    for k, (high, low) in enumerate(zip(strongest, weakest)):
        if high < threshold or low > -threshold:
            raise PhaseError(f"sampler {k} never decided by {threshold * 1e3:g} mV both ways "
                             f"({high * 1e3:+.1f} and {low * 1e3:+.1f} mV at its extremes)")


# clocks, first guess of each instant against the crossing of its phase source, and the time the clocks take
# to settle after their release. the guesses sit 0.05 ps off round values, which put the last probe at slow
# within femtoseconds of the instants, where the latch has not decided by the read and Q reads about 1 mV
BENCHES = {
    "bank": (lambda ports, nets: ideal_phases(), -4.95e-12, SETTLE),
    "phase_step": (clock_buffers, -1.95e-12, SETTLE),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snorx.benches.phase_step")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--drawn", action="store_true", help="the configuration gives the sampler bank a layout")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="transient maximum step in seconds")
    args = parser.parse_args(argv)

    def work(folder, header, netlist, vdd, vcc):
        if args.drawn:
            spice.drawn_bank(netlist)
        bench = Bench(args.bench, folder, header, netlist, args.max_step)
        instants = bench.instants()
        figures = step_figures(instants, UI, STEP)
        print(f"step_error_ps = {figures['step_error'] * 1e12:.3f}")
        print(f"step_min_ps = {figures['step_min'] * 1e12:.3f}")
        print(f"step_max_ps = {figures['step_max'] * 1e12:.3f}")
        for k, instant in enumerate(instants):
            print(f"t{k}_ps = {instant * 1e12:.3f}")
        print(f"decision_min_mv = {bench.margin * 1e3:.1f}")
        print(f"runs = {bench.runs}")

    return spice.run_bench(work, (PhaseError, raw.RawError))


if __name__ == "__main__":
    sys.exit(main())
