import bisect
import dataclasses
import math
from dataclasses import dataclass

import numpy as np
from numba import njit

from snorx.measure import prbs
from snorx.model.front import PULSE_SPAN_UI, polyphase_table, pwd_table
from snorx.model.params import DAC_CODES, DAC_ZERO_CODE, PHASES, UI, WORD_BITS, check
from snorx.model.stages import la_delay, sampling_phases, small_signal_gain, stage_coefficients, thermal_lag

# simulation grid
POINTS_PER_UI = 16
# a 1010 preamble repeats every two bits
PERIOD = 2 * POINTS_PER_UI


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
        preamble = np.ones(self.preamble_bits, dtype=np.uint8)
        preamble[1::2] = 0
        if self.payload in ("ones", "zeros"):
            payload = np.full(self.payload_bits, int(self.payload == "ones"), dtype=np.uint8)
        else:
            order = {"prbs7": 7, "prbs31": 31}[self.payload]
            payload = prbs.prbs(order, self.payload_bits, self.seed) if self.payload_bits else np.zeros(0, np.uint8)
        return np.concatenate([preamble, payload])[:self.count]

    def symbols(self):
        bits = self.bits()
        return self.t_start + np.arange(len(bits)) * self.ui, self.vppd / 2 * (2.0 * bits - 1.0)

    def edges(self, pwd_ui):
        """Where a TIA whose ones last pwd_ui longer than its zeros moves each edge, and by how much the level steps.

        A rising edge moves pwd_ui / 2 earlier, and a falling edge's move is taken from its new place, so
        that both add S(t - t_edge + shift) - S(t - t_edge) with the one shift of pwd_ui / 2. The first and
        last edges step from and to the idle line's 0 V.
        """
        t_bits, levels = self.symbols()
        steps = np.diff(np.concatenate(([0.0], levels, [0.0])))
        times = np.append(t_bits, t_bits[-1] + self.ui) if len(t_bits) else np.zeros(0)
        edge = steps != 0
        times, steps = times[edge], steps[edge]
        times = np.where(steps > 0, times, times + pwd_ui / 2 * self.ui)
        return times, np.abs(steps)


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

def add_bits(v_in, k_base, dt, bit_time, bit_level, table, t_table, filled=None):
    """Add each bit's pulse to the grid from the row of the polyphase table nearest its phase; returns the
    number of points copied from a period earlier.

    v_in is known to hold zeros from index filled on (None when nothing is known).
    """
    n_bits = len(bit_time)
    first = np.empty(n_bits, dtype=np.int64)
    rows = np.empty(n_bits, dtype=np.int64)
    starts = np.empty(n_bits + 1, dtype=np.int64)
    stops = np.empty(n_bits + 1, dtype=np.int64)
    return pulse_sum(v_in, k_base, dt, bit_time, bit_level, table, t_table, len(v_in) if filled is None else filled,
                     first, rows, starts, stops)


