import dataclasses
import math
from dataclasses import dataclass

import numpy as np
from numba import njit
from scipy import signal

from snorx import channel, corner, measure, prbs

UI = 1 / 10.3125e9
STEP = UI / 8
PHASES = 8
WORD_BITS = 128
DAC_ZERO_CODE = 32
DAC_CODES = 64

# simulation grid and the front-end pulse table
POINTS_PER_UI = 16
PULSE_DT = UI / 256
PULSE_WINDOW_UI = 128
PULSE_SPAN_UI = 24
PULSE_FLOOR = 1e-4
POLYPHASE_ROWS = 128


class ParamsError(ValueError):
    pass


@dataclass(frozen=True)
class StageFit:
    """One LA stage: gain * omega_n^2 / (s^2 + 2 zeta omega_n s + omega_n^2), a delay, then v_sat * tanh(x / v_sat)."""

    gain: float
    omega_n: float
    zeta: float
    t_delay: float
    v_sat: float


@dataclass(frozen=True)
class CornerParams:
    corner: str
    la_stages: tuple

    # front end, per side of the differential pair; pad_to_input is the LA input per volt at the pads
    r_source: float = 50.0
    r_term: float = 50.0
    c_pad: float = 200e-15
    pad_to_input: float = 1.0
    t_edge_2080: float = 35e-12

    # measured termination, in place of r_term, c_pad and pad_to_input when given: admittance at the pads
    # per side and LA input per volt at the pads, at the frequencies front_f
    front_f: tuple = ()
    front_y: tuple = ()
    front_ratio: tuple = ()

    # measured LA-input pulse for 1 V across the matched load, sampled every front_pulse_dt from the first edge
    front_pulse: tuple = ()
    front_pulse_dt: float = 0.0

    # sampling instants of samplers 0..7 in the bench-phase frame, modulo one UI
    t_sample: tuple = ()

    # input-referred; the acquisition run holds v_os through every burst as the worst trimmed offset
    v_noise_rms: float = 0.5e-3
    v_os: float = 5e-3
    dac_lsb: float = 1.3e-3

    # flags are read as each word starts at the samplers, and flag_clr rises t_flag_clr later; an edge
    # sampled from the read until t_blind after flag_clr rises is cleared unread
    t_blind: float = 0.0
    t_flag_clr: float = 0.0

    t_rj_rms: float = 1e-12
    t_dj_pp: float = 18e-12

    def __post_init__(self):
        object.__setattr__(self, "la_stages", tuple(self.la_stages))
        object.__setattr__(self, "t_sample", tuple(float(t) for t in self.t_sample))
        object.__setattr__(self, "front_pulse", tuple(float(v) for v in self.front_pulse))
        object.__setattr__(self, "front_f", tuple(float(f) for f in self.front_f))
        object.__setattr__(self, "front_y", tuple(complex(y) for y in self.front_y))
        object.__setattr__(self, "front_ratio", tuple(complex(r) for r in self.front_ratio))
        check(self)

    @classmethod
    def nominal(cls, corner="nominal"):
        """Typical numbers for tests and the logic bench, not the measurement of any corner."""
        butterworth = StageFit(gain=10 ** (10 / 20), omega_n=2 * math.pi * 16e9, zeta=1 / math.sqrt(2),
                               t_delay=8e-12, v_sat=0.3)
        t_first = 45e-12
        return cls(
            corner=corner,
            la_stages=(butterworth,) * 3,
            t_sample=tuple((t_first + k * STEP) % UI for k in range(PHASES)),
            # the designed clear, four CKO cycles after the read, and a typical blind window after it
            t_flag_clr=32 * UI,
            t_blind=200e-12,
        )

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


def check(params):
    problems = []
    if len(params.la_stages) < 1:
        problems.append("no LA stage")
    for k, stage in enumerate(params.la_stages):
        if not isinstance(stage, StageFit):
            problems.append(f"LA stage {k} is a {type(stage).__name__}, not a StageFit")
            continue
        values = dataclasses.astuple(stage)
        if not all(math.isfinite(v) for v in values):
            problems.append(f"LA stage {k} holds a value that is not finite")
        elif stage.gain <= 0 or stage.omega_n <= 0 or stage.zeta <= 0 or stage.v_sat <= 0 or stage.t_delay < 0:
            problems.append(f"LA stage {k} needs gain, omega_n, zeta and v_sat above zero and t_delay not below")
    if len(params.t_sample) != PHASES:
        problems.append(f"{len(params.t_sample)} sampling instants given, {PHASES} expected")
    elif not all(0 <= t < UI for t in params.t_sample):
        problems.append("sampling instants must lie within one UI, 0 <= t < UI")
    positive = ("r_source", "r_term", "pad_to_input", "t_edge_2080", "dac_lsb")
    not_negative = ("c_pad", "v_noise_rms", "t_blind", "t_flag_clr", "t_rj_rms", "t_dj_pp")
    for name in positive:
        value = getattr(params, name)
        if not math.isfinite(value) or value <= 0:
            problems.append(f"{name} = {value} must be above zero")
    for name in not_negative:
        value = getattr(params, name)
        if not math.isfinite(value) or value < 0:
            problems.append(f"{name} = {value} must not be negative")
    if not math.isfinite(params.v_os):
        problems.append("v_os is not finite")
    if params.t_flag_clr + params.t_blind >= WORD_BITS * UI:
        problems.append("the flags are blind for the whole word")
    if bool(params.front_pulse) != (params.front_pulse_dt > 0):
        problems.append("a measured front-end pulse needs both its samples and its time step")
    if params.front_f or params.front_y or params.front_ratio:
        f, y, ratio = (np.asarray(values) for values in (params.front_f, params.front_y, params.front_ratio))
        if not len(f) == len(y) == len(ratio) >= 2:
            problems.append("a measured termination needs two or more frequencies, each with its admittance and ratio")
        elif not (np.all(np.isfinite(f)) and np.all(np.isfinite(y)) and np.all(np.isfinite(ratio))):
            problems.append("the measured termination holds a value that is not finite")
        elif f[0] <= 0 or np.any(np.diff(f) <= 0) or np.any(y.real <= 0):
            problems.append("a measured termination needs rising frequencies above zero and a conductance above zero")
    if problems:
        raise ParamsError("; ".join(problems))


# front end

