import argparse
import concurrent.futures
import math
import os
import sys
from pathlib import Path

# OpenBLAS worker threads spin between calls and are charged to the bench, so it runs on one
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
from scipy import ndimage, optimize, signal

from snorx import measure, model
from snorx.benches import flag, spice, swing
from snorx.measure import raw
from snorx.model import margins, stimulus
from snorx.model.logic import Logic
from snorx.model.params import UI

ROOT = spice.ROOT

# step and sweep stimulus at the pads, no channel
START_VPPD = 0.04
T_SETTLE = 2e-9
STEP_VPPD = (0.004, 0.04, 0.6)
STEP_HOLD = 0.25e-9
STEP_EDGE = 15e-12
SWEEP_VPPD = 0.04
SWEEP_DRIFT = 2.5e-12
SWEEP_BITS = 46
# slave output of a sample is read this long after its clock edge, past the clock-to-q of 15 to 30 ps
READ_DELAY = 0.6 * UI

# fit and search resolution
FIT_DT = 0.5e-12
SEARCH_DT = 0.05e-12
SEARCH_MISMATCHES = 2
FIT_RMS_LIMIT = 0.05

# small-signal deck
DC_CODES = (24, 32, 40)
DC_SPAN = 0.08
NOISE_BIAS = 2e-3
NOISE_START = 1e6
NOISE_STOP = 100e9

STAGE_NODES = (("inp", "inn"), ("xla.o1p", "xla.o1n"), ("xla.o2p", "xla.o2n"), ("dlp", "dln"))

# pad-to-LA-input response, from an ac run of the small-signal deck at the noise run's operating point
TIA_SOURCE = 50.0
AC_START = 10e6
AC_STOP = 40e9
AC_PER_DECADE = 40
AC_NODES = ("tiap", "tian", "padp", "padn", "inp", "inn")
FRONT_DC_STOP = 100e6
FRONT_FIT_STOP = 5.16e9
FRONT_BAND = (50e6, 15.5e9)
# where r_term || c_pad misses the measured response by more, the model takes the measured termination
FRONT_FIT_LIMIT = 0.02

# flag_clr rises four CKO cycles after the clk_word rise that reads the flags, as the shift-and-load is designed
FLAG_CLR_DELAY_UI = 32

# first-stage thermal offset: a 40 mVppd square wave reads the offset before and after 600 mVppd held one way
THERMAL_STRONG_VPPD = 0.6
THERMAL_PROBE_VPPD = 0.04
THERMAL_PROBE_HALF = 0.4e-9
THERMAL_BASE = 6e-9
THERMAL_HOLD = 25e-9
THERMAL_READ = 24e-9
# the offset is read on settled plateaus, which read the same at a 2, 5 and 10 ps maximum step
THERMAL_MAX_STEP = 10e-12
# the steps deck, which sets the stage fits and sampling instants; at 2 ps every instant lies within 0.04 ps and
# every gain within 0.1 % of the 1 ps deck's at the four corners
STEPS_MAX_STEP = 2e-12
THERMAL_FIT_DT = UI / 16
THERMAL_SETTLED = 2e-9
THERMAL_TAU_BOUNDS = (0.2e-9, 50e-9)
THERMAL_READ_TAUS = 3.0
THERMAL_FIT_LIMIT = 0.1

WORST_TRIMMED_OFFSET = 5e-3
BURSTS = 10000
LONG_PAYLOAD_BITS = 1_000_000
MARGIN_SEED = 1000
SEED = 1


class BlocksError(Exception):
    pass


# second-order stage

def stage_response(x, dt, gain, omega_n, zeta, t_delay, v_sat):
    """The model's stage for an input sampled every dt that starts settled at x[0]."""
    b, a = model.stage_coefficients(model.StageFit(gain, omega_n, zeta, t_delay, v_sat), dt)
    index = np.arange(len(x)) - t_delay / dt
    delayed = np.interp(index, np.arange(len(x)), x)
    linear, _ = signal.lfilter(b, a, delayed, zi=signal.lfilter_zi(b, a) * delayed[0])
    return v_sat * np.tanh(linear / v_sat)