@njit(error_model="numpy")
def pulse_sum(v_in, k_base, dt, bit_time, bit_level, table, t_table, filled, first, rows, starts, stops):
    """Each point of v_in plus the pulses that reach it, bit after bit, in the order of the bits; returns the
    number of points copied.

    A point whose bits all repeat those two bits earlier (level, row and first point PERIOD later) gets
    the same terms in the same order as the point PERIOD before it, so where the block also held equal
    values there it is copied rather than summed. The rest are summed pulse by pulse.
    """
    n_points = v_in.shape[0]
    n_rows = table.shape[0]
    n_taps = table.shape[1]
    n_bits = bit_time.shape[0]

    # first point and row of each bit: x = (t + t_table) / dt - k_base is taken with the reciprocal of dt,
    # so that every bit keeps the point and row that the model has always given it, and is rounded up; the
    # row rounds (first - x) * n_rows half to even. Both roundings truncate, which is exact and calls no libm.
    inverse = 1.0 / dt
    ordered = True
    for n in range(n_bits):
        x = (bit_time[n] + t_table) * inverse - k_base
        i_first = int(x)
        if i_first < x:
            i_first += 1
        y = (i_first - x) * n_rows
        row = int(y)
        fraction = y - row
        if fraction > 0.5 or (fraction == 0.5 and row % 2 == 1):
            row += 1
        # a bit just after a grid point rounds to the next row, which is row 0 one point earlier
        if row == n_rows:
            i_first -= 1
            row = 0
        first[n] = i_first
        rows[n] = row
        if n > 0 and i_first < first[n - 1]:
            ordered = False

    # spans of repeating bits: bit g0 and those before it end, and bit g1 - 1 starts, outside each span
    n_copies = 0
    capacity = starts.shape[0]
    g0 = -1
    for n in range(2, n_bits + 1):
        repeats = False
        if n < n_bits and ordered:
            repeats = ((bit_level[n] == bit_level[n - 2]) & (rows[n] == rows[n - 2])
                       & (first[n] - first[n - 2] == PERIOD))
        if repeats:
            if g0 < 0:
                g0 = n
            continue
        if g0 < 0:
            continue
        low = first[g0] + n_taps
        high = first[n - 2]
        g0 = -1
        if low < PERIOD:
            low = PERIOD
        if high > n_points:
            high = n_points
        # split where the block already held different values a period apart; a span left out of a full list
        # is summed instead
        compared = filled + PERIOD
        if compared > high:
            compared = high
        start = low
        for i in range(low, compared):
            if v_in[i] != v_in[i - PERIOD]:
                if i > start and n_copies < capacity:
                    starts[n_copies] = start
                    stops[n_copies] = i
                    n_copies += 1
                start = i + 1
        if high > start and n_copies < capacity:
            starts[n_copies] = start
            stops[n_copies] = high
            n_copies += 1

    # pulses outside the copies
    c = 0
    for n in range(n_bits):
        low = first[n] if first[n] > 0 else 0
        high = first[n] + n_taps
        if high > n_points:
            high = n_points
        if high <= low:
            continue
        pulse = table[rows[n]]
        level = bit_level[n]
        while c < n_copies and stops[c] <= low:
            c += 1
        position = low
        k = c
        while position < high:
            stop = starts[k] if k < n_copies and starts[k] < high else high
            # slices rather than offset indices, so the loop vectorises
            part = v_in[position:stop]
            taps = pulse[position - first[n]:stop - first[n]]
            for j in range(part.shape[0]):
                part[j] += level * taps[j]
            if stop == high:
                break
            if stops[k] > position:
                position = stops[k]
            k += 1

    # copies, in rising order so that each source is final
    copied = 0
    for k in range(n_copies):
        copied += stops[k] - starts[k]
        for i in range(starts[k], stops[k], PERIOD):
            count = stops[k] - i if stops[k] - i < PERIOD else PERIOD
            target = v_in[i:i + count]
            source = v_in[i - PERIOD:i - PERIOD + count]
            for j in range(count):
                target[j] = source[j]
    return copied


@njit(fastmath=True, error_model="numpy", inline="always")
def tanh(u):
    """tanh to 3e-13 with one division, where libm's costs three times as much.

    y = v p(v^2) / q(v^2) is the seventh convergent of Lambert's continued fraction at v = u/4, and the
    double-angle rule tanh 2v = 2 tanh v / (1 + tanh^2 v), taken twice, is folded into one quotient.
    """
    v = min(max(0.25 * u, -5.0), 5.0)
    t = v * v
    n = v * (135135.0 + t * (17325.0 + t * (378.0 + t)))
    q = 135135.0 + t * (62370.0 + t * (3150.0 + t * 28.0))
    c = q * q + n * n
    d = 2.0 * n * q
    return 2.0 * d * c / (c * c + d * d)


