from functools import lru_cache
from operator import add

PHASES = 8
WORD_BITS = 128
WORD_MASK = (1 << WORD_BITS) - 1
ALL_FLAGS = (1 << PHASES) - 1

# register map
REG_CONTROL = 0
REG_STATUS = 1
REG_CODES = 2
REG_ERRORS = 3
REG_THRESHOLDS = 4
REG_OVERRIDE = 5

# reset values of the thresholds
HOLD_WORDS = 4
QUIET_WORDS = 8
TIMEOUT_WORDS = 16

DETECT_WORDS = 4
# the window's counts, in phase_pick's three bits
COUNT_MAX = 7
LATE_WORDS = 8
LATE_SPAN = 6
ONE_SIDED = 16
CLUSTER_SPAN = 5
CAL_SETTLE = 2
CAL_GUARD = 6
DAC_ZERO = 32
DAC_MAX = 63
ERROR_COUNT_MAX = 0xFFFF

IDLE, SEARCH, WALK, LOCKED, HOLD = range(5)


def nonnegative(a, b):
    """Sign test of a + b/sqrt(2) >= 0 in integers, exact because sqrt(2) is irrational."""
    if a >= 0 and b >= 0:
        return True
    if a <= 0 and b <= 0:
        return False
    if a > 0:
        return 2 * a * a > b * b
    return b * b > 2 * a * a


def edge_side(counts, axis):
    """True when the edge vector lies on or anticlockwise of the direction of flag `axis`."""
    n = lambda k: counts[(axis + k) % PHASES]
    a = n(2) - n(6)
    b = n(1) + n(3) - n(5) - n(7)
    return nonnegative(a, b)


def pick_phase_code(counts):
    """round(c + 4) mod 8, ties up, with c the circular centroid of k + 1/2 weighted by counts[k] (0 to 16).

    The centre lies in sector m, between the directions of flags m - 1 (included) and m, so the
    pick is m + 4. None when the flagged edges have no circular centre.
    """
    return _pick(tuple(counts))


@lru_cache(maxsize=4096)
def _pick(counts):
    if len(counts) != PHASES or any(not 0 <= n <= COUNT_MAX for n in counts):
        raise ValueError(f"flag counts {counts} are not eight counts of 0 to {COUNT_MAX}")
    sides = [edge_side(counts, axis) for axis in range(PHASES)]
    for m in range(PHASES):
        if sides[m - 1] and not sides[m]:
            return (m + 4) % PHASES
    return None


def flag_counts(*words):
    return tuple(sum((word >> k) & 1 for word in words) for k in range(PHASES))


@lru_cache(maxsize=1 << 16)
def pick_window(words):
    return pick_phase_code(flag_counts(*words))


def is_cluster(flags, holes=1):
    """One to five adjacent flagged phases, circularly, with at most `holes` unflagged phases inside."""
    for start in range(PHASES):
        if not (flags >> start) & 1:
            continue
        window = 0
        for k in range(CLUSTER_SPAN):
            window |= ((flags >> ((start + k) % PHASES)) & 1) << k
        outside = flags & ~sum(1 << ((start + k) % PHASES) for k in range(CLUSTER_SPAN))
        if outside & ALL_FLAGS:
            continue
        span = window.bit_length()
        if span - bin(window).count("1") <= holes:
            return True
    return False


def centre_away(counts, phase):
    """True when the centroid c implies a phase c + 4 one step or more from `phase`.

    The test is the sign of the edge vector against the directions of positions phase - 5 and
    phase - 3, whose sines reduce to a + b(1 + sqrt(2)), that is (a + b) + 2b/sqrt(2).
    """
    return _away(tuple(counts), phase % PHASES)


@lru_cache(maxsize=4096)
def _away(counts, phase):
    def side(position):
        n = lambda k: counts[(position + k) % PHASES]
        a = n(0) + n(3) - n(4) - n(7)
        b = n(1) + n(2) - n(5) - n(6)
        return a, b

    a_low, b_low = side(phase - 5)
    a_high, b_high = side(phase - 3)
    above_low = nonnegative(a_low + b_low, 2 * b_low) and (a_low, b_low) != (0, 0)
    below_high = not nonnegative(a_high + b_high, 2 * b_high)
    return not (above_low and below_high)


@lru_cache(maxsize=1 << 16)
def window_away(words, phase):
    return centre_away(flag_counts(*words), phase)