def fit_stage(t, x, y, dt=FIT_DT):
    """StageFit of one LA stage from its differential input and output over the same run.

    An input offset is fitted beside it and returned apart, because the model carries the offset of the
    whole amplifier at its input.
    """
    t, x, y = (np.asarray(values, dtype=float) for values in (t, x, y))
    if len(t) < 16 or len(x) != len(t) or len(y) != len(t):
        raise BlocksError("a stage fit needs matching time, input and output vectors of 16 points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BlocksError("a stage waveform holds values that are not finite")
    grid = np.arange(t[0], t[-1], dt)
    x_grid, y_grid = np.interp(grid, t, x), np.interp(grid, t, y)
    swing_in, swing_out = np.ptp(x_grid), np.ptp(y_grid)
    if swing_in <= 0 or swing_out <= 0:
        raise BlocksError("a stage input or output never moves, so it has no step to fit")

    v_sat_start = 0.6 * np.max(np.abs(y_grid))
    small = np.abs(x_grid) < 0.2 * swing_in
    gain_start = max(np.ptp(y_grid[small]) / max(np.ptp(x_grid[small]), 1e-12), 1.0) if small.sum() > 8 else 3.0
    start = [math.log(gain_start), math.log(2 * math.pi * 16e9), 0.7, 5.0, math.log(v_sat_start), 0.0]
    lower = [math.log(0.1), math.log(2 * math.pi * 1e9), 0.2, 0.0, math.log(1e-3), -0.05 * swing_in * 1e3]
    upper = [math.log(100.0), math.log(2 * math.pi * 2000e9), 20.0, 40.0, math.log(2.0), 0.05 * swing_in * 1e3]
    start = np.clip(start, np.array(lower) + 1e-9, np.array(upper) - 1e-9)

    def unpack(p):
        return math.exp(p[0]), math.exp(p[1]), p[2], p[3] * 1e-12, math.exp(p[4])

    # each sample counts relative to the output swing around it, so that the small steps set the linear part
    envelope = ndimage.maximum_filter1d(np.abs(x_grid - np.median(x_grid)), int(200e-12 / dt))
    scale = np.clip(gain_start * envelope, 0.01 * swing_out, v_sat_start)

    def model_output(p):
        return stage_response(x_grid + p[5] * 1e-3, dt, *unpack(p))

    def residual(p):
        return (model_output(p) - y_grid) / scale

    best = None
    for zeta in (0.5, 0.7, 1.0, 2.0):
        guess = start.copy()
        guess[2] = zeta
        result = optimize.least_squares(residual, guess, bounds=(lower, upper), x_scale="jac", ftol=1e-12,
                                        xtol=1e-12, gtol=1e-12)
        if best is None or result.cost < best.cost:
            best = result
    gain, omega_n, zeta, t_delay, v_sat = unpack(best.x)
    rms = float(np.sqrt(np.mean(((model_output(best.x) - y_grid) / swing_out) ** 2)))
    fit = model.StageFit(gain=gain, omega_n=omega_n, zeta=zeta, t_delay=t_delay, v_sat=v_sat)
    return fit, rms, float(best.x[5] * 1e-3)


# sampling instants

def mismatch_curve(t, data, strobes, decisions, ui=UI):
    """Decisions that the data's sign fails to predict, for each offset from the clock edges within half a UI."""
    t, data = np.asarray(t, dtype=float), np.asarray(data, dtype=float)
    strobes, decisions = np.asarray(strobes, dtype=float), np.asarray(decisions, dtype=bool)
    if len(strobes) < 8 or len(decisions) != len(strobes):
        raise BlocksError(f"{len(strobes)} clock edges and {len(decisions)} decisions, 8 or more of each expected")
    if strobes[0] - ui / 2 < t[0] or strobes[-1] + ui / 2 > t[-1]:
        raise BlocksError("the clock edges do not lie within the data waveform")
    offsets = np.arange(-ui / 2, ui / 2, SEARCH_DT)
    predicted = np.interp(strobes[None, :] + offsets[:, None], t, data) > 0
    return offsets, np.count_nonzero(predicted != decisions[None, :], axis=1)


def fitting_interval(offsets, mismatches, allowed):
    """The one interval of offsets at which the fewest decisions go unexplained."""
    fewest = int(mismatches.min())
    if fewest > allowed:
        raise BlocksError(f"no sampling instant explains the decisions ({fewest} differ at best)")
    best = mismatches == fewest
    if best[0] or best[-1]:
        raise BlocksError("the data edges never crossed the sampling instant, so it is not bounded")
    runs = np.flatnonzero(np.diff(best.astype(int)) != 0)
    if len(runs) != 2:
        raise BlocksError("the decisions fit more than one sampling instant")
    return offsets[runs[0] + 1], offsets[runs[1]]


def clock_phase(strobes, ui=UI):
    return float(np.angle(np.exp(2j * np.pi * np.asarray(strobes) / ui).mean()) / (2 * np.pi) * ui % ui)


def sampling_instant(t, data, strobes, decisions, ui=UI):
    """Instant, modulo one UI, at which a sampler clocked at strobes takes the data whose decisions it gave.

    The instant is the centre of the offsets from the clock edges at which the data's sign predicts the decisions.
    """
    low, high = fitting_interval(*mismatch_curve(t, data, strobes, decisions, ui), SEARCH_MISMATCHES)
    return float((clock_phase(strobes, ui) + (low + high) / 2) % ui)


def bank_instants(t, data, strobes, decisions, ui=UI):
    """Sampling instants of a bank whose samplers share nearly one aperture offset from their own clock edges.

    The offset is found from all samplers' decisions together, which resolves it finer than the sweep's step,
    and each sampler's instant is that offset from its own clock edges, held within its own interval.
    """
    curves = [mismatch_curve(t, data, edges, taken, ui) for edges, taken in zip(strobes, decisions)]
    intervals = []
    for k, (offsets, mismatches) in enumerate(curves):
        try:
            intervals.append(fitting_interval(offsets, mismatches, SEARCH_MISMATCHES))
        except BlocksError as error:
            raise BlocksError(f"sampler {k}: {error}") from None
    offsets = curves[0][0]
    total = sum(mismatches for _, mismatches in curves)
    fewest = offsets[total == total.min()]
    if total.min() > SEARCH_MISMATCHES * len(curves) or fewest[-1] - fewest[0] > 2 * SWEEP_DRIFT:
        raise BlocksError("the samplers share no aperture offset within two steps of the sweep")
    shared = (fewest[0] + fewest[-1]) / 2
    return tuple(float((clock_phase(edges, ui) + np.clip(shared, *interval)) % ui)
                 for edges, interval in zip(strobes, intervals))


# decks

def cell_ports(netlist):
    return spice.subckt_ports(netlist, *(ROOT / "spice" / f"{name}.sp" for name in ("la", "demux8", "lane")))


def common_nets(ports):
    nets = {"vcc": "vcc", "vdd": "vdd", "vss": "0", "nbias": "nbias"}
    biased = any("nbias" in ports[cell] for cell in ("la", "clk_buf", "sampler_bank") if cell in ports)
    lines = [spice.instance("xbias", "cml_bias", ports, nets)] if biased else []
    return nets, lines


def front_lines(ports, nets, codes):
    """Termination, LA, clock buffers and the sampler bank, as they sit in the lane."""
    lines = [
        spice.instance("xterm", "rx_term", ports, {**nets, "padp": "padp", "padn": "padn", "inp": "inp", "inn": "inn"}),
        spice.instance("xla", "la", ports, {**nets, "inp": "inp", "inn": "inn", "outp": "dlp", "outn": "dln",
                                            **{f"c{bit}": f"c{bit}" for bit in range(6)}}),
        *codes,
    ]
    bank = {**nets, "dp": "dlp", "dn": "dln"}
    for k in range(8):
        lines.append(spice.instance(f"xck{k}", "clk_buf", ports, {**nets, "inp": f"ph{k}p", "inn": f"ph{k}n",
                                                                  "outp": f"ck{k}p", "outn": f"ck{k}n"}))
        bank.update({f"ck{k}p": f"ck{k}p", f"ck{k}n": f"ck{k}n", f"q{k}p": f"q{k}p", f"q{k}n": f"q{k}n"})
    lines.append(spice.instance("xbank", "sampler_bank", ports, bank))

    # wires to the phase mux, as in the lane
    for k in range(8):
        for side in "pn":
            for net, far in ((f"q{k}{side}", f"qm{k}{side}"), (f"ck{k}{side}", f"cm{k}{side}")):
                lines += [f"rw{net} {net} {far} r={{10*res_rpara}} tc1=3.53m", f"xc{net} {far} 0 cparasitic c=20f"]
    return lines


def step_stimulus():
    """Open-circuit differential levels and their start times: steps of three sizes, then a 1010 sweep."""
    starts, levels = [0.0], [-START_VPPD]
    time = T_SETTLE
    for vppd in STEP_VPPD:
        starts += [time, time + STEP_HOLD]
        levels += [vppd, -vppd]
        time += 2 * STEP_HOLD
    t_steps = (T_SETTLE - 0.1e-9, time)
    bit = UI + SWEEP_DRIFT
    for n in range(SWEEP_BITS):
        starts.append(time + n * bit)
        levels.append(SWEEP_VPPD * (1 if n % 2 == 0 else -1))
    t_sweep = (time + 2 * bit, time + SWEEP_BITS * bit)
    return np.array(starts), np.array(levels), t_steps, t_sweep


def tia_driven(header, netlist, bias, points):
    """Includes, supplies ramped from zero, the bias and the TIA model on the pads with no channel."""
    return [
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "la.sp"}"',
        "",
        f"vcc vcc 0 pwl(0 0 {spice.SUPPLY_RAMP * 1e12:g}p {{vcc}})",
        f"vdd vdd 0 pwl(0 0 {spice.SUPPLY_RAMP * 1e12:g}p {{vdd}})",
        *bias,
        "",
        "* tia model, no channel",
        *spice.tia_source(points),
        "rtiap tiap padp 50",
        "rtian tian padn 50",
    ]