def symbol(t, ui, t_edge_2080):
    """Open-circuit TIA symbol of 1 V with linear edges centred at 0 and ui."""
    t_ramp = t_edge_2080 / 0.6
    return np.clip(t / t_ramp + 0.5, 0, 1) - np.clip((t - ui) / t_ramp + 0.5, 0, 1)


def termination(params, f):
    """Admittance at the pads per side and LA input per volt at the pads, from r_term || c_pad or the measured table.

    The table is read linearly in frequency, which is exact for a capacitance. Below its first point the
    susceptance falls linearly to zero, and above its last the conductance and the ratio are held and
    the susceptance grows as a capacitance's.
    """
    f = np.asarray(f, dtype=float)
    if not params.front_f:
        y = 1 / params.r_term + 2j * np.pi * f * params.c_pad
        return y, np.full(f.shape, params.pad_to_input, dtype=complex)
    f_table = np.asarray(params.front_f)
    y_table = np.asarray(params.front_y)
    ratio_table = np.asarray(params.front_ratio)
    f_from_zero = np.append(0.0, f_table)
    susceptance = np.where(f > f_table[-1], y_table[-1].imag * f / f_table[-1],
                           np.interp(f, f_from_zero, np.append(0.0, y_table.imag)))
    y = np.interp(f, f_table, y_table.real) + 1j * susceptance
    ratio = (np.interp(f, f_table, ratio_table.real)
             + 1j * np.interp(f, f_from_zero, np.append(0.0, ratio_table.imag)))
    return y, ratio


def front_end_gain(params, f, line=channel.DEFAULT):
    """LA input per volt of TIA open-circuit voltage: source, line (ABCD), pad and termination, pad to input."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    y_load, ratio = termination(params, f)
    z_load = 1 / y_load
    h = np.empty(f.shape, dtype=complex)
    dc = f == 0
    h[dc] = z_load[dc] / (params.r_source + line.r_dc * line.length + z_load[dc]) * ratio[dc]

    z, y = channel.impedance(line, f[~dc])
    z_c = np.sqrt(z / y)
    gamma_l = np.sqrt(z * y) * line.length
    a = d = np.cosh(gamma_l)
    b = z_c * np.sinh(gamma_l)
    c = np.sinh(gamma_l) / z_c
    z_load = z_load[~dc]
    h[~dc] = z_load / (a * z_load + b + params.r_source * (c * z_load + d)) * ratio[~dc]
    return h


def front_end(params, v_source, dt, line=channel.DEFAULT):
    """LA input for an open-circuit TIA waveform on a uniform grid; the grid is padded so the tail does not wrap."""
    n = 2 * len(v_source)
    h = front_end_gain(params, np.fft.rfftfreq(n, dt), line)
    return np.fft.irfft(np.fft.rfft(v_source, n) * h, n)[:len(v_source)]


def pulse_response(params, ui=UI, dt=PULSE_DT, line=channel.DEFAULT):
    """LA input for one symbol of 1 V across the matched load (2 V open circuit), time from its first edge."""
    if params.front_pulse:
        p = np.asarray(params.front_pulse)
        return np.arange(len(p)) * params.front_pulse_dt, p
    t_lead = 2 * params.t_edge_2080
    t = np.arange(int(round(PULSE_WINDOW_UI * ui / dt))) * dt - t_lead
    return t, front_end(params, 2 * symbol(t, ui, params.t_edge_2080), dt, line)


def pulse_table(params, ui=UI):
    """The pulse cut to where it matters: from PULSE_FLOOR of its peak to PULSE_SPAN_UI after the peak."""
    t, p = pulse_response(params, ui)
    peak = int(np.argmax(np.abs(p)))
    first = int(np.argmax(np.abs(p) > PULSE_FLOOR * abs(p[peak])))
    last = min(len(p), peak + int(round(PULSE_SPAN_UI * ui / (t[1] - t[0]))))
    return t[first], t[1] - t[0], np.ascontiguousarray(p[first:last])


def polyphase_table(params, dt, rows=POLYPHASE_ROWS, ui=UI):
    """table[r, j]: the pulse at t_table + j * dt + r * dt / rows, for a bit whose first edge is at 0."""
    t_pulse, pulse_dt, pulse = pulse_table(params, ui)
    taps = int((len(pulse) - 1) * pulse_dt / dt)
    t = t_pulse + np.arange(rows)[:, None] * dt / rows + np.arange(taps)[None, :] * dt
    t_cut = t_pulse + np.arange(len(pulse)) * pulse_dt
    return np.ascontiguousarray(np.interp(t, t_cut, pulse, left=0.0, right=0.0)), t_pulse


# limiting amplifier

def expm(m, terms=20):
    """Matrix exponential by scaling, a Taylor series and squaring.

    scipy's expm starts OpenBLAS threads that then spin for a fraction of a second at every call.
    """
    norm = np.abs(m).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    x = m / 2 ** squarings
    term = np.eye(len(m))
    result = np.eye(len(m))
    for k in range(1, terms):
        term = term @ x / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def stage_coefficients(stage, dt):
    """First-order-hold recursion b(z)/a(z) for gain * omega_n^2 / (s^2 + 2 zeta omega_n s + omega_n^2)."""
    # states scaled by omega_n so that every entry of A dt is near one
    omega, zeta = stage.omega_n, stage.zeta
    a_c = np.array([[0.0, omega], [-omega, -2 * zeta * omega]])
    b_c = np.array([0.0, omega])
    c_c = np.array([stage.gain, 0.0])

    # input held as a ramp between samples: exp of [[A, B, 0], [0, 0, 1/dt], [0, 0, 0]] * dt
    block = np.zeros((4, 4))
    block[:2, :2] = a_c * dt
    block[:2, 2] = b_c * dt
    block[2, 3] = 1.0
    m = expm(block)
    a_d = m[:2, :2]
    b_d = m[:2, 2] - m[:2, 3] + a_d @ m[:2, 3]
    d_d = c_c @ m[:2, 3]

    # C adj(zI - A) B / det(zI - A) + D
    trace, det = np.trace(a_d), np.linalg.det(a_d)
    adjugate = np.array([[-a_d[1, 1], a_d[0, 1]], [a_d[1, 0], -a_d[0, 0]]])
    a = np.array([1.0, -trace, det])
    b = d_d * a + np.array([0.0, c_c @ b_d, c_c @ adjugate @ b_d])
    return b, a


def stage_response(stage, x, dt):
    b, a = stage_coefficients(stage, dt)
    y = signal.lfilter(b, a, x)
    return stage.v_sat * np.tanh(y / stage.v_sat)


def la_response(params, x, dt):
    for stage in params.la_stages:
        x = stage_response(stage, x, dt)
    return x


def la_delay(params):
    return sum(stage.t_delay for stage in params.la_stages)


def small_signal_gain(params):
    return math.prod(stage.gain for stage in params.la_stages)


def sampling_phases(params):
    """Sampling instants taken in order from sampler 0 through one UI, so t_k' = t_0 + ((t_k - t_0) mod ui)."""
    t = np.asarray(params.t_sample)
    return t[0] + (t - t[0]) % UI


