import math

import numpy as np

from snorx.model.link import Burst, WordLink, data_phase
from snorx.model.logic import PRBS_TAPS
from snorx.model.params import PHASES, STEP, UI, WORD_BITS
from snorx.model.stages import latency, referred_pulse

ACQUIRE_WINDOW = 400e-9
WORD_TIME = WORD_BITS * UI
VPPD_RANGE = (40e-3, 600e-3)
PPM_LIMIT = 5.0
PICK_BOUNDS = (0.8, 0.9, 1.0)
CALIBRATION_WORDS = 400
QUIET_WAIT_WORDS = 64


class Frame:
    """The received stream as the demultiplexer frames it, one sample a cycle of the selected clock.

    The link samples on the reference clock, so a move across the wrap from phase 7 to 0 takes one bit
    twice and a move from 0 to 7 skips one. The demultiplexer's clock follows the selected phase, so its
    stream holds every bit once and only its word boundary moves a bit. The frame drops the repeated sample
    and takes the skipped one, from phase 7 in the last UI of the word before, and delivers its words LAG
    bits behind the samplers, so that forward moves have bits in hand. On an idle line the lag returns to
    LAG, which moves the word boundary where no data is carried.
    """

    LAG = 8

    def __init__(self):
        self.pending = np.zeros(self.LAG, dtype=np.uint8)
        self.phase = None
        self.last_row = np.zeros(PHASES, dtype=np.uint8)
        self.wraps = 0

    def take(self, decisions, phase, idle=False):
        """The next 128 bits of the stream after a word of decisions (UI by sampler) taken with data phase `phase`."""
        move = 0 if self.phase is None else (phase - self.phase + PHASES // 2) % PHASES - PHASES // 2
        if self.phase is not None and self.phase + move >= PHASES:
            bits = decisions[1:, phase]
            self.wraps += 1
        elif self.phase is not None and self.phase + move < 0:
            bits = np.concatenate(([self.last_row[phase]], decisions[:, phase]))
            self.wraps += 1
        else:
            bits = decisions[:, phase]
        self.phase = phase
        self.last_row = decisions[-1].copy()

        pending = np.concatenate((self.pending, bits))
        if idle and len(pending) != WORD_BITS + self.LAG:
            pending = np.resize(pending, WORD_BITS + self.LAG)
        if len(pending) < WORD_BITS:
            raise ValueError(f"the frame ran {WORD_BITS - len(pending)} bits short after {self.wraps} wraps")
        self.pending = pending[WORD_BITS:]
        return pending[:WORD_BITS]


class Loop:
    """A logic reference on one set of samplers of the link (a tap), through its own demultiplexer frame, one
    clk_word cycle a word."""

    def __init__(self, link, logic, tap=0):
        self.link = link
        self.logic = logic
        self.tap = tap
        self.out = logic.output()
        self.frame = Frame()
        self.bits = None

    def step(self):
        """One word of the link, which has this loop's tap alone to step."""
        idle = self.link.active_burst(self.link.t_word) is None
        flags, _ = self.link.word(self.out.phase_sel, self.out.dac_code)
        return self.take(flags, idle)

    def take(self, flags, idle):
        """The logic's step on the word that the link has just sampled for this loop's tap."""
        decisions = self.link.taps[self.tap].decisions
        self.bits = self.frame.take(decisions, data_phase(self.out.phase_sel), idle)
        self.out = self.logic.step(flags, int(np.count_nonzero(self.bits)))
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
    link = loop.link
    history = [(link.t_word, loop.out.phase_sel)]
    while link.t_word + WORD_TIME <= t_eval:
        phase_sel = loop.step().phase_sel
        history.append((link.t_word, phase_sel))

    centre = eye_centre(burst, timing(burst.vppd), t_eval)
    t_phase = link.t_phase.tolist()
    verdicts = {phase_sel: pick_error(t_phase, phase_sel, centre) for phase_sel in {p for _, p in history}}
    error, within = verdicts[history[-1][1]]
    judged = len(history) > 1 and link.t_word <= t_eval and math.isfinite(error)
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


ALIGN_SEARCH = 64
ALIGN_BITS = 64
SLIP_REACH = 4


def prbs_mismatches(stream, first, taps=PRBS_TAPS[31]):
    """Mismatches of the self-synchronising check from stream index `first` on, as the logic's checker
    (snorx.model.logic.prbs_errors) counts them, on a stream that need not start at a word."""
    bits = np.asarray(stream, dtype=np.uint8)
    later = bits[first:]
    return np.count_nonzero(later ^ bits[first - taps[0]:len(bits) - taps[0]] ^ bits[first - taps[1]:len(bits) - taps[1]])


def align(stream, sent, guess, reach=ALIGN_SEARCH, span=ALIGN_BITS):
    """Stream index at which sent bit 0 lies, from the first `span` bits of `sent`, searched within `reach` of guess."""
    best = None
    for offset in range(guess - reach, guess + reach + 1):
        if offset < 0 or offset + span > len(stream):
            continue
        wrong = np.count_nonzero(stream[offset:offset + span] != sent[:span])
        if best is None or wrong < best[0]:
            best = (wrong, offset)
    if best is None or best[0] > span // 8:
        raise ValueError("the received stream holds no copy of the payload's first bits")
    return best[1]


def stream_check(stream, sent, offset, block=WORD_BITS, reach=SLIP_REACH):
    """Bit errors and slips of the stream against the sent bits from stream index `offset`.

    Block by block, the alignment that fits best within `reach` bits of the last one is taken; each move is
    a slip, and the bits of a block in which the alignment moved count as no errors, since a slip reads as
    errors only up to the move.
    """
    errors = slips = checked = 0
    for start in range(0, len(sent), block):
        part = sent[start:start + block]
        fits = []
        for move in range(-reach, reach + 1):
            index = offset + move + start
            if index < 0 or index + len(part) > len(stream):
                continue
            fits.append((np.count_nonzero(stream[index:index + len(part)] != part), abs(move), move))
        if not fits:
            raise ValueError("the received stream ends inside the payload")
        wrong, _, move = min(fits)
        if move:
            slips += abs(move)
            offset += move
        else:
            errors += wrong
        checked += len(part)
    return errors, slips, checked


def eye_start(loop, params, vppd, centre_steps, rng):
    """A start in the word after the next whose eye centre falls centre_steps from sampler 0's instant."""
    delay = Timing(params)(vppd)
    t_word = loop.link.t_word + WORD_TIME * (2 + int(rng.integers(0, 4)))
    target = (loop.link.t_phase[0] + centre_steps * STEP - delay - UI / 2) % UI
    return t_word + target


def payload_run(params, seed, logic_factory, bits, ppm, vppd=VPPD_RANGE[0], centre_steps=None):
    """A PRBS31 payload after a full preamble, at a frequency offset, through the demultiplexer's frame.

    Returns the logic's checker mismatches over the payload, the bit errors and slips against the sent bits,
    the bits compared and the phase wraps made during the burst.
    """
    rng = np.random.default_rng(seed)
    loop, _ = calibrated_loop(params, logic_factory, seed + 1)
    wait_idle(loop, 2)
    t_start = next_start(loop, rng) if centre_steps is None else eye_start(loop, params, vppd, centre_steps, rng)
    burst = Burst(t_start=t_start, vppd=vppd, payload_bits=bits, ppm=ppm, seed=seed)
    loop.link.add(burst)
    sent = burst.bits()
    delay = Timing(params)(vppd)

    # the stream from the word that takes the burst's first bit
    chunks, first_index = [], None
    wraps_before = loop.frame.wraps
    while loop.link.t_word < burst.t_end + delay + 2 * WORD_TIME:
        t_word = loop.link.t_word
        loop.step()
        if first_index is None and t_word + WORD_TIME > burst.t_start + delay:
            first_index = int(round((burst.t_start + delay - t_word) / UI)) + Frame.LAG
        if first_index is not None:
            chunks.append(loop.bits)
    stream = np.concatenate(chunks)

    payload = sent[burst.preamble_bits:]
    offset = align(stream, payload, first_index + burst.preamble_bits)
    errors, slips, checked = stream_check(stream, payload, offset)
    mismatches = prbs_mismatches(stream[:offset + len(payload)], offset + PRBS_TAPS[31][1])
    return {"check_errors": int(mismatches), "errors": errors, "slips": slips, "bits": checked,
            "wraps": loop.frame.wraps - wraps_before}


# eye centres 0.2 step above phase k at +5 ppm and 0.3 above it at -5 ppm, which the offset carries past the
# middle between two phases within 20,000 bits; from phases 0 and 7 that is a move across the wrap
PAYLOAD_STARTS = tuple((ppm, k + 0.2 if ppm > 0 else k + 0.3) for ppm in (5.0, -5.0) for k in range(PHASES))


def payload_errors(params, seed, logic_factory=None, bits=20000, starts=PAYLOAD_STARTS, vppd=VPPD_RANGE[0]):
    """Payload figures summed over start phases and both signs of the frequency offset."""
    if logic_factory is None:
        from snorx.model.logic import Logic as logic_factory
    total = dict.fromkeys(("check_errors", "errors", "slips", "bits", "wraps"), 0)
    for index, (ppm, centre) in enumerate(starts):
        result = payload_run(params, seed + 10 * index, logic_factory, bits, ppm, vppd, centre)
        for name in total:
            total[name] += result[name]
    return total