def steps_deck(header, netlist, ports, vdd, max_step):
    starts, levels, _, t_sweep = step_stimulus()
    points = stimulus.pwl_points(starts, levels, STEP_EDGE)
    nets, bias = common_nets(ports)
    codes = [f"vc{bit} c{bit} {'vdd' if (model.DAC_ZERO_CODE >> bit) & 1 else '0'} 0" for bit in range(6)]
    saved = [f"v({node})" for pair in STAGE_NODES for node in pair]
    saved += [f"v(ck{k}{side})" for k in range(8) for side in "pn"] + [f"v(q{k}{side})" for k in range(8) for side in "pn"]
    lines = [
        "snorx blocks, la steps and sampling instants",
        *tia_driven(header, netlist, bias, points),
        "",
        "* bench phases, 50 ohm a side",
        *spice.bench_phases(),
        "",
        "* receiver front",
        *front_lines(ports, nets, codes),
        "",
        # the run powers up from zero like the lane, because the operating point of the bank's balanced
        # latches fails at the slow and fast corners; the bias settles within 1 ns, before the first step
        ".option noinit klu",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran 5p {(t_sweep[1] + 0.2e-9) * 1e12:.1f}p 0 {max_step * 1e12:g}p uic",
        "write steps.raw " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def small_signal_deck(header, netlist, ports, vdd, vcc, process=None):
    nets, bias = common_nets(ports)
    codes = [f"vc{bit} c{bit} 0 dc {vdd if (DC_CODES[0] >> bit) & 1 else 0:g}" for bit in range(6)]
    lines = [
        "snorx blocks, la noise and offset",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "la.sp"}"',
        "",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        *bias,
        "",
        "* tia model, noiseless 50 ohm a side",
        "vin drive 0 dc 0 ac 1",
        f"vcm cm 0 {vcc - spice.TIA_CM_BELOW_VCC:g}",
        "ep tiap cm drive 0 0.5",
        "en tian cm drive 0 -0.5",
        f"rtiap tiap padp {TIA_SOURCE:g} noisy=0",
        f"rtian tian padn {TIA_SOURCE:g} noisy=0",
        "",
        "* bench phases held low, so every master tracks the data line",
    ]
    for k in range(8):
        lines += [
            f"vph{k}p ph{k}ps 0 {vcc - spice.CLOCK_CM_BELOW_VCC - spice.CLOCK_SWING:g}",
            f"vph{k}n ph{k}ns 0 {vcc - spice.CLOCK_CM_BELOW_VCC + spice.CLOCK_SWING:g}",
            f"rph{k}p ph{k}ps ph{k}p 50",
            f"rph{k}n ph{k}ns ph{k}n 50",
        ]
    lines += ["", "* receiver front", *front_lines(ports, nets, codes), ""]

    # the bank has no operating point that converges with the LA balanced, so the noise is taken a little
    # off balance, and each holding slave and the LA output are started in the state that input gives
    lines += [f".nodeset v(q{k}p)={{vcc}} v(q{k}n)={{vcc-0.3}}" for k in range(8)]
    lines += [".nodeset v(dlp)={vcc-0.12} v(dln)={vcc-0.18}", ""]

    # the default solver, because klu breaks .noise
    control = [".control", "set num_threads=1", "set filetype=binary"]
    if process == "ff":
        # at the ff process direct iteration and both gmin steppings fail at every operating point of the
        # deck and source stepping finds it, so the deck starts there (the same point within nanovolts)
        control.append("option noopiter gminsteps=0")
    # elsewhere direct iteration fails at the first point of every sweep, whose gmin stepping then finds the
    # same points bit for bit; the noise and ac runs keep it, because their operating point moves by 1e-6
    # without it
    sweep_options, run_options = ([], []) if process == "ff" else (["option noopiter=1"], ["option noopiter=0"])
    for index, code in enumerate(DC_CODES):
        if index:
            control += [f"alter vc{bit} dc={vdd if (code >> bit) & 1 else 0:g}" for bit in range(6)]
        control += [*sweep_options, f"dc vin {DC_SPAN:g} {-DC_SPAN:g} -0.0005",
                    f"write dc{code}.raw v(v-sweep) v(inp) v(inn) v(dlp) v(dln)"]
        if code == model.DAC_ZERO_CODE:
            control += [*run_options, f"alter vin dc={NOISE_BIAS:g}",
                        f"noise v(dlp,dln) vin dec 20 {NOISE_START:g} {NOISE_STOP:g}",
                        "setplot previous", "write noise.raw onoise_spectrum inoise_spectrum"]
            control += ac_control()
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def thermal_stimulus():
    """Open-circuit levels and start times of the thermal run, the hold, the plateaus that read the offset
    before and after it, and the stop time."""
    half = THERMAL_PROBE_HALF
    base = int(round(THERMAL_BASE / half))
    read = int(round(THERMAL_READ / half))
    t_hold = (base * half, base * half + THERMAL_HOLD)
    before = np.arange(base) * half
    after = t_hold[1] + np.arange(read) * half
    starts = np.concatenate([before, [t_hold[0]], after])
    probe = THERMAL_PROBE_VPPD * np.array([-1.0, 1.0])
    levels = np.concatenate([probe[np.arange(base) % 2], [THERMAL_STRONG_VPPD], probe[np.arange(read) % 2]])

    def plateaus(first):
        return [(start + half / 2, start + half - STEP_EDGE) for start in first]

    return starts, levels, t_hold, plateaus(before[before >= THERMAL_SETTLED]), plateaus(after), t_hold[1] + read * half