@njit(fastmath=True, error_model="numpy")
def run_la(v_in, v_out, i_first, i_stop, v_offset, b, a, v_sat, state, thermal, heat):
    """Each stage over the whole span: y = b0 x + z1 with z1 and z2 carried, then v_sat * tanh(y / v_sat).

    Stage by stage, and the limiter in its own loop over a slice, so that it vectorises and stays
    off the recursion's critical path. With a thermal term (thermal holds its amplitude, decay and
    the first stage's gain; heat holds the offset, then the pair's last shares, oldest first, over a
    lag of two points or more) the first stage runs in parts of half the lag, each limited after the
    next one's recursion so that the two overlap. Every offset then takes only shares already known,
    as snorx.model.stages.heated_stage has it.
    """
    x_in = v_in[i_first:i_stop]
    x = v_out[i_first:i_stop]
    n = x.shape[0]
    amplitude, decay = thermal[0], thermal[1]
    first = 0
    if amplitude != 0.0:
        b0 = b[0, 0]
        c1 = b[0, 1] - a[0, 1] * b0
        c2 = b[0, 2] - a[0, 2] * b0
        a1, a2 = a[0, 1], a[0, 2]
        z1, z2 = state[0, 0], state[0, 1]
        level = v_sat[0]
        scale = 1.0 / level
        # the share for the signal alone, tanh(a - b), from tanh a and tanh b by the subtraction rule
        rest = tanh(thermal[2] * v_offset * scale)
        offset = heat[0]
        lag = heat.shape[0] - 1
        part = lag // 2
        # element loops rather than slice assignment, which costs seconds of compile time
        shares = np.empty(n + lag)
        for j in range(lag):
            shares[j] = heat[1 + j]
        # one part past the end, where only the last part is limited
        pending = n
        for start in range(0, n + part, part):
            for i in range(start, min(start + part, n)):
                u = x_in[i] + v_offset + offset
                x[i] = b0 * u + z1
                z1, z2 = c1 * u - a1 * z1 + z2, c2 * u - a2 * z1
                offset += decay * (amplitude * shares[i] - offset)
            # the part before, whose limiter overlaps this part's recursion
            stop = min(pending + part, n)
            heated_limit(x[pending:stop], shares[lag + pending:lag + stop], level, rest)
            pending = start
        state[0, 0], state[0, 1] = z1, z2
        heat[0] = offset
        for j in range(lag):
            heat[1 + j] = shares[n + j]
        first = 1
    else:
        for i in range(n):
            x[i] = x_in[i] + v_offset

    for s in range(first, b.shape[0]):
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


@njit(fastmath=True, error_model="numpy")
def heated_limit(x, shares, v_sat, rest):
    """The limiter, and the pair's share of the tail for the signal alone, tanh(a - b) from tanh a and tanh b."""
    scale = 1.0 / v_sat
    for i in range(x.shape[0]):
        limited = tanh(x[i] * scale)
        x[i] = v_sat * limited
        shares[i] = (limited - rest) / (1.0 - limited * rest)


@njit(fastmath=True, error_model="numpy")
def limit(x, v_sat):
    scale = 1.0 / v_sat
    for i in range(x.shape[0]):
        x[i] = v_sat * tanh(x[i] * scale)


@njit
def draw(state):
    """splitmix64, one generator a tap so runs repeat whatever else draws numbers."""
    state[0] += np.uint64(0x9E3779B97F4A7C15)
    z = state[0]
    z = (z ^ (z >> np.uint64(30))) * np.uint64(0xBF58476D1CE4E5B9)
    z = (z ^ (z >> np.uint64(27))) * np.uint64(0x94D049BB133111EB)
    return z ^ (z >> np.uint64(31))


@njit
def uniform(state):
    return float(draw(state) >> np.uint64(11)) * 2.0 ** -53


@njit
def normal(state):
    """Marsaglia's polar method."""
    while True:
        u = 2.0 * uniform(state) - 1.0
        v = 2.0 * uniform(state) - 1.0
        s = u * u + v * v
        if 0.0 < s < 1.0:
            return u * math.sqrt(-2.0 * math.log(s) / s)


@njit(error_model="numpy")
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
    flags = 0
    previous = last_sample
    low = np.uint64(0)
    high = np.uint64(0)
    for m in range(n_ui):
        j = t_rj_rms * normal(random_state) + (0.5 * t_dj_pp if uniform(random_state) < 0.5 else -0.5 * t_dj_pp)
        jitter[m] = min(max(j, -t_jitter_limit), t_jitter_limit)
        # the samples first, held in the row of noise, and the draws of noise after them
        for k in range(n_phases):
            x = (t_first + m * ui + t_phase[k] + jitter[m]) / dt - k_base
            # floor by truncation, because a generic x86-64 has no rounding instruction and calls libm
            i = int(x)
            if i > x:
                i -= 1
            noise[m, k] = v_out[i] + (x - i) * (v_out[i + 1] - v_out[i])
        for k in range(n_phases):
            v = noise[m, k]
            n = v_noise_rms * normal(random_state) if abs(v) < reach else 0.0
            noise[m, k] = n
            decisions[m, k] = 1 if v + n > 0 else 0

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


@njit
def last_nonzero(v):
    for i in range(v.shape[0] - 1, -1, -1):
        if v[i] != 0.0:
            return i
    return -1


# word-rate link