def late_pick(counts):
    """a + 5 + floor(S1/S0) from the cluster's first flag a, S0 and S1 summed over the six positions from a.

    The linear centroid is a + 1/2 + S1/S0, so this is round(c + 4) with ties up as in the first pick; it
    equals the first pick's circular centroid for clusters up to three wide and lies within one step of it.
    a is a set count whose two predecessors are clear; None unless exactly one phase qualifies, because a
    wider spread of edges has no centre to follow. The two clear predecessors bound the cluster to six
    positions.
    """
    if len(counts) != PHASES or any(not 0 <= n <= LATE_WORDS for n in counts):
        raise ValueError(f"flag counts {counts} are not eight counts of 0 to {LATE_WORDS}")
    starts = [a for a in range(PHASES) if counts[a] and not counts[a - 1] and not counts[a - 2]]
    if len(starts) != 1:
        return None
    a = starts[0]
    s0 = sum(counts[(a + j) % PHASES] for j in range(LATE_SPAN))
    s1 = sum(j * counts[(a + j) % PHASES] for j in range(LATE_SPAN))
    quotient = sum(1 for k in range(1, LATE_SPAN) if s1 >= k * s0)
    return (a + 5 + quotient) % PHASES


WORD_PICK = [pick_phase_code(flag_counts(flags)) if flags else None for flags in range(1 << PHASES)]
# some flag set and some clear, with a centre, which flags 0 and 4 alone lack; 36 ps of dual-Dirac jitter and
# the split of a weak burst's rising and falling edges by the trimmed offset spread its edges over seven phases
CENTRED = [0 < flags < ALL_FLAGS and WORD_PICK[flags] is not None for flags in range(1 << PHASES)]
# a word whose data sit at one level counts toward a run only as a narrow cluster, because idle noise leaves
# the data at one level and its scattered flags would otherwise build runs
CLUSTER = [is_cluster(flags) for flags in range(1 << PHASES)]


def on_edge(flags, phase):
    """True when three or more adjacent flags with no gap lie opposite `phase`, within one step.

    A sampler on the edges of a weak burst reads the offset rather than the data, so its word sits
    at one level although the line is busy.
    """
    return EDGE_WIDE[flags] and WORD_PICK[flags] is not None and (WORD_PICK[flags] - phase) % PHASES in (3, 4, 5)


def rises(flags):
    return sum(1 for k in range(PHASES) if (flags >> k) & 1 and not (flags >> (k - 1) % PHASES) & 1)


EDGE_WIDE = [CENTRED[flags] and flags.bit_count() >= 3 and rises(flags) == 1 for flags in range(1 << PHASES)]


def walk(position, target):
    """Next half-step position toward phase `target`: {j}, {j, j+1}, {j+1, j+2}, ..., {t}."""
    remaining = (2 * target - position) % (2 * PHASES)
    if remaining == 0:
        return position
    up = remaining <= PHASES
    if position % 2 == 0:
        step = 1 if up else -1
    elif remaining in (1, 2 * PHASES - 1):
        return 2 * target
    else:
        step = 2 if up else -2
    return (position + step) % (2 * PHASES)


def phase_select(position):
    low = position >> 1
    select = 1 << low
    if position & 1:
        select |= 1 << ((low + 1) % PHASES)
    return select


# lookup tables of the step, by half-step position, walk target and flag word
WALKS = [[walk(position, target) for target in range(PHASES)] for position in range(2 * PHASES)]
PHASE_SELECTS = [phase_select(position) for position in range(2 * PHASES)]
FLAG_BITS = [tuple((flags >> k) & 1 for k in range(PHASES)) for flags in range(1 << PHASES)]
NEAR_STEPS = (0, 1, PHASES - 1)


def successive_approximation(sign_of_code):
    """Offset search from code 32 down to bit 0, a trial bit cleared when the output reads high."""
    code = DAC_ZERO
    for bit in range(5, -1, -1):
        if sign_of_code(code):
            code &= ~(1 << bit)
        if bit > 0:
            code |= 1 << (bit - 1)
    return code, code in (0, DAC_MAX)


# the two earlier bits that each bit is checked against, by PRBS order
PRBS_TAPS = {7: (6, 7), 31: (28, 31)}


def prbs_errors(word, history, order):
    """Mismatches of a self-synchronising check over one word, history holding the previous 31 bits."""
    taps = PRBS_TAPS[order]
    stream = (word << 31) | history
    check = stream ^ (stream << taps[0]) ^ (stream << taps[1])
    return ((check >> 31) & WORD_MASK).bit_count()


class Output:
    __slots__ = ("phase_sel", "dac_code", "ready", "cal_fail", "search_timeout", "in_burst", "locked",
                 "target", "good_code", "word_errors", "error_count")

    def __getitem__(self, name):
        return getattr(self, name)

    def as_dict(self):
        return {name: getattr(self, name) for name in self.__slots__}