def thermal_deck(header, netlist, ports):
    starts, levels, _, _, _, t_stop = thermal_stimulus()
    points = stimulus.pwl_points(starts, levels, STEP_EDGE)
    nets, bias = common_nets(ports)
    codes = [f"vc{bit} c{bit} {'vdd' if (model.DAC_ZERO_CODE >> bit) & 1 else '0'} 0" for bit in range(6)]
    lines = [
        "snorx blocks, first-stage thermal offset",
        *tia_driven(header, netlist, bias, points),
        "",
        # the bank is left off the LA output, because it would cost most of the run and the first stage's
        # heating does not see the third stage's load
        "* termination and la",
        spice.instance("xterm", "rx_term", ports, {**nets, "padp": "padp", "padn": "padn", "inp": "inp", "inn": "inn"}),
        spice.instance("xla", "la", ports, {**nets, "inp": "inp", "inn": "inn", "outp": "dlp", "outn": "dln",
                                            **{f"c{bit}": f"c{bit}" for bit in range(6)}}),
        *codes,
        "",
        ".option noinit klu",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran 5p {t_stop * 1e12:.1f}p 0 {THERMAL_MAX_STEP * 1e12:g}p uic",
        "write thermal.raw v(inp) v(inn) v(xla.o1p) v(xla.o1n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ac_control():
    """An ac run whose real and imaginary parts are copied to a real plot, the only kind that raw files are read from."""
    names = [f"{node}_{part}" for node in AC_NODES for part in ("re", "im")]
    lines = [f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}", "set acplot = $curplot",
             "let frequency_re = real(frequency)"]
    lines += [f"let {node}_{part} = {function}(v({node}))" for node in AC_NODES
              for part, function in (("re", "real"), ("im", "imag"))]
    lines += ["setplot new", "let frequency = {$acplot}.frequency_re"]
    lines += [f"let {name} = {{$acplot}}.{name}" for name in names]
    lines += ["setscale frequency", "write ac.raw frequency " + " ".join(names)]
    return lines


# figures from the runs