class Tap:
    """One set of eight samplers on the link's LA output, with its own random state, jitter and decisions.

    decisions, jitter and noise are those of the latest word, and previous_last_row holds the decisions
    of the last UI of the word before it (rows holds that row, then decisions). own_jitter holds the rms
    and peak-to-peak jitter given to the tap, and t_rj_rms and t_dj_pp those in use, where one given as
    None follows the burst under way (or the corner), as tap 0's always does.
    """

    def __init__(self, seed, t_rj_rms=None, t_dj_pp=None):
        self.random_state = np.array([seed], dtype=np.uint64)
        self.own_jitter = (t_rj_rms, t_dj_pp)
        self.t_rj_rms = 0.0 if t_rj_rms is None else t_rj_rms
        self.t_dj_pp = 0.0 if t_dj_pp is None else t_dj_pp
        self.phase = 0
        self.rows = np.zeros((WORD_BITS + 1, PHASES), dtype=np.uint8)
        self.decisions = self.rows[1:]
        self.previous_last_row = self.rows[0]
        self.jitter = np.zeros(WORD_BITS)
        self.noise = np.zeros((WORD_BITS, PHASES))
        self.flags = 0
        self.data = 0

    @property
    def last_sample(self):
        return int(self.rows[WORD_BITS, PHASES - 1])