def sampler_waveform(params, starts, levels, t_stop, dt=UI / 64, v_os=0.0, line=channel.DEFAULT):
    """LA output for open-circuit TIA levels held from each start time (as snorx.corner.tia_levels gives them)."""
    points = corner.pwl_points(starts, levels, params.t_edge_2080 / 0.6)
    t = np.arange(int(math.ceil(t_stop / dt))) * dt
    v_source = np.interp(t, [p[0] for p in points], [p[1] for p in points])
    v_out = la_response(params, front_end(params, v_source, dt, line) + v_os, dt)
    return t + la_delay(params), v_out


def lane_waveform(params, dt=UI / 64, v_os=0.0):
    """The lane bench's packet sequence at the sampler input, on the lane's own time axis."""
    starts, levels = corner.tia_levels()
    return sampler_waveform(params, starts, levels, corner.timeline()["t_stop"], dt, v_os)


def lane_eye(params, v_os=0.0):
    """Eye width (UI) and height (V) of the weak packet's payload at the sampler input, in the lane's window."""
    t, v = lane_waveform(params, v_os=v_os)
    width_ui, height, _ = measure.eye(t, v, UI, *corner.timeline()["t_power"])
    return width_ui, height


def latency(params, vppd, ui=UI):
    """Delay from a TIA bit boundary to the zero crossing at the sampler input, for a long 1010 pattern."""
    bits = 64
    starts = np.arange(bits) * ui
    levels = vppd * (1 - 2 * (np.arange(bits) % 2))
    dt = ui / 256
    t, v = sampler_waveform(params, starts, levels, (bits + 4) * ui, dt)
    late = t > (bits // 2) * ui
    t, v = t[late], v[late]
    edges = np.concatenate([measure.crossings(t, v, 0.0, +1), measure.crossings(t, v, 0.0, -1)])
    return float(np.angle(np.exp(2j * np.pi * edges / ui).mean()) / (2 * np.pi) * ui % ui)


# statistical eye

def referred_pulse(params, ui=UI, dt=UI / 64, line=channel.DEFAULT):
    """Small-signal pulse at the sampler input divided by the LA gain, so it compares with the input noise."""
    t, p = pulse_response(params, ui, dt, line)
    for stage in params.la_stages:
        b, a = stage_coefficients(stage, dt)
        p = signal.lfilter(b, a, p) / stage.gain
    return t + la_delay(params), p


def cursors(t, p, ui, phases):
    """h[i, j]: the pulse at phases[i] + (j - main) * ui, the main cursor in column main (the peak's UI)."""
    t_peak = t[int(np.argmax(p))]
    before = int((t_peak - t[0]) // ui)
    after = int((t[-1] - t_peak) // ui) - 1
    offsets = np.arange(-before, after + 1) * ui
    h = np.interp(t_peak + np.asarray(phases)[:, None] + offsets[None, :], t, p)
    return h, before


def isi_pdf(h_isi, v):
    """Distribution of the sum of +-h_j with equal odds, on the uniform grid v."""
    dv = v[1] - v[0]
    pdf = np.zeros(len(v))
    pdf[np.argmin(np.abs(v))] = 1.0
    for h_j in h_isi:
        shift = h_j / dv
        whole = int(math.floor(shift))
        part = shift - whole
        up = (1 - part) * np.roll(pdf, whole) + part * np.roll(pdf, whole + 1)
        down = (1 - part) * np.roll(pdf, -whole) + part * np.roll(pdf, -whole - 1)
        pdf = 0.5 * (up + down)
    return pdf


def jitter_weights(phase_step, t_rj_rms, t_dj_pp, n_phases):
    """Dual-Dirac jitter, +-t_dj_pp/2 with equal odds, each spread by t_rj_rms, as weights on the circular phase grid."""
    offset = (np.arange(n_phases) - n_phases // 2) * phase_step
    weights = np.zeros(n_phases)
    for centre in (-t_dj_pp / 2, t_dj_pp / 2):
        if t_rj_rms > 0:
            weights += np.exp(-0.5 * ((offset - centre) / t_rj_rms) ** 2)
        else:
            weights[np.argmin(np.abs(offset - centre))] += 1.0
    return offset, weights / weights.sum()


def statistical_eye(h, main, v_noise_rms, phase_step, t_rj_rms=0.0, t_dj_pp=0.0, ber=1e-12, bins=4001):
    """Bathtub and eye of antipodal data with cursors h[phase, cursor] over one UI of phases.

    The ones' decision value is h_main + ISI + n, with n Gaussian; jitter mixes the phases.
    """
    h = np.asarray(h, dtype=float)
    n_phases = h.shape[0]
    v_max = 2 * np.abs(h).sum(axis=1).max() + 10 * v_noise_rms + 1e-12
    v = np.linspace(-v_max, v_max, bins)
    dv = v[1] - v[0]

    # a phase jittered past either end of the grid samples the neighbouring bit, whose main cursor is one
    # column over, so the conditional cdf of a one is kept for the main cursor and its two neighbours
    h_padded = np.pad(h, ((0, 0), (1, 1)))
    cdf_one = {}
    for wrap in (-1, 0, 1):
        column = main + 1 + wrap
        h_main = h_padded[:, column]
        h_isi = np.delete(h_padded, column, axis=1)
        cdf_one[wrap] = np.empty((n_phases, bins))
        for i in range(n_phases):
            pdf = isi_pdf(h_isi[i], v)
            if v_noise_rms > 0:
                kernel_v = np.arange(-int(8 * v_noise_rms / dv) - 1, int(8 * v_noise_rms / dv) + 2) * dv
                kernel = np.exp(-0.5 * (kernel_v / v_noise_rms) ** 2)
                pdf = np.convolve(pdf, kernel / kernel.sum(), mode="same")
            cdf_isi = np.cumsum(pdf)
            cdf_one[wrap][i] = np.interp(v - h_main[i], v, cdf_isi, left=0.0, right=1.0)

    # jitter moves the sampling phase
    offset, weights = jitter_weights(phase_step, t_rj_rms, t_dj_pp, n_phases)
    shifts = np.round(offset / phase_step).astype(int)
    mixed = np.zeros((n_phases, bins))
    for w, s in zip(weights, shifts):
        if w <= 0:
            continue
        moved = np.arange(n_phases) + s
        wraps, rows = np.floor_divide(moved, n_phases), moved % n_phases
        for wrap in (-1, 0, 1):
            chosen = wraps == wrap
            mixed[chosen] += w * cdf_one[wrap][rows[chosen]]

    error_rate = np.array([np.interp(0.0, v, row) for row in mixed])
    inner = np.array([np.interp(ber, row, v) if row[0] < ber < row[-1] else 0.0 for row in mixed])
    height = 2 * np.clip(inner, 0, None)
    open_phases = error_rate <= ber
    centre = int(np.argmax(height))
    return {
        "phase": np.arange(n_phases) * phase_step,
        "ber": error_rate,
        "height": height,
        "eye_height": float(height[centre]),
        "eye_width": float(open_phases.sum() * phase_step),
        "centre": float(centre * phase_step),
    }


def input_eye(params, vppd, ber=1e-12, n_phases=64, jitter=True):
    """Statistical eye at the sampler input referred to the LA input, for a bit stream of vppd across the matched load."""
    t, p = referred_pulse(params)
    phase_step = UI / n_phases
    phases = (np.arange(n_phases) - n_phases // 2) * phase_step
    h, main = cursors(t, p * vppd / 2, UI, phases)
    rj, dj = (params.t_rj_rms, params.t_dj_pp) if jitter else (0.0, 0.0)
    eye = statistical_eye(h, main, params.v_noise_rms, phase_step, rj, dj, ber)
    eye["eye_width_ui"] = eye["eye_width"] / UI
    return eye


def bathtub(eye):
    """Sampling phase (UI) and error rate, centred on the eye."""
    phase = (eye["phase"] - eye["centre"]) / UI
    return (phase + 0.5) % 1.0 - 0.5, eye["ber"]


# bursts

@dataclass(frozen=True)
class Burst:
    """A 1010 preamble, starting with a one, then a PRBS payload (or a run of ones or zeros), all at vppd across the matched load.

    t_start is the first preamble edge at the TIA; a burst cut short sends only bits_sent bits.
    Jitter left as None is the corner's.
    """

    t_start: float
    vppd: float
    preamble_bits: int = 4800
    payload_bits: int = 0
    payload: str = "prbs31"
    ppm: float = 0.0
    bits_sent: int | None = None
    t_rj_rms: float | None = None
    t_dj_pp: float | None = None
    seed: int | None = None

    @property
    def ui(self):
        return UI / (1 + self.ppm * 1e-6)

    @property
    def count(self):
        total = self.preamble_bits + self.payload_bits
        return total if self.bits_sent is None else min(total, self.bits_sent)

    @property
    def t_end(self):
        return self.t_start + self.count * self.ui

    def bits(self):
        preamble = (1 - np.arange(self.preamble_bits) % 2).astype(np.uint8)
        if self.payload in ("ones", "zeros"):
            payload = np.full(self.payload_bits, int(self.payload == "ones"), dtype=np.uint8)
        else:
            order = {"prbs7": 7, "prbs31": 31}[self.payload]
            payload = prbs.prbs(order, self.payload_bits, self.seed) if self.payload_bits else np.zeros(0, np.uint8)
        return np.concatenate([preamble, payload])[:self.count]

    def symbols(self):
        bits = self.bits()
        return self.t_start + np.arange(len(bits)) * self.ui, self.vppd / 2 * (2.0 * bits - 1.0)


def burst_at(word, phase_ui, vppd, **options):
    """A burst whose first edge falls phase_ui into the given word."""
    return Burst(t_start=(word * WORD_BITS + phase_ui) * UI, vppd=vppd, **options)


def sequence(*parts):
    """Bursts one after another: a number is an idle gap in words, and a Burst starts its own t_start
    after the end of what came before (0 for no guard time)."""
    t, bursts = 0.0, []
    for part in parts:
        if isinstance(part, Burst):
            burst = dataclasses.replace(part, t_start=t + part.t_start)
            bursts.append(burst)
            t = burst.t_end
        else:
            t += part * WORD_BITS * UI
    return bursts


def data_phase(phase_sel):
    """The sampler that feeds the data: the one selected, or the earlier of two adjacent ones during a walk."""
    phase = DATA_PHASE.get(phase_sel)
    if phase is None:
        raise ValueError(f"phase_sel {phase_sel:#x} is neither one phase nor two adjacent ones")
    return phase


DATA_PHASE = {1 << k: k for k in range(PHASES)}
DATA_PHASE.update({1 << k | 1 << (k + 1) % PHASES: k for k in range(PHASES)})


# burst simulation kernels

@njit(cache=True, fastmath=True, error_model="numpy")
def add_bits(v_in, k_base, dt, bit_time, bit_level, table, t_table):
    """Add each bit's pulse to the grid from the row of the polyphase table nearest its phase."""
    n_points = v_in.shape[0]
    n_rows = table.shape[0]
    n_taps = table.shape[1]
    for n in range(bit_time.shape[0]):
        x = (bit_time[n] + t_table) / dt - k_base
        i_first = int(math.ceil(x))
        row = int(round((i_first - x) * n_rows))
        # a bit just after a grid point rounds to the next row, which is row 0 one point earlier
        if row == n_rows:
            i_first -= 1
            row = 0
        level = bit_level[n]
        j_first = max(0, -i_first)
        j_stop = min(n_taps, n_points - i_first)
        if j_stop <= j_first:
            continue
        # slices rather than offset indices, so the loop vectorises
        pulse = table[row, j_first:j_stop]
        out = v_in[i_first + j_first:i_first + j_stop]
        for j in range(j_stop - j_first):
            out[j] += level * pulse[j]


@njit(cache=True, fastmath=True, error_model="numpy", inline="always")
def tanh(u):
    """tanh to 1e-14 with one division, where libm's costs three times as much.

    y = v p(v^2) / q(v^2) is the ninth convergent of Lambert's continued fraction at v = u/4, and the
    double-angle rule tanh 2v = 2 tanh v / (1 + tanh^2 v), taken twice, is folded into one quotient.
    """
    u = min(max(u, -20.0), 20.0)
    v = 0.25 * u
    t = v * v
    p = 34459425.0 + t * (43243200.0 + t * (5270265.0 + t * (132660.0 + t * 685.0)))
    q = 34459425.0 + t * (54729675.0 + t * (18918900.0 + t * (1001385.0 + t * (12015.0 + t * 19.0))))
    n = v * p
    c = q * q + n * n
    d = 2.0 * n * q
    return 2.0 * d * c / (c * c + d * d)


@njit(cache=True, fastmath=True, error_model="numpy")
def run_la(v_in, v_out, i_first, i_stop, v_offset, b, a, v_sat, state):
    """Each stage over the whole span: y = b0 x + z1 with z1 and z2 carried, then v_sat * tanh(y / v_sat).

    Stage by stage, and the limiter in its own loop over a slice, so that it vectorises and stays
    off the recursion's critical path.
    """
    x_in = v_in[i_first:i_stop]
    x = v_out[i_first:i_stop]
    for i in range(x.shape[0]):
        x[i] = x_in[i] + v_offset
    for s in range(b.shape[0]):
        b0 = b[s, 0]
        c1 = b[s, 1] - a[s, 1] * b0
        c2 = b[s, 2] - a[s, 2] * b0
        a1, a2 = a[s, 1], a[s, 2]
        z1, z2 = state[s, 0], state[s, 1]
        for i in range(x.shape[0]):
            y = b0 * x[i] + z1
            z1, z2 = c1 * x[i] - a1 * z1 + z2, c2 * x[i] - a2 * z1
            x[i] = y
        state[s, 0], state[s, 1] = z1, z2
        limit(x, v_sat[s])


@njit(cache=True, fastmath=True, error_model="numpy")
def limit(x, v_sat):
    scale = 1.0 / v_sat
    for i in range(x.shape[0]):
        x[i] = v_sat * tanh(x[i] * scale)


@njit(cache=True)
def uniform(state):
    """splitmix64, one generator a link so runs repeat whatever else draws numbers."""
    state[0] += np.uint64(0x9E3779B97F4A7C15)
    z = state[0]
    z = (z ^ (z >> np.uint64(30))) * np.uint64(0xBF58476D1CE4E5B9)
    z = (z ^ (z >> np.uint64(27))) * np.uint64(0x94D049BB133111EB)
    z = z ^ (z >> np.uint64(31))
    return float(z >> np.uint64(11)) * 2.0 ** -53


@njit(cache=True)
def normal(state):
    """Marsaglia's polar method."""
    while True:
        u = 2.0 * uniform(state) - 1.0
        v = 2.0 * uniform(state) - 1.0
        s = u * u + v * v
        if 0.0 < s < 1.0:
            return u * math.sqrt(-2.0 * math.log(s) / s)


@njit(cache=True, error_model="numpy")
def decide_word(v_out, k_base, dt, t_first, ui, t_phase, t_rj_rms, t_dj_pp, t_jitter_limit, v_noise_rms, blind,
                phase, last_sample, random_state, jitter, noise, decisions):
    """Sampler decisions, sticky flags outside the blind window, and the data of one word.

    Jitter is drawn once a UI and shared by the eight samplers, as from one clock source. Noise is
    drawn only for a sample within 8 sigma of the threshold, because beyond that a flip has odds
    under 1e-15. Flag 7 pairs the last sample of a UI with the first of the next, so the last UI's
    flag 7 is settled in the next word and counted there.
    """
    n_ui = decisions.shape[0]
    n_phases = decisions.shape[1]
    reach = 8.0 * v_noise_rms
    for m in range(n_ui):
        j = t_rj_rms * normal(random_state) + (0.5 * t_dj_pp if uniform(random_state) < 0.5 else -0.5 * t_dj_pp)
        jitter[m] = min(max(j, -t_jitter_limit), t_jitter_limit)
        for k in range(n_phases):
            x = (t_first + m * ui + t_phase[k] + jitter[m]) / dt - k_base
            i = int(math.floor(x))
            v = v_out[i] + (x - i) * (v_out[i + 1] - v_out[i])
            n = v_noise_rms * normal(random_state) if abs(v) < reach else 0.0
            noise[m, k] = n
            decisions[m, k] = 1 if v + n > 0 else 0

    flags = 0
    previous = last_sample
    low = np.uint64(0)
    high = np.uint64(0)
    for m in range(n_ui):
        if previous != decisions[m, 0] and not blind[m, n_phases - 1]:
            flags |= 1 << (n_phases - 1)
        for k in range(n_phases - 1):
            if decisions[m, k] != decisions[m, k + 1] and not blind[m, k]:
                flags |= 1 << k
        previous = decisions[m, n_phases - 1]
        if decisions[m, phase]:
            if m < 64:
                low |= np.uint64(1) << np.uint64(m)
            else:
                high |= np.uint64(1) << np.uint64(m - 64)
    return flags, low, high, previous


# word-rate link

class WordLink:
    """The lane from TIA to flags and data, stepped one word (128 UI) at a time.

    The offset at the LA input is v_os + dac_lsb * (dac_code - 32); with dac_live False the code is
    ignored and v_os stays, as for a trimmed offset that the loop cannot see.
    """

    BLOCK_WORDS = 16
    HISTORY_UI = 8
    JITTER_LIMIT_UI = 2.0

    def __init__(self, params, bursts=(), seed=0, v_os=None, dac_live=True):
        check(params)
        self.params = params
        self.v_os = params.v_os if v_os is None else v_os
        self.dac_live = dac_live
        self.random_state = np.array([seed], dtype=np.uint64)
        self.dt = UI / POINTS_PER_UI

        self.table, self.t_table = polyphase_table(params, self.dt)
        coefficients = [stage_coefficients(stage, self.dt) for stage in params.la_stages]
        self.b = np.array([b for b, _ in coefficients])
        self.a = np.array([a for _, a in coefficients])
        self.v_sat = np.array([stage.v_sat for stage in params.la_stages])
        self.state = np.zeros((len(params.la_stages), 2))
        self.t_la = la_delay(params)
        self.v_noise_out = params.v_noise_rms * small_signal_gain(params)
        self.t_phase = sampling_phases(params)
        self.t_reach = (WORD_BITS + 1) * UI + float(self.t_phase.max()) + self.JITTER_LIMIT_UI * UI - self.t_la
        self.blind = blind_window(params, self.t_phase)

        self.word_index = 0
        self.last_sample = 0
        self.last_offset = math.nan
        self.quiet_words = 0
        self.k_base = 0
        self.k_done = 0
        self.k_signal_end = 0
        self.v_in = np.zeros(0)
        self.v_out = np.zeros(0)
        self.decisions = np.zeros((WORD_BITS, PHASES), dtype=np.uint8)
        self.jitter = np.zeros(WORD_BITS)
        self.noise = np.zeros((WORD_BITS, PHASES))

        self.bursts = []
        self.symbol_cache = {}
        self.first_live = 0
        for burst in bursts:
            self.add(burst)

    def add(self, burst):
        """Schedule a burst; one that reaches the block already filled is added to it from the LA's progress on."""
        if self.bursts and burst.t_start < self.bursts[-1].t_start:
            raise ValueError("bursts must be added in order of start time")
        self.bursts.append(burst)
        k_end = self.k_base + len(self.v_in)
        if burst.t_start + self.t_table < k_end * self.dt:
            t_bits, v_bits = self.symbol_cache.setdefault(len(self.bursts) - 1, burst.symbols())
            keep = t_bits + self.t_table < k_end * self.dt
            add_bits(self.v_in[self.k_done - self.k_base:], self.k_done, self.dt, t_bits[keep], v_bits[keep],
                     self.table, self.t_table)
            self.k_signal_end = self.signal_end()

    def signal_end(self):
        """Grid index just past the last nonzero LA input of the block."""
        nonzero = np.flatnonzero(self.v_in)
        return self.k_base + (int(nonzero[-1]) + 1 if len(nonzero) else 0)

    @property
    def t_word(self):
        """Start of the next word, as a time at the samplers."""
        return self.word_index * WORD_BITS * UI

    def active_burst(self, t):
        for burst in reversed(self.bursts[self.first_live:]):
            if burst.t_start <= t:
                return burst if t < burst.t_end + PULSE_SPAN_UI * UI else None
        return None

    def symbols_between(self, t_low, t_high):
        while (self.first_live < len(self.bursts)
               and self.bursts[self.first_live].t_end + PULSE_SPAN_UI * UI < t_low - UI):
            self.symbol_cache.pop(self.first_live, None)
            self.first_live += 1
        times, levels = [], []
        for index in range(self.first_live, len(self.bursts)):
            burst = self.bursts[index]
            if burst.t_start > t_high:
                break
            if index not in self.symbol_cache:
                self.symbol_cache[index] = burst.symbols()
            t_bits, v_bits = self.symbol_cache[index]
            keep = slice(np.searchsorted(t_bits, t_low - (PULSE_SPAN_UI + 4) * UI), np.searchsorted(t_bits, t_high))
            times.append(t_bits[keep])
            levels.append(v_bits[keep])
        if not times:
            return np.zeros(0), np.zeros(0)
        return np.concatenate(times), np.concatenate(levels)

    def refill(self, k_need):
        """Start a new block at the LA's progress, keeping a little history for the samplers."""
        history = self.HISTORY_UI * POINTS_PER_UI
        k_base = max(0, self.k_done - history)
        length = max(self.BLOCK_WORDS * WORD_BITS * POINTS_PER_UI, k_need - k_base) + history
        v_out = np.zeros(length)
        kept = self.k_done - k_base
        if kept:
            v_out[:kept] = self.v_out[k_base - self.k_base:self.k_done - self.k_base]
        v_in = np.zeros(length)
        t_low, t_high = k_base * self.dt, (k_base + length) * self.dt
        bit_time, bit_level = self.symbols_between(t_low - self.t_table, t_high - self.t_table)
        add_bits(v_in, k_base, self.dt, bit_time, bit_level, self.table, self.t_table)
        self.k_base, self.v_in, self.v_out = k_base, v_in, v_out
        self.k_signal_end = self.signal_end()

    def word(self, phase_sel, dac_code):
        """Advance one word; returns the flags and the 128 data bits of the selected phase."""
        if not 0 <= dac_code < DAC_CODES:
            raise ValueError(f"dac_code {dac_code} lies outside 0..{DAC_CODES - 1}")
        phase = data_phase(phase_sel)
        params = self.params

        # jitter of the burst under way
        t_first = self.t_word
        burst = self.active_burst(t_first)
        rj = params.t_rj_rms if burst is None or burst.t_rj_rms is None else burst.t_rj_rms
        dj = params.t_dj_pp if burst is None or burst.t_dj_pp is None else burst.t_dj_pp

        # limiting amplifier up to the last sample of the word
        k_need = int(math.ceil((t_first + self.t_reach) / self.dt)) + 2
        if k_need > self.k_base + len(self.v_out):
            self.refill(k_need)
        offset = self.v_os + (params.dac_lsb * (dac_code - DAC_ZERO_CODE) if self.dac_live else 0.0)
        i_first, i_stop = self.k_done - self.k_base, k_need - self.k_base
        quiet = offset == self.last_offset and self.k_done >= self.k_signal_end
        self.quiet_words = self.quiet_words + 1 if quiet else 0
        self.last_offset = offset

        # the LA has long settled two quiet words after the last pulse, so its output is held
        if self.quiet_words > 2:
            self.v_out[i_first:i_stop] = self.v_out[i_first - 1]
        else:
            run_la(self.v_in, self.v_out, i_first, i_stop, offset, self.b, self.a, self.v_sat, self.state)
        self.k_done = k_need

        flags, low, high, self.last_sample = decide_word(
            self.v_out, self.k_base, self.dt, t_first - self.t_la, UI, self.t_phase, rj, dj, self.JITTER_LIMIT_UI * UI,
            self.v_noise_out, self.blind, phase, self.last_sample, self.random_state, self.jitter, self.noise,
            self.decisions)
        self.word_index += 1
        return int(flags), int(low) | int(high) << 64


def blind_window(params, t_phase):
    """blind[m, k]: flag k set in UI m, after the word's read, is lost to the clear that follows the read."""
    later = np.append(t_phase[1:], t_phase[0])
    t_set = np.arange(WORD_BITS)[:, None] * UI + later[None, :]
    return (t_set >= 0) & (t_set < params.t_flag_clr + params.t_blind)


# closed loop with the logic

ACQUIRE_WINDOW = 400e-9
WORD_TIME = WORD_BITS * UI
VPPD_RANGE = (40e-3, 600e-3)
PPM_LIMIT = 5.0
PICK_BOUNDS = (0.8, 0.9, 1.0)
CALIBRATION_WORDS = 400
QUIET_WAIT_WORDS = 64


class Loop:
    """The link and a logic reference stepped together, one clk_word cycle a word."""

    def __init__(self, link, logic):
        self.link = link
        self.logic = logic
        self.out = logic.output()

    def step(self):
        flags, data = self.link.word(self.out.phase_sel, self.out.dac_code)
        self.out = self.logic.step(flags, data.bit_count())
        return self.out

    def calibrate(self):
        """Words until the logic's offset calibration reports ready; False if it never does."""
        for _ in range(CALIBRATION_WORDS):
            if self.step().ready:
                return True
        return False


class Timing:
    """Delay from a TIA bit boundary to its edge at the samplers, by amplitude (the limiter moves it a little)."""

    def __init__(self, params, vppd=(0.02, 0.04, 0.1, 0.25, 0.6, 1.0)):
        self.vppd = np.log(np.asarray(vppd))
        t, p = referred_pulse(params)
        t_edge = t[int(np.argmax(p))] - UI / 2
        delays = []
        for v in vppd:
            t_mod = latency(params, v)
            delays.append(t_mod + UI * round((t_edge - t_mod) / UI))
        self.delay = np.unwrap(np.array(delays) * 2 * np.pi / UI) * UI / (2 * np.pi)

    def __call__(self, vppd):
        return float(np.interp(math.log(vppd), self.vppd, self.delay))


def eye_centre(burst, delay, t):
    """Eye centre of the burst at the samplers around time t, modulo one UI."""
    bits = max(0.0, (t - burst.t_start) / burst.ui)
    return (burst.t_start + delay + bits * (burst.ui - UI) + UI / 2) % UI


def pick_error(t_phase, phase_sel, centre):
    """Distance of the data phase from the eye centre in steps, and whether it is within one step."""
    phase = data_phase(phase_sel)
    error = ((t_phase[phase] - centre + UI / 2) % UI - UI / 2) / STEP
    return error, abs(error) <= 1.0


def run_burst(loop, burst, timing, t_window=ACQUIRE_WINDOW):
    """Words up to t_window after the preamble's start; the pick error there, the time it was reached,
    and whether the burst was judged.

    Every word is judged against the eye centre at t_window, which the frequency offset moves by
    2 ps at most. A burst that ends outside one step counts as reached at t_window. A burst is judged
    only when words were stepped up to its judging time and gave a finite error, and one that is not
    judged is not acquired.
    """
    t_eval = burst.t_start + t_window
    history = [(loop.link.t_word, loop.out.phase_sel)]
    while loop.link.t_word + WORD_TIME <= t_eval:
        phase_sel = loop.step().phase_sel
        history.append((loop.link.t_word, phase_sel))

    centre = eye_centre(burst, timing(burst.vppd), t_eval)
    t_phase = loop.link.t_phase.tolist()
    verdicts = {phase_sel: pick_error(t_phase, phase_sel, centre) for phase_sel in {p for _, p in history}}
    error, within = verdicts[history[-1][1]]
    judged = len(history) > 1 and loop.link.t_word <= t_eval and math.isfinite(error)
    if not judged:
        return math.nan, False, t_window, False
    t_reached = t_window
    for t_end, phase_sel in reversed(history):
        if not verdicts[phase_sel][1]:
            break
        t_reached = max(0.0, t_end - burst.t_start)
    return error, within, (t_reached if within else t_window), True


def wait_idle(loop, extra_words):
    for _ in range(QUIET_WAIT_WORDS):
        if not loop.out.in_burst:
            break
        loop.step()
    for _ in range(extra_words):
        loop.step()


def next_start(loop, rng):
    """A start at a random point of the word after the current one."""
    return loop.link.t_word + WORD_TIME * (1 + rng.random())


def cut_bits(t_window=ACQUIRE_WINDOW):
    return int(math.ceil(t_window / UI)) + 1


def random_burst(rng, t_start, **options):
    vppd = math.exp(rng.uniform(*np.log(VPPD_RANGE)))
    return Burst(t_start=t_start, vppd=vppd, ppm=rng.uniform(-PPM_LIMIT, PPM_LIMIT), bits_sent=cut_bits(),
                 **options)


def calibrated_loop(params, logic_factory, seed, dac_live=False):
    """A loop after reset and calibration; with dac_live False the worst trimmed offset v_os is then held."""
    link = WordLink(params, (), seed, v_os=params.v_os, dac_live=True)
    loop = Loop(link, logic_factory())
    ready = loop.calibrate()
    link.dac_live = dac_live
    return loop, ready


def main_run(params, logic_factory, seed, bursts, timing):
    """Bursts of random phase, amplitude and frequency offset, from idle or straight after the last one.

    Errors and times are those of the judged bursts; acquired holds one entry for every burst run.
    """
    rng = np.random.default_rng(seed)
    loop, _ = calibrated_loop(params, logic_factory, seed + 1)
    errors, acquired, times = [], [], []
    judged = 0
    previous = None
    for _ in range(bursts):
        if previous is not None and rng.random() < 0.5:
            t_start = previous.t_end + rng.uniform(1, 7) * STEP
        else:
            wait_idle(loop, int(rng.integers(0, 4)))
            t_start = next_start(loop, rng)
        burst = random_burst(rng, t_start)
        loop.link.add(burst)
        error, within, t_reached, burst_judged = run_burst(loop, burst, timing)
        acquired.append(within)
        if burst_judged:
            judged += 1
            errors.append(error)
            times.append(t_reached)
        previous = burst
    return np.array(errors), np.array(acquired), np.array(times), judged, loop.link.word_index


def phase_sweep(params, logic_factory, seed, timing, phases=32, per_phase=4):
    """Low-jitter bursts (random jitter only) from idle at arrival phases across one UI; the worst phase's share."""
    rng = np.random.default_rng(seed)
    loop, _ = calibrated_loop(params, logic_factory, seed + 1)
    shares = []
    for index in range(phases):
        hits = 0
        for _ in range(per_phase):
            wait_idle(loop, 2)
            t_word = loop.link.t_word + WORD_TIME
            t_start = t_word + (index / phases + rng.integers(0, WORD_BITS)) * UI
            burst = random_burst(rng, t_start, t_dj_pp=0.0)
            loop.link.add(burst)
            hits += run_burst(loop, burst, timing)[1]
        shares.append(hits / per_phase)
    return min(shares), loop.link.word_index


def guard_sweep(params, logic_factory, seed, timing, per_shift=8, strong_bits=2000):
    """A 600 mVppd burst of strong_bits, then with no guard a 40 mVppd one 1 to 7 steps later; the worst shift's share."""
    rng = np.random.default_rng(seed)
    loop, _ = calibrated_loop(params, logic_factory, seed + 1)
    shares = []
    for shift in range(1, PHASES):
        hits = 0
        for _ in range(per_shift):
            wait_idle(loop, 2)
            strong = Burst(t_start=next_start(loop, rng), vppd=VPPD_RANGE[1], bits_sent=strong_bits,
                           ppm=rng.uniform(-PPM_LIMIT, PPM_LIMIT))
            weak = Burst(t_start=strong.t_end + shift * STEP, vppd=VPPD_RANGE[0], bits_sent=cut_bits(),
                         ppm=rng.uniform(-PPM_LIMIT, PPM_LIMIT))
            loop.link.add(strong)
            loop.link.add(weak)
            run_burst(loop, strong, timing, strong_bits * UI)
            hits += run_burst(loop, weak, timing)[1]
        shares.append(hits / per_shift)
    return min(shares), loop.link.word_index


def pick_spread(errors, bounds=PICK_BOUNDS):
    """Shares of bursts within each bound of the eye centre (steps), the 99.9th percentile of the distance and the worst."""
    distance = np.abs(np.asarray(errors, dtype=float))
    names = [f"pick_within_{bound:.1f}_pct".replace(".", "p") for bound in bounds]
    names += ["pick_error_p999_steps", "pick_error_worst_steps"]
    if len(distance) == 0:
        return dict.fromkeys(names, math.nan)
    values = [100.0 * float(np.mean(distance <= bound)) for bound in bounds]
    values += [float(np.quantile(distance, 0.999, method="higher")), float(distance.max())]
    return dict(zip(names, values))


def idle_sweep(params, logic_factory, seed, words=10000, sigmas=(0, 1, 2, 3, 4, 5)):
    """Idle words declared a burst with the residual offset held at 0 to 5 sigma of the noise, after a live calibration.

    Calibration starts 10 LSB off, so the search has work to do; it must reach ready with no cal_fail.
    """
    results = {}
    for sigma in sigmas:
        residual = sigma * params.v_noise_rms
        raw = params.replace(v_os=residual + 10 * params.dac_lsb)
        link = WordLink(raw, (), seed + sigma, dac_live=True)
        loop = Loop(link, logic_factory())
        completed = loop.calibrate() and not loop.out.cal_fail
        link.dac_live = False
        link.v_os = residual
        declared = sum(loop.step().in_burst for _ in range(words))
        results[sigma] = (declared, completed, link.word_index)
    return results


def acquisition(params, logic_factory, seed, bursts=10000, phases=32, per_phase=4, per_shift=8, idle_words=10000):
    """The model's acquisition figures from the worst trimmed offset params.v_os; NaN where no burst was judged."""
    timing = Timing(params)
    errors, acquired, times, judged, words = main_run(params, logic_factory, seed, bursts, timing)
    s1, words_s1 = phase_sweep(params, logic_factory, seed + 10, timing, phases, per_phase)
    s4, words_s4 = guard_sweep(params, logic_factory, seed + 20, timing, per_shift)
    idle = idle_sweep(params, logic_factory, seed + 30, idle_words)

    result = {
        "acquired_pct": 100.0 * acquired.mean(),
        "bursts": float(judged),
        "acquire_p999_ns": float(np.quantile(times, 0.999, method="higher")) * 1e9 if judged else math.nan,
        "acquire_mean_ns": float(np.mean(times)) * 1e9 if judged else math.nan,
        "pick_error_mean_steps": float(errors.mean()) if judged else math.nan,
        **pick_spread(errors),
        "pick_error_over_one_step_pct": 100.0 * float(np.mean(np.abs(errors) > 1.0)) if judged else math.nan,
        "phase_sweep_min_pct": 100.0 * s1,
        "no_guard_min_pct": 100.0 * s4,
        "idle_burst_words": float(max(declared for declared, _, _ in idle.values())),
        "idle_sar_completed": float(all(completed for _, completed, _ in idle.values())),
    }
    for sigma, (declared, completed, _) in idle.items():
        result[f"idle_burst_words_{sigma}sigma"] = float(declared)
        result[f"idle_sar_completed_{sigma}sigma"] = float(completed)
    idle_words = sum(count for _, _, count in idle.values())
    result["model_bits"] = float((words + words_s1 + words_s4 + idle_words) * WORD_BITS)
    return result


def payload_errors(params, seed, logic_factory=None, bits=20000, ppm=5.0, vppd=VPPD_RANGE[0]):
    """Errors in a PRBS31 payload after a full preamble, at a frequency offset, through the chosen phase."""
    if logic_factory is None:
        from snorx.logic import Logic as logic_factory
    rng = np.random.default_rng(seed)
    loop, _ = calibrated_loop(params, logic_factory, seed + 1)
    wait_idle(loop, 2)
    burst = Burst(t_start=next_start(loop, rng), vppd=vppd, payload_bits=bits, ppm=ppm)
    loop.link.add(burst)
    sent = burst.bits()
    delay = Timing(params)(vppd)
    t_phase = loop.link.t_phase
    errors = 0
    first_payload = burst.preamble_bits
    while loop.link.t_word < burst.t_end + delay + 2 * WORD_TIME:
        phase = data_phase(loop.out.phase_sel)
        t_word = loop.link.t_word
        loop.step()
        t_sample = t_word + np.arange(WORD_BITS) * UI + t_phase[phase] + loop.link.jitter
        index = np.floor((t_sample - burst.t_start - delay) / burst.ui).astype(int)
        payload = (index >= first_payload) & (index < len(sent))
        errors += int(np.count_nonzero(loop.link.decisions[payload, phase] != sent[index[payload]]))
    return errors