def read(folder, name):
    path = Path(folder) / name
    if not path.exists():
        raise BlocksError(f"the run wrote no {name}")
    try:
        return raw.read_raw(path)
    except raw.RawError as error:
        raise BlocksError(str(error)) from None


def vector(vectors, name):
    try:
        return vectors[name]
    except KeyError:
        raise BlocksError(f"the run wrote no vector {name}") from None


def differential(vectors, pair):
    return vector(vectors, f"v({pair[0]})") - vector(vectors, f"v({pair[1]})")


def stage_fits(vectors):
    _, _, (t_start, t_stop), _ = step_stimulus()
    t = vector(vectors, "time")
    window = (t >= t_start) & (t <= t_stop)
    fits = []
    for pair_in, pair_out in zip(STAGE_NODES[:-1], STAGE_NODES[1:]):
        fit, rms, offset = fit_stage(t[window], differential(vectors, pair_in)[window],
                                     differential(vectors, pair_out)[window])
        if rms > FIT_RMS_LIMIT:
            raise BlocksError(f"the stage from {pair_in[0]} fits its step response to {rms:.1%} rms of its swing only")
        fits.append((fit, rms, offset))
    return fits


def sampling_instants(vectors):
    _, _, _, (t_start, t_stop) = step_stimulus()
    t = vector(vectors, "time")
    data = differential(vectors, ("dlp", "dln"))
    strobes, decisions = [], []
    for k in range(8):
        edges = measure.crossings(t, differential(vectors, (f"ck{k}p", f"ck{k}n")), 0.0, +1)
        edges = edges[(edges > t_start) & (edges + READ_DELAY < t_stop)]
        strobes.append(edges)
        decisions.append(np.interp(edges + READ_DELAY, t, differential(vectors, (f"q{k}p", f"q{k}n"))) > 0)
    return bank_instants(t, data, strobes, decisions)


def null_input(vectors):
    """LA input at which its output crosses zero, and the small-signal gain there."""
    v_in = differential(vectors, ("inp", "inn"))
    v_out = differential(vectors, ("dlp", "dln"))
    index = np.flatnonzero(np.diff(np.sign(v_out)) != 0)
    if len(index) != 1:
        raise BlocksError(f"the LA output crosses zero {len(index)} times in the DC sweep, once expected")
    i = index[0]
    fraction = -v_out[i] / (v_out[i + 1] - v_out[i])
    gain = (v_out[i + 1] - v_out[i]) / (v_in[i + 1] - v_in[i])
    return float(v_in[i] + fraction * (v_in[i + 1] - v_in[i])), float(gain)


def small_signal(folder):
    nulls = {}
    for code in DC_CODES:
        nulls[code], gain = null_input(read(folder, f"dc{code}.raw"))
        if code == model.DAC_ZERO_CODE:
            dc_gain = gain
    if dc_gain <= 0:
        raise BlocksError(f"the LA's DC gain reads {dc_gain:.3g}, so its output is inverted")
    lsb = (nulls[DC_CODES[0]] - nulls[DC_CODES[-1]]) / (DC_CODES[-1] - DC_CODES[0])
    if lsb <= 0:
        raise BlocksError(f"a higher DAC code moves the null by {-lsb * 1e3:+.3f} mV a code, so it reads toward 0")

    # noise referred to the LA input through the mid-band gain at the noise run's own operating point, because
    # self-heating lowers the gain below some tens of MHz, where little of the noise lies
    spectrum = read(folder, "noise.raw")
    frequency = vector(spectrum, "frequency")
    output = vector(spectrum, "onoise_spectrum")
    referred = vector(spectrum, "inoise_spectrum")
    if frequency[0] > 1.01 * NOISE_START or frequency[-1] < 0.99 * NOISE_STOP:
        raise BlocksError("the noise run does not span its frequency range")
    sweep = read(folder, f"dc{model.DAC_ZERO_CODE}.raw")
    divider = np.polyfit(vector(sweep, "v(v-sweep)"), differential(sweep, ("inp", "inn")), 1)[0]
    gain = np.max(output / referred) / divider
    if not 0.5 * dc_gain < gain <= 1.05 * dc_gain:
        raise BlocksError(f"the noise run's gain of {gain:.1f} is far from the DC gain of {dc_gain:.1f} at the null")
    output_rms = math.sqrt(np.trapezoid(output ** 2, frequency))
    return {
        "v_os": -nulls[model.DAC_ZERO_CODE],
        "dac_lsb": lsb,
        "dc_gain": dc_gain,
        "noise_gain": gain,
        "v_noise_rms": output_rms / gain,
        "v_noise_out_rms": output_rms,
    }


def front_response(vectors):
    """Frequency, impedance at the pads per side and the LA input per volt at the pads, from the ac run."""
    f = vector(vectors, "frequency")
    v = {node: vector(vectors, f"v({node}_re)") + 1j * vector(vectors, f"v({node}_im)") for node in AC_NODES}
    if len(f) < 16 or np.any(np.diff(f) <= 0) or f[0] > 1.01 * AC_START or f[-1] < 0.99 * AC_STOP:
        raise BlocksError("the ac run does not span its frequency range")
    v_source = v["tiap"] - v["tian"]
    v_pad = v["padp"] - v["padn"]
    i_pad = ((v["tiap"] - v["padp"]) - (v["tian"] - v["padn"])) / (2 * TIA_SOURCE)
    if not (np.all(np.abs(v_source) > 0) and np.all(np.abs(i_pad) > 0) and np.all(np.abs(v_pad) > 0)):
        raise BlocksError("the ac run drives no voltage or current into the pads")
    return f, v_pad / i_pad / 2, (v["inp"] - v["inn"]) / v_pad