class WordLink:
    """The lane from TIA to flags and data, stepped one word (128 UI) at a time.

    The offset at the LA input is v_os + dac_lsb * (dac_code - 32); with dac_live False the code is
    ignored and v_os stays, as for a trimmed offset that the loop cannot see.

    The LA output feeds one or more taps (Tap), each a set of samplers with its own seed and jitter.
    Tap 0 is the link's own, seeded with seed, and decisions, jitter, noise, last_sample and
    random_state are its. add_tap adds another, and words steps all of them on one LA computation.
    """

    BLOCK_WORDS = 16
    HISTORY_UI = 8
    JITTER_LIMIT_UI = 2.0
    THERMAL_SETTLED = 1e-7

    def __init__(self, params, bursts=(), seed=0, v_os=None, dac_live=True, pwd_ui=0.0):
        check(params)
        self.params = params
        self.v_os = params.v_os if v_os is None else v_os
        self.dac_live = dac_live
        self.dt = UI / POINTS_PER_UI

        self.table, self.t_table = polyphase_table(params, self.dt)
        self.pwd_ui = pwd_ui
        if pwd_ui:
            self.pwd_table, self.t_pwd = pwd_table(params, self.dt, pwd_ui / 2 * UI)
            self.edge_cache = {}
        coefficients = [stage_coefficients(stage, self.dt) for stage in params.la_stages]
        self.b = np.array([b for b, _ in coefficients])
        self.a = np.array([a for _, a in coefficients])
        self.v_sat = np.array([stage.v_sat for stage in params.la_stages])
        self.state = np.zeros((len(params.la_stages), 2))
        self.thermal = np.zeros(3)
        self.heat = np.zeros(1 + thermal_lag(self.dt))
        if params.thermal_offset:
            self.thermal[:] = (params.thermal_offset, -math.expm1(-self.dt / params.thermal_tau),
                               params.la_stages[0].gain)
        self.t_la = la_delay(params)
        self.v_noise_out = params.v_noise_rms * small_signal_gain(params)
        self.t_phase = sampling_phases(params)
        self.t_jitter_limit = self.JITTER_LIMIT_UI * UI
        self.t_reach = (WORD_BITS + 1) * UI + float(self.t_phase.max()) + self.JITTER_LIMIT_UI * UI - self.t_la
        self.blind = blind_window(params, self.t_phase)

        self.word_index = 0
        self.last_offset = math.nan
        self.quiet_words = 0
        self.k_base = 0
        self.k_done = 0
        self.k_signal_end = 0
        self.v_in = np.zeros(0)
        self.v_out = np.zeros(0)

        self.taps = []
        self.add_tap(seed)
        own = self.taps[0]
        self.random_state, self.decisions, self.jitter, self.noise = (own.random_state, own.decisions, own.jitter,
                                                                      own.noise)

        self.bursts = []
        self.burst_starts = []
        self.burst_reaches = []
        self.burst_jitter = []
        self.symbol_cache = {}
        self.first_live = 0
        self.jitter_until = -math.inf
        for burst in bursts:
            self.add(burst)

    def add_tap(self, seed, t_rj_rms=None, t_dj_pp=None):
        """Add a tap with its own seed and jitter, a jitter left as None following the burst; returns its index.

        The new tap starts as the link's own would on a link that has not yet stepped.
        """
        self.taps.append(Tap(seed, t_rj_rms, t_dj_pp))
        self.jitter_until = -math.inf
        return len(self.taps) - 1

    @property
    def last_sample(self):
        return self.taps[0].last_sample

    def add(self, burst):
        """Schedule a burst; one that reaches the block already filled is added to it from the LA's progress on."""
        if self.bursts and burst.t_start < self.bursts[-1].t_start:
            raise ValueError("bursts must be added in order of start time")
        self.bursts.append(burst)
        self.burst_starts.append(burst.t_start)
        self.burst_reaches.append(burst.t_end + PULSE_SPAN_UI * UI)
        self.burst_jitter.append((self.params.t_rj_rms if burst.t_rj_rms is None else burst.t_rj_rms,
                                  self.params.t_dj_pp if burst.t_dj_pp is None else burst.t_dj_pp))
        self.jitter_until = -math.inf
        k_end = self.k_base + len(self.v_in)
        if burst.t_start + self.t_table < k_end * self.dt:
            t_bits, v_bits = self.symbol_cache.setdefault(len(self.bursts) - 1, burst.symbols())
            keep = t_bits + self.t_table < k_end * self.dt
            add_bits(self.v_in[self.k_done - self.k_base:], self.k_done, self.dt, t_bits[keep], v_bits[keep],
                     self.table, self.t_table, max(0, self.k_signal_end - self.k_done))
            if self.pwd_ui:
                t_edges, steps = self.edge_cache.setdefault(len(self.bursts) - 1, burst.edges(self.pwd_ui))
                keep = t_edges + self.t_pwd < k_end * self.dt
                add_bits(self.v_in[self.k_done - self.k_base:], self.k_done, self.dt, t_edges[keep], steps[keep],
                         self.pwd_table, self.t_pwd)
            self.k_signal_end = self.signal_end()

    def signal_end(self):
        """Grid index just past the last nonzero LA input of the block."""
        return self.k_base + last_nonzero(self.v_in) + 1

    @property
    def t_word(self):
        """Start of the next word, as a time at the samplers."""
        return self.word_index * WORD_BITS * UI

    def active_burst(self, t):
        """Index of the latest live burst started by t, or None once its pulses have passed."""
        index = bisect.bisect_right(self.burst_starts, t) - 1
        if index < self.first_live or t >= self.burst_reaches[index]:
            return None
        return index

    def follow_burst(self, t):
        """Give the taps that follow the burst its jitter at t, and note until when it holds."""
        index = self.active_burst(t)
        rj, dj = (self.params.t_rj_rms, self.params.t_dj_pp) if index is None else self.burst_jitter[index]
        for tap in self.taps:
            t_rj_rms, t_dj_pp = tap.own_jitter
            tap.t_rj_rms = rj if t_rj_rms is None else t_rj_rms
            tap.t_dj_pp = dj if t_dj_pp is None else t_dj_pp

        # until the next burst starts or this one's pulses have passed; adding a burst or dropping one
        # from the live ones starts over
        following = bisect.bisect_right(self.burst_starts, t)
        self.jitter_until = self.burst_starts[following] if following < len(self.burst_starts) else math.inf
        if index is not None:
            self.jitter_until = min(self.jitter_until, self.burst_reaches[index])

    def symbols_between(self, t_low, t_high):
        while self.first_live < len(self.bursts) and self.burst_reaches[self.first_live] < t_low - UI:
            self.symbol_cache.pop(self.first_live, None)
            self.first_live += 1
            self.jitter_until = -math.inf
        return self.live_between(self.symbol_cache, lambda burst: burst.symbols(), t_low, t_high)

    def edges_between(self, t_low, t_high):
        """Moved edges of the live bursts, as symbols_between gives their bits."""
        for index in [index for index in self.edge_cache if index < self.first_live]:
            del self.edge_cache[index]
        return self.live_between(self.edge_cache, lambda burst: burst.edges(self.pwd_ui), t_low, t_high)

    def live_between(self, cache, events, t_low, t_high):
        """Times and levels from events(burst) of the live bursts, from the pulse span before t_low to t_high."""
        times, levels = [], []
        for index in range(self.first_live, len(self.bursts)):
            burst = self.bursts[index]
            if burst.t_start > t_high:
                break
            if index not in cache:
                cache[index] = events(burst)
            t_events, v_events = cache[index]
            keep = slice(np.searchsorted(t_events, t_low - (PULSE_SPAN_UI + 4) * UI), np.searchsorted(t_events, t_high))
            times.append(t_events[keep])
            levels.append(v_events[keep])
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
        add_bits(v_in, k_base, self.dt, bit_time, bit_level, self.table, self.t_table, 0)
        if self.pwd_ui:
            edge_time, edge_step = self.edges_between(t_low - self.t_pwd, t_high - self.t_pwd)
            add_bits(v_in, k_base, self.dt, edge_time, edge_step, self.pwd_table, self.t_pwd)
        self.k_base, self.v_in, self.v_out = k_base, v_in, v_out
        self.k_signal_end = self.signal_end()

    def word(self, phase_sel, dac_code):
        """Advance one word; returns tap 0's flags and the 128 data bits of its selected phase.

        Any further taps advance too, on the phases that they were last given.
        """
        phase = DATA_PHASE.get(phase_sel)
        self.taps[0].phase = data_phase(phase_sel) if phase is None else phase
        self.advance(dac_code)
        return self.taps[0].flags, self.taps[0].data

    def words(self, phase_sels, dac_code):
        """Advance one word with a phase_sel for each tap; returns each tap's flags and data, in the order of taps."""
        if len(phase_sels) != len(self.taps):
            raise ValueError(f"{len(phase_sels)} phase selections given for {len(self.taps)} taps")
        for tap, phase_sel in zip(self.taps, phase_sels):
            phase = DATA_PHASE.get(phase_sel)
            tap.phase = data_phase(phase_sel) if phase is None else phase
        self.advance(dac_code)
        return [(tap.flags, tap.data) for tap in self.taps]

    def advance(self, dac_code):
        """The LA up to the last sample of the word, then every tap's samplers."""
        if not 0 <= dac_code < DAC_CODES:
            raise ValueError(f"dac_code {dac_code} lies outside 0..{DAC_CODES - 1}")

        # jitter of the burst under way
        t_first = self.word_index * WORD_BITS * UI
        if t_first >= self.jitter_until:
            self.follow_burst(t_first)

        # limiting amplifier up to the last sample of the word
        k_need = int(math.ceil((t_first + self.t_reach) / self.dt)) + 2
        k_base = self.k_base
        if k_need > k_base + len(self.v_out):
            self.refill(k_need)
            k_base = self.k_base
        offset = self.v_os + (self.params.dac_lsb * (dac_code - DAC_ZERO_CODE) if self.dac_live else 0.0)
        k_done = self.k_done
        i_first, i_stop = k_done - k_base, k_need - k_base
        if offset == self.last_offset and k_done >= self.k_signal_end:
            self.quiet_words += 1
        else:
            self.quiet_words = 0
        self.last_offset = offset

        # the LA has long settled two quiet words after the last pulse, so its output is held once its
        # thermal offset has also relaxed, to a level that moves the output by microvolts
        if self.quiet_words > 2 and abs(self.heat[0]) < self.THERMAL_SETTLED:
            self.v_out[i_first:i_stop] = self.v_out[i_first - 1]
        else:
            run_la(self.v_in, self.v_out, i_first, i_stop, offset, self.b, self.a, self.v_sat, self.state,
                   self.thermal, self.heat)
        self.k_done = k_need

        # samplers, each tap's last UI kept for the word after
        t_sampled = t_first - self.t_la
        for tap in self.taps:
            rows = tap.rows
            last_sample = int(rows[WORD_BITS, PHASES - 1])
            rows[0] = rows[WORD_BITS]
            flags, low, high, _ = decide_word(
                self.v_out, k_base, self.dt, t_sampled, UI, self.t_phase, tap.t_rj_rms, tap.t_dj_pp,
                self.t_jitter_limit, self.v_noise_out, self.blind, tap.phase, last_sample, tap.random_state,
                tap.jitter, tap.noise, tap.decisions)
            tap.flags, tap.data = flags, low | high << 64
        self.word_index += 1


def blind_window(params, t_phase):
    """blind[m, k]: flag k set in UI m, after the word's read, is lost to the clear that follows the read."""
    later = np.append(t_phase[1:], t_phase[0])
    t_set = np.arange(WORD_BITS)[:, None] * UI + later[None, :]
    return (t_set >= 0) & (t_set < params.t_flag_clr + params.t_blind)
