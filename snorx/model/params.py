import dataclasses
import math
from dataclasses import dataclass

import numpy as np

UI = 1 / 10.3125e9
STEP = UI / 8
PHASES = 8
WORD_BITS = 128
DAC_ZERO_CODE = 32
DAC_CODES = 64
# a thermal loop any stronger would slow the settling that the link and the fixed-point solution allow for
THERMAL_LOOP_LIMIT = 0.5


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

    # first-stage thermal offset, input-referred: it relaxes with thermal_tau toward thermal_offset times the
    # pair's share of the tail (snorx.model.stages.heated_stage); zero leaves it out
    thermal_offset: float = 0.0
    thermal_tau: float = 0.0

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


def thermal_loop_gain(params):
    """Gain around the first stage's thermal loop at balance: offset, small-signal gain, power imbalance."""
    first = params.la_stages[0]
    return abs(params.thermal_offset) * first.gain / first.v_sat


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
    if not (math.isfinite(params.thermal_offset) and math.isfinite(params.thermal_tau)) or params.thermal_tau < 0:
        problems.append("the thermal offset needs a finite amplitude and a finite time constant not below zero")
    elif params.thermal_offset and not params.thermal_tau > 0:
        problems.append("a thermal offset needs a time constant above zero")
    elif params.thermal_offset and not problems and thermal_loop_gain(params) >= THERMAL_LOOP_LIMIT:
        problems.append(f"the first stage's thermal loop gain of {thermal_loop_gain(params):.3g} must stay under "
                        f"{THERMAL_LOOP_LIMIT:g}")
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