def fit_front(f, z_side, ratio, r_source=TIA_SOURCE):
    """r_term || c_pad per side and the pad-to-input factor of the model's front end, and the largest relative
    error of its LA input against the measured one over FRONT_BAND, both driven from r_source a side.

    r_term is the inverse of the admittance's real part below FRONT_DC_STOP, and c_pad its imaginary part
    over omega, fitted by least squares up to FRONT_FIT_STOP.
    """
    f, z_side, ratio = np.asarray(f, dtype=float), np.asarray(z_side, dtype=complex), np.asarray(ratio, dtype=complex)
    low, fit = f <= FRONT_DC_STOP, f <= FRONT_FIT_STOP
    if low.sum() < 2 or fit.sum() < 8 or f[0] > FRONT_BAND[0] or f[-1] < FRONT_BAND[1]:
        raise BlocksError("the ac run has too few points below the fit's limits or does not span the band")
    y = 1 / z_side
    r_term = 1 / float(np.mean(y.real[low]))
    omega = 2 * np.pi * f[fit]
    c_pad = float(np.sum(omega * y.imag[fit]) / np.sum(omega ** 2))
    pad_to_input = float(np.mean(ratio.real[low]))
    if not 10 < r_term < 500 or not 0 <= c_pad < 5e-12 or not 0.5 < pad_to_input < 1.05:
        raise BlocksError(f"the ac run gives {r_term:.4g} ohm, {c_pad * 1e15:.4g} fF and a pad-to-input factor of "
                          f"{pad_to_input:.4g}, which no termination holds")

    z_fit = r_term / (1 + 2j * np.pi * f * r_term * c_pad)
    h_fit = z_fit / (r_source + z_fit) * pad_to_input
    h_in = z_side / (r_source + z_side) * ratio
    mismatch = h_fit / h_in - 1
    inside = (f > FRONT_BAND[0]) & (f < FRONT_BAND[1])
    edges = [np.interp(np.log(edge), np.log(f), mismatch.real) + 1j * np.interp(np.log(edge), np.log(f), mismatch.imag)
             for edge in FRONT_BAND]
    error = float(np.max(np.abs(np.append(mismatch[inside], edges))))
    return r_term, c_pad, pad_to_input, error


def front_termination(folder):
    """The fitted termination, its error, and the measured table that the model takes where the fit misses."""
    f, z_side, ratio = front_response(read(folder, "ac.raw"))
    r_term, c_pad, pad_to_input, error = fit_front(f, z_side, ratio)
    table = {}
    if error > FRONT_FIT_LIMIT:
        table = {"front_f": tuple(f), "front_y": tuple(1 / z_side), "front_ratio": tuple(ratio)}
    return {"r_term": r_term, "c_pad": c_pad, "pad_to_input": pad_to_input, "front_error": error, "table": table}


def plateau_offsets(t, x, y, plateaus, full):
    """Input-referred offset of each plateau from the mean input and output over it, with the gain taken
    against the mean of the two plateaus beside it, so that a steady drift cancels.

    The output is first taken back through the model's limiter, with the held level as v_sat, so that the
    square wave's own compression does not bias the gain.
    """
    linear = full * np.arctanh(np.clip(y / full, -0.99, 0.99))
    x_mean, y_mean = (np.array([np.mean(np.interp(np.linspace(start, stop, 16), t, v)) for start, stop in plateaus])
                      for v in (x, linear))
    times = np.array([(start + stop) / 2 for start, stop in plateaus])
    x_other = (x_mean[:-2] + x_mean[2:]) / 2
    y_other = (y_mean[:-2] + y_mean[2:]) / 2
    gain = (y_mean[1:-1] - y_other) / (x_mean[1:-1] - x_other)
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise BlocksError("the thermal run's square wave reads a first-stage gain that is not above zero")
    return times[1:-1], y_mean[1:-1] / gain - x_mean[1:-1]