class Logic:
    def __init__(self):
        # synchroniser and word capture
        self.sync1 = 0
        self.sync2 = 0
        self.ones_q = 0
        self.data_q = 0

        # burst detector
        self.run = 0
        self.anchor = 0
        self.quiet = 0
        self.in_burst = False
        self.window = (0, 0, 0)

        # edge search and walk
        self.state = IDLE
        self.target = 0
        self.words = 0
        self.timeout = False
        self.restart = False
        self.agree = False
        self.position = 0

        # late look
        self.age = 0
        self.late_counts = (0,) * PHASES

        # offset calibration
        self.active = False
        self.count = 0
        self.bit = 5
        self.trial = DAC_ZERO
        self.good = DAC_ZERO
        self.decision = False
        self.up = True
        self.ready = False
        self.cal_fail = False
        self.dac = DAC_ZERO

        # prbs checker
        self.history = 0
        self.word_errors = 0
        self.error_count = 0

        # registers
        self.prbs31 = False
        self.track_enable = True
        self.hold_words = HOLD_WORDS
        self.quiet_words = QUIET_WORDS
        self.timeout_words = TIMEOUT_WORDS
        self.force_phase_enable = False
        self.force_phase = 0
        self.force_dac_enable = False
        self.force_dac = DAC_ZERO

        self._write = None

    def write(self, address, value):
        """Register write, taken at the next step's clock edge."""
        self._write = (address, value)

    def read(self, address):
        if address == REG_CONTROL:
            return int(self.prbs31) | int(self.track_enable) << 3
        if address == REG_STATUS:
            return (int(self.ready) | int(self.cal_fail) << 1 | int(self.timeout) << 2
                    | int(self.in_burst) << 3 | int(self.state == LOCKED) << 4)
        if address == REG_CODES:
            return self.dac | self.good << 8 | self.target << 16 | phase_select(self.position) << 24
        if address == REG_ERRORS:
            return self.error_count | self.word_errors << 16
        if address == REG_THRESHOLDS:
            return self.hold_words | self.quiet_words << 4 | self.timeout_words << 8
        if address == REG_OVERRIDE:
            return (int(self.force_phase_enable) | self.force_phase << 4
                    | int(self.force_dac_enable) << 8 | self.force_dac << 16)
        return 0

    def step(self, flags, ones, data=None):
        """One rising clk_word edge: flags as they stand at the edge, ones of the word captured at it.

        data (the captured 128-bit word) steps the PRBS checker; without it the checker holds.
        """
        write = self._write
        recalibrate = clear_errors = False
        if write is not None:
            self._write = None
            if write[0] == REG_CONTROL:
                recalibrate = bool(write[1] & 2)
                clear_errors = bool(write[1] & 4)

        # burst detector; an idle line's data sits at one level, a burst's does not
        s = self.sync2
        ones_q = self.ones_q
        one_sided = ones_q <= ONE_SIDED or ones_q >= WORD_BITS - ONE_SIDED
        valid = CLUSTER[s] if one_sided else CENTRED[s]
        run, anchor = self.run, self.anchor
        if not valid:
            run = 0
        else:
            word_pick = WORD_PICK[s]
            if run == 0 or (word_pick - anchor) % PHASES not in NEAR_STEPS:
                run, anchor = 1, word_pick
            else:
                run = run + 1 if run < 7 else 7
        if s == 0 or s == ALL_FLAGS or one_sided:
            quiet = self.quiet + 1 if self.quiet < 15 else 15
        else:
            quiet = 0
        was_in_burst = self.in_burst
        if was_in_burst:
            in_burst = quiet < self.quiet_words
        else:
            # a full run keeps idle noise near the data sampler from starting a burst
            in_burst = (valid and run >= self.hold_words
                        and (not one_sided or (run == 7 and on_edge(s, self.position >> 1))))
        window = (s,) + self.window

        # edge search; a word with no flag is a run of identical bits and changes nothing
        state, target, words, timeout = self.state, self.target, self.words, self.timeout
        restart, agree, arm = False, False, False
        walk_target = self.force_phase if self.force_phase_enable else self.target
        if state == IDLE:
            if in_burst and not was_in_burst:
                timeout, arm = False, True
                window_pick = pick_window(window)
                if window_pick is not None:
                    state, target = WALK, window_pick
                else:
                    state, words = SEARCH, 0
        elif state == SEARCH:
            if not in_burst:
                state = IDLE
            else:
                words = self.words + 1 if self.words < 63 else 63
                window_pick = pick_window(window) if words >= DETECT_WORDS else None
                if window_pick is not None:
                    state, target = WALK, window_pick
                elif words >= self.timeout_words:
                    state, timeout = HOLD, True
        elif state == WALK:
            if self.position == 2 * walk_target:
                state = LOCKED if in_burst else IDLE
        elif not in_burst:
            state = IDLE
        elif s == 0:
            restart, agree = self.restart, self.agree
        elif not CENTRED[s] or pick_window(window) is None:
            # edges over all eight phases, or two groups opposite, as in a payload with heavy jitter, give no
            # centre to follow
            pass
        elif window_away(window, self.target):
            # a centre that has moved must show in two flagged words running before the search restarts
            if self.restart:
                state, words, timeout, arm = SEARCH, 0, False, True
            else:
                restart = True
        elif state == HOLD:
            # after a time-out, a centre that agrees with the held phase for two words locks it
            if self.agree:
                state, timeout, arm = LOCKED, False, True
            else:
                agree = True

        # late look: every LATE_WORDS words through the burst, the flag counts of the last LATE_WORDS words
        # pick again, and a pick one step from the held phase walks there
        age = self.age
        if not in_burst:
            age, late_counts = 0, (0,) * PHASES
        elif arm:
            age, late_counts = 1, FLAG_BITS[s]
        elif age == 0:
            late_counts = self.late_counts
        elif age == LATE_WORDS:
            late = late_pick(self.late_counts)
            if (self.state == LOCKED and state == LOCKED and late is not None
                    and (late - self.target) % PHASES in (1, PHASES - 1)):
                state, target = WALK, late
            age, late_counts = 1, FLAG_BITS[s]
        else:
            age, late_counts = age + 1, tuple(map(add, self.late_counts, FLAG_BITS[s]))

        position = WALKS[self.position][walk_target]

        # offset calibration
        hold = in_burst or self.force_dac_enable
        enabled = not self.ready or self.track_enable
        active, count, bit, trial, good = self.active, self.count, self.bit, self.trial, self.good
        decision, up, ready, cal_fail = self.decision, self.up, self.ready, self.cal_fail
        if recalibrate:
            active, count, bit, trial, good = False, 0, 5, DAC_ZERO, DAC_ZERO
            up, ready, cal_fail = True, False, False
        elif hold or not enabled:
            active, count = False, 0
        elif not active:
            active, count = True, 0
        else:
            count = self.count + 1
            if self.count == CAL_SETTLE:
                decision = ones_q > WORD_BITS // 2
            if self.count == CAL_SETTLE + CAL_GUARD:
                count = 0
                if not self.ready:
                    code = self.trial & ~(1 << self.bit) if self.decision else self.trial
                    if self.bit > 0:
                        code |= 1 << (self.bit - 1)
                        bit, trial, good = self.bit - 1, code, code
                    else:
                        good, ready, cal_fail, up = code, True, code in (0, DAC_MAX), True
                        trial = min(code + 1, DAC_MAX)
                else:
                    if self.up and not self.decision and self.good < DAC_MAX:
                        good = self.good + 1
                    elif not self.up and self.decision and self.good > 0:
                        good = self.good - 1
                    up = not self.up
                    trial = min(good + 1, DAC_MAX) if up else good
        if self.force_dac_enable:
            dac = self.force_dac
        elif active and count <= CAL_SETTLE:
            dac = trial
        else:
            dac = good

        # prbs checker
        if data is not None:
            word_errors = prbs_errors(self.data_q, self.history, 31 if self.prbs31 else 7)
            self.error_count = min(self.error_count + word_errors, ERROR_COUNT_MAX)
            self.word_errors = word_errors
            self.history = self.data_q >> (WORD_BITS - 31)
        if clear_errors:
            self.error_count = 0

        # registers
        if write is not None:
            address, value = write
            if address == REG_CONTROL:
                self.prbs31 = bool(value & 1)
                self.track_enable = bool(value & 8)
            elif address == REG_THRESHOLDS:
                self.hold_words = value & 7
                self.quiet_words = (value >> 4) & 15
                self.timeout_words = (value >> 8) & 63
            elif address == REG_OVERRIDE:
                self.force_phase_enable = bool(value & 1)
                self.force_phase = (value >> 4) & 7
                self.force_dac_enable = bool(value & 0x100)
                self.force_dac = (value >> 16) & 63

        # commit
        self.sync2, self.sync1 = self.sync1, flags & ALL_FLAGS
        self.ones_q = ones
        if data is not None:
            self.data_q = data & WORD_MASK
        self.run, self.anchor, self.quiet, self.in_burst = run, anchor, quiet, in_burst
        self.window = window[:3]
        self.state, self.target, self.words, self.timeout = state, target, words, timeout
        self.restart, self.agree = restart, agree
        self.position = position
        self.age, self.late_counts = age, late_counts
        self.active, self.count, self.bit, self.trial, self.good = active, count, bit, trial, good
        self.decision, self.up, self.ready, self.cal_fail, self.dac = decision, up, ready, cal_fail, dac
        return self.output()

    def output(self):
        out = Output()
        out.phase_sel = PHASE_SELECTS[self.position]
        out.dac_code = self.dac
        out.ready = self.ready
        out.cal_fail = self.cal_fail
        out.search_timeout = self.timeout
        out.in_burst = self.in_burst
        out.locked = self.state == LOCKED
        out.target = self.target
        out.good_code = self.good
        out.word_errors = self.word_errors
        out.error_count = self.error_count
        return out