def fit_thermal(t, x, y, t_hold, before, after, dt=THERMAL_FIT_DT):
    """Amplitude (input-referred, for the whole tail on one side), time constant, static offset and rms residual
    of the first stage's thermal offset, from its input x and output y over the thermal run.

    The offset read on the plateaus before and after the hold is fitted as the static offset plus the
    amplitude times the one-pole response to y over its level at the end of the hold, which is the model's
    own equation driven by the transistors' output.
    """
    t, x, y = (np.asarray(values, dtype=float) for values in (t, x, y))
    if len(t) < 16 or len(x) != len(t) or len(y) != len(t):
        raise BlocksError("the thermal fit needs matching time, input and output vectors of 16 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BlocksError("the thermal run holds values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise BlocksError("the thermal run's time does not rise")
    if len(before) < 4 or len(after) < 4:
        raise BlocksError("the thermal run reads the offset on too few plateaus")
    if t[0] > before[0][0] or t[-1] < after[-1][1]:
        raise BlocksError(f"the thermal run covers {t[0] * 1e9:.3g} to {t[-1] * 1e9:.3g} ns, short of its "
                          f"plateaus from {before[0][0] * 1e9:.3g} to {after[-1][1] * 1e9:.3g} ns")

    held = (t >= (t_hold[0] + t_hold[1]) / 2) & (t <= t_hold[1])
    full = float(np.mean(y[held])) if held.any() else math.nan
    if not full > 0:
        raise BlocksError("the first stage's output is not high at the end of the strong level")
    grid = np.arange(0.0, after[-1][1], dt)
    imbalance = np.clip(np.interp(grid, t, y) / full, -1.0, 1.0)

    times, offsets = (np.concatenate(pair) for pair in zip(plateau_offsets(t, x, y, before, full),
                                                           plateau_offsets(t, x, y, after, full)))

    def solve(log_tau):
        state = np.interp(times, grid, model.thermal_response(imbalance, dt, math.exp(log_tau)))
        basis = np.column_stack([np.ones_like(state), state])
        coefficients, *_ = np.linalg.lstsq(basis, offsets, rcond=None)
        return coefficients, offsets - basis @ coefficients

    bounds = np.log(THERMAL_TAU_BOUNDS)
    result = optimize.minimize_scalar(lambda log_tau: float(np.sum(solve(log_tau)[1] ** 2)), bounds=bounds,
                                      method="bounded", options={"xatol": 1e-4})
    if not result.success or not np.isfinite(result.x):
        raise BlocksError(f"the thermal fit did not converge: {result.message}")
    if min(result.x - bounds[0], bounds[1] - result.x) < 0.01:
        raise BlocksError(f"the thermal time constant runs to the fit's bound of {math.exp(result.x) * 1e9:.3g} ns")
    tau = math.exp(result.x)
    (static, amplitude), residual = solve(result.x)
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if not (math.isfinite(amplitude) and math.isfinite(rms)):
        raise BlocksError("the thermal fit gives a value that is not finite")
    if rms > THERMAL_FIT_LIMIT * abs(amplitude):
        raise BlocksError(f"the thermal fit leaves {rms * 1e6:.3g} uV rms against an amplitude of "
                          f"{amplitude * 1e3:.3g} mV")
    if after[-1][1] - t_hold[1] < THERMAL_READ_TAUS * tau:
        raise BlocksError(f"the offset is read for {(after[-1][1] - t_hold[1]) * 1e9:.3g} ns after the hold, "
                          f"short of {THERMAL_READ_TAUS:g} time constants of {tau * 1e9:.3g} ns")
    return float(amplitude), tau, float(static), rms


def thermal_offset(vectors):
    _, _, t_hold, before, after, _ = thermal_stimulus()
    return fit_thermal(vector(vectors, "time"), differential(vectors, ("inp", "inn")),
                       differential(vectors, ("xla.o1p", "xla.o1n")), t_hold, before, after)


# whole measurement

def run_steps(folder, header, netlist, ports, vdd, max_step):
    vectors = spice.simulate(folder, "steps", steps_deck(header, netlist, ports, vdd, max_step))
    return stage_fits(vectors), sampling_instants(vectors)


def run_small_signal(folder, header, netlist, ports, vdd, vcc):
    process = os.environ.get("SIGNOFF_PROCESS")
    spice.simulate(folder, "small", small_signal_deck(header, netlist, ports, vdd, vcc, process), read=False)
    return {**small_signal(folder), **front_termination(folder)}


def run_thermal(folder, header, netlist, ports):
    return thermal_offset(spice.simulate(folder, "thermal", thermal_deck(header, netlist, ports)))


def run_flag(folder, header, netlist, vdd, vcc):
    folder.mkdir(exist_ok=True)
    return flag.blind_window(folder, header, netlist, vdd, vcc)


def run_swing(folder, header, netlist, vdd, vcc):
    folder.mkdir(exist_ok=True)
    return swing.measure(folder, header, netlist, vdd, vcc)


def measure_blocks(folder, header, netlist, vdd, vcc, corner_name, max_step=STEPS_MAX_STEP, swing=True):
    """The corner's block parameters (v_os the nominal offset) and the swing figures, two ngspice runs at a time."""
    folder = Path(folder)
    ports = cell_ports(netlist)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        steps = pool.submit(run_steps, folder, header, netlist, ports, vdd, max_step)
        small = pool.submit(run_small_signal, folder, header, netlist, ports, vdd, vcc)
        blind = pool.submit(run_flag, folder / "flag", header, netlist, vdd, vcc)
        swings = pool.submit(run_swing, folder / "swing", header, netlist, vdd, vcc) if swing else None
        heat = pool.submit(run_thermal, folder, header, netlist, ports)
        fits, instants = steps.result()
        front = small.result()
        thermal_amplitude, thermal_tau, thermal_static, thermal_rms = heat.result()
        t_blind = float(blind.result())
        swing_figures = swings.result() if swing else {}

    params = model.CornerParams(
        corner=corner_name,
        la_stages=tuple(fit for fit, _, _ in fits),
        t_sample=instants,
        v_noise_rms=front["v_noise_rms"],
        v_os=front["v_os"],
        dac_lsb=front["dac_lsb"],
        r_term=front["r_term"],
        c_pad=front["c_pad"],
        pad_to_input=front["pad_to_input"],
        **front["table"],
        t_blind=t_blind,
        t_flag_clr=FLAG_CLR_DELAY_UI * UI,
        thermal_offset=thermal_amplitude,
        thermal_tau=thermal_tau,
    )
    figures = {}
    for k, (_, rms, offset) in enumerate(fits, start=1):
        figures[f"stage{k}_fit_rms_pct"] = rms * 100
        figures[f"stage{k}_offset_mv"] = offset * 1e3
    figures.update(dc_gain=front["dc_gain"], noise_gain=front["noise_gain"],
                   noise_out_rms_mv=front["v_noise_out_rms"] * 1e3, front_error_pct=front["front_error"] * 100,
                   thermal_static_mv=thermal_static * 1e3, thermal_fit_rms_uv=thermal_rms * 1e6)
    return params, figures, swing_figures


def print_params(params, figures, swing_figures):
    for name, value in swing_figures.items():
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.4g}")
    print(f"blind_ps = {params.t_blind * 1e12:.2f}")
    print(f"flag_clr_delay_ui = {params.t_flag_clr / UI:.0f}")
    print(f"blind_span_ps = {(params.t_flag_clr + params.t_blind) * 1e12:.2f}")
    print(f"front_r_term_ohm = {params.r_term:.3f}")
    print(f"front_c_pad_ff = {params.c_pad * 1e15:.2f}")
    print(f"front_pad_to_input = {params.pad_to_input:.4f}")
    print(f"front_measured_table = {int(bool(params.front_f))}")
    print(f"half_lsb_mv = {params.dac_lsb / 2 * 1e3:.4f}")
    print(f"worst_trimmed_offset_mv = {WORST_TRIMMED_OFFSET * 1e3:g}")
    for k, stage in enumerate(params.la_stages, start=1):
        print(f"stage{k}_gain = {stage.gain:.4f}")
        print(f"stage{k}_fn_ghz = {stage.omega_n / (2 * math.pi) / 1e9:.3f}")
        print(f"stage{k}_zeta = {stage.zeta:.4f}")
        print(f"stage{k}_delay_ps = {stage.t_delay * 1e12:.3f}")
        print(f"stage{k}_vsat_mv = {stage.v_sat * 1e3:.2f}")
        print(f"stage{k}_offset_mv = {figures[f'stage{k}_offset_mv']:.3f}")
        print(f"stage{k}_fit_rms_pct = {figures[f'stage{k}_fit_rms_pct']:.3f}")
    for k, instant in enumerate(params.t_sample):
        print(f"t{k}_ps = {instant * 1e12:.2f}")
    print(f"la_dc_gain = {figures['dc_gain']:.2f}")
    print(f"la_noise_gain = {figures['noise_gain']:.2f}")
    print(f"noise_in_rms_uv = {params.v_noise_rms * 1e6:.2f}")
    print(f"noise_out_rms_mv = {figures['noise_out_rms_mv']:.3f}")
    print(f"offset_nominal_mv = {params.v_os * 1e3:.4f}")
    print(f"dac_lsb_mv = {params.dac_lsb * 1e3:.4f}")
    print(f"thermal_offset_mv = {params.thermal_offset * 1e3:.4f}")
    print(f"thermal_tau_ns = {params.thermal_tau * 1e9:.4f}")


def bench(folder, header, netlist, vdd, vcc, corner_name, max_step=STEPS_MAX_STEP):
    params, figures, swing_figures = measure_blocks(folder, header, netlist, vdd, vcc, corner_name, max_step)
    print_params(params, figures, swing_figures)
    print(f"front_fit_error_pct = {figures['front_error_pct']:.3f}")
    print(f"thermal_static_mv = {figures['thermal_static_mv']:.4f}")
    print(f"thermal_fit_rms_uv = {figures['thermal_fit_rms_uv']:.2f}")
    sys.stdout.flush()

    # the acquisition runs hold the specification's bound on the trimmed offset
    worst = params.replace(v_os=WORST_TRIMMED_OFFSET)
    for name, value in model.acquisition(worst, Logic, SEED, BURSTS).items():
        print(f"{name} = {value:g}")
    sys.stdout.flush()

    # margin scans on their own schedule of bursts
    for name, value in margins.scans(worst, Logic, MARGIN_SEED).items():
        print(f"{name} = {value:g}")
    sys.stdout.flush()

    # payloads through the demultiplexer's frame, counted as the logic's PRBS31 checker counts them
    payload = model.payload_errors(worst, SEED, Logic)
    print(f"payload_errors = {payload['check_errors']}")
    print(f"payload_bit_errors = {payload['errors']}")
    print(f"payload_slips = {payload['slips']}")
    print(f"payload_bits = {payload['bits']}")
    print(f"payload_wraps = {payload['wraps']}")
    long = [model.payload_run(worst, SEED + 100 * (k + 1), Logic, LONG_PAYLOAD_BITS, ppm) for k, ppm in enumerate((5.0, -5.0))]
    for name in ("check_errors", "errors", "slips", "bits", "wraps"):
        label = {"check_errors": "errors", "errors": "bit_errors"}.get(name, name)
        print(f"payload_long_{label} = {sum(run[name] for run in long)}")
    print(f"payload_long_wraps_least = {min(run['wraps'] for run in long)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snorx.benches.blocks")
    parser.add_argument("--max-step", type=float, default=STEPS_MAX_STEP, help="steps deck maximum step in seconds")
    parser.add_argument("--drawn", action="store_true", help="the configuration gives the sampler bank a layout")
    args = parser.parse_args(argv)

    def work(folder, header, netlist, vdd, vcc):
        if args.drawn:
            spice.drawn_bank(netlist)
        bench(folder, header, netlist, vdd, vcc, os.environ.get("SIGNOFF_CORNER", "corner"), args.max_step)

    return spice.run_bench(work, (BlocksError, measure.MeasureError, raw.RawError, model.ParamsError, flag.FlagError,
                                  swing.SwingError))


if __name__ == "__main__":
    sys.exit(main())
