import sys
from pathlib import Path

import numpy as np

from snorx.benches import devices, spice
from snorx.measure import raw
from snorx.model.logic import successive_approximation

ROOT = Path(__file__).resolve().parents[2]
CODES = 64
ZERO_CODE = 32

# code sweep
CODE_STEP = 0.05
CODE_HOLD = 0.05

# null loop
LOOP_GAIN = 1000
LOOP_LIMIT = 0.3
# 1 mV at the LA output is under 0.1 mV at the pads, and the loop leaves a tenth of that
NULL_RESIDUAL = 1e-3


class OffsetError(Exception):
    pass


def signed_steps(offsets):
    """Input-referred offset of each code less that of the code below it; a rising code must raise it."""
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) != CODES:
        raise OffsetError(f"{len(offsets)} codes measured, {CODES} expected")
    if not np.all(np.isfinite(offsets)):
        raise OffsetError("an offset is NaN or infinite")
    return np.diff(offsets)


def nonmonotonic_codes(steps):
    """Codes whose step from the code below is not positive."""
    steps = np.asarray(steps, dtype=float)
    if not np.all(np.isfinite(steps)):
        raise OffsetError("a step is NaN or infinite")
    return int(np.count_nonzero(steps <= 0))


def dac_figures(offsets):
    """Half the input-referred shift from the lowest to the highest code, the largest step's magnitude, the
    smallest and largest signed step and the count of codes that do not raise the offset."""
    steps = signed_steps(offsets)
    return (abs(offsets[-1] - offsets[0]) / 2, float(np.max(np.abs(steps))), float(steps.min()),
            float(steps.max()), nonmonotonic_codes(steps))


def code_levels(code, vdd):
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(6)]


def fixed_code(code, vdd):
    return [f"vc{bit} c{bit} 0 {level:g}" for bit, level in enumerate(code_levels(code, vdd))]


def swept_code(vdd):
    """Code bits that follow the voltage of vcode: each holds its level within CODE_HOLD of an integer and
    ramps to the next code's level in between."""
    lines = ["vcode code 0 dc 0"]
    for bit in range(6):
        points = []
        for code in range(CODES):
            level = f"{code_levels(code, vdd)[bit]:g}"
            points += [f"{code - CODE_HOLD:g}", level, f"{code + CODE_HOLD:g}", level]
        lines.append(f"bc{bit} c{bit} 0 v = pwl(v(code), {', '.join(points)})")
    return lines


def front_end(header, netlist, title, code_lines, null_loop=False):
    """The pads to the LA output, fed by the tia model's 50 ohm a side; with null_loop, a loop that vloop
    switches on drives the positive side until the LA output is zero."""
    if null_loop:
        drive = [
            "vinp tiap fb dc 0",
            f"bnull fb cm v = v(loop) * {LOOP_LIMIT:g} * tanh({LOOP_GAIN / LOOP_LIMIT:g} * (v(outn) - v(outp)))",
            "vloop loop 0 dc 0",
        ]
    else:
        drive = ["vinp tiap cm dc 0"]
    return [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "la.sp"}"',
        "",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "",
        "* tia model at its common mode",
        # only the positive side is driven, so the common mode moves by half the input (a few mV at the null)
        f"vcm cm vcc {-spice.TIA_CM_BELOW_VCC}",
        *drive,
        "vinn tian cm dc 0",
        "rtiap tiap padp 50",
        "rtian tian padn 50",
        "",
        "* front end",
        "xterm padp padn inp inn vcc 0 rx_term",
        "xla inp inn outp outn c0 c1 c2 c3 c4 c5 nbias vcc vdd 0 la",
        "xbias nbias vcc vdd 0 cml_bias",
        *code_lines,
    ]


SAVED = ("v(padp)", "v(padn)", "v(outp)", "v(outn)")
LOOP_SAVED = ("v(fb)", "v(cm)")

# bench nets on the ports of the judged blocks, as front_end places them
LA_NETS = {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", **{f"c{bit}": f"c{bit}" for bit in range(6)},
           "nbias": "nbias", "vcc": "vcc", "vdd": "vdd", "vss": "0"}
BIAS_NETS = {"nbias": "nbias", "vcc": "vcc", "vdd": "vdd", "vss": "0"}

# at slow with mismatch the first Newton attempt of each operating point meets a singular matrix before gmin
# stepping takes over, so 10 gohm is placed from every node to ground (it moves no offset by a microvolt)
SOLVER = [".option rshunt=1e10"]


def judged_devices(netlist):
    """Every MOS and npn device of the LA, its DAC and the bias, on the bench's nets."""
    la = devices.block_devices([netlist, ROOT / "spice" / "la.sp"], "la", LA_NETS, "xla")
    return la + devices.block_devices(netlist, "cml_bias", BIAS_NETS, "xbias")


def deck(header, netlist, vdd, name, judged=()):
    """Every code at zero input, then every code with the null loop closed, in one DC sweep of the code."""
    saved = list(dict.fromkeys(SAVED + LOOP_SAVED + tuple(devices.saved_vectors(judged))))
    lines = front_end(header, netlist, "snorx input-referred offset against dac code", swept_code(vdd), null_loop=True)
    lines += ["", *SOLVER, ".control", "set num_threads=1", "set filetype=binary"]
    lines += [f"save {' '.join(saved[index:index + 40])}" for index in range(0, len(saved), 40)]
    # the bits ramp over most of a code because a bit that jumps sends nearly every code back to a fresh
    # operating point (about 0.4 s, against 5 ms a sweep point). the stop lies past code 63 so rounding keeps it
    lines += [f"dc vcode 0 {CODES - 1 + CODE_STEP / 5:g} {CODE_STEP:g} vloop 0 1 1", f"write {name}.raw {' '.join(saved)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_points(vectors):
    """Vectors at the whole codes of the idle sweep and of the nulled sweep, each 0 to 63 in order."""
    if "v(v-sweep)" not in vectors:
        raise OffsetError("the sweep has no vector v(v-sweep)")
    v_code = np.asarray(vectors["v(v-sweep)"], dtype=float)
    if len(v_code) % 2:
        raise OffsetError(f"{len(v_code)} points do not split into the idle and the nulled sweep")
    halves = []
    for half in np.split(np.arange(len(v_code)), 2):
        whole = half[np.abs(v_code[half] - np.round(v_code[half])) < CODE_HOLD / 5]
        if not np.array_equal(np.round(v_code[whole]), np.arange(CODES)):
            raise OffsetError(f"the sweep does not hold each code from 0 to {CODES - 1} once")
        halves.append({name: np.asarray(vector, dtype=float)[whole] for name, vector in vectors.items()})
    return halves


def differential(vectors, positive, negative):
    try:
        return vectors[positive] - vectors[negative]
    except KeyError as missing:
        raise OffsetError(f"the sweep has no vector {missing}") from None


def idle_signs(idle):
    """Sign of the LA output at zero input for every code, as a sampler reads it at idle."""
    v_drive, v_out = differential(idle, "v(fb)", "v(cm)"), differential(idle, "v(outp)", "v(outn)")
    if not np.all(np.isfinite(v_out)) or not np.all(np.isfinite(v_drive)):
        raise OffsetError("the idle sweep holds NaN or infinite values")
    if np.max(np.abs(v_drive)) > 1e-9:
        raise OffsetError(f"the null loop drives {np.max(np.abs(v_drive)) * 1e3:.3f} mV in the idle sweep")
    return [int(value > 0) for value in v_out]


def null_offsets(nulled):
    """Input-referred offset of every code, the negative of the pad voltage that the loop holds."""
    v_pad, v_out = differential(nulled, "v(padp)", "v(padn)"), differential(nulled, "v(outp)", "v(outn)")
    if not np.all(np.isfinite(v_out)) or not np.all(np.isfinite(v_pad)):
        raise OffsetError("the nulled sweep holds NaN or infinite values")
    residual = np.abs(v_out)
    if residual.max() > NULL_RESIDUAL:
        code = int(np.argmax(residual))
        raise OffsetError(f"the loop leaves {residual[code] * 1e3:.1f} mV at the LA output at code {code}, "
                          "so it found no null")
    return -v_pad


def sweep_stress(vectors, judged, count):
    """Worst MOS terminal pair and worst npn Vce over every point of each of count nested sweeps."""
    if "v(v-sweep)" not in vectors:
        raise OffsetError("the sweep has no vector v(v-sweep)")
    if len(vectors["v(v-sweep)"]) % count:
        raise OffsetError(f"{len(vectors['v(v-sweep)'])} points do not split into {count} sweeps")
    pieces = {name: np.split(np.asarray(vector, dtype=float), count) for name, vector in vectors.items()}
    worst = []
    for k in range(count):
        found = devices.stresses(pieces["v(v-sweep)"][k], {name: parts[k] for name, parts in pieces.items()}, judged)
        worst.append((devices.worst(found, "mos"), devices.worst(found, "npn")))
    return worst


def worst_codes(stresses):
    """(stress, code) of the largest MOS terminal pair and of the largest npn Vce over all codes."""
    if len(stresses) != CODES:
        raise OffsetError(f"stress of {len(stresses)} codes, {CODES} expected")
    for code, pair in enumerate(stresses):
        for stress in pair:
            if not np.isfinite(stress.volts):
                raise OffsetError(f"the stress of {stress.device.name} at code {code} is not finite")
    mos = max(((stress[0], code) for code, stress in enumerate(stresses)), key=lambda item: item[0].volts)
    npn = max(((stress[1], code) for code, stress in enumerate(stresses)), key=lambda item: item[0].volts)
    return mos, npn


def measure_codes(folder, header, netlist, vdd, name="offset"):
    """Input-referred offset, idle output sign and worst device stress of every code.

    A code's stress is the larger of that at zero input, where calibration and idle tracking hold it, and
    that at its null."""
    judged = judged_devices(netlist)
    idle, nulled = code_points(spice.simulate(Path(folder), name, deck(header, netlist, vdd, name, judged)))
    stresses = [tuple(max(pair, key=lambda stress: stress.volts) for pair in zip(at_idle, at_null))
                for at_idle, at_null in zip(sweep_stress(idle, judged, CODES), sweep_stress(nulled, judged, CODES))]
    return null_offsets(nulled), idle_signs(idle), stresses


def split_sweeps(vectors, count):
    """Swept input, pad and output differential voltages of each of count nested sweeps."""
    try:
        v_swept = vectors["v(v-sweep)"]
        v_pad = vectors["v(padp)"] - vectors["v(padn)"]
        v_out = vectors["v(outp)"] - vectors["v(outn)"]
    except KeyError as missing:
        raise OffsetError(f"the sweep has no vector {missing}") from None
    if len(v_swept) % count:
        raise OffsetError(f"{len(v_swept)} points do not split into {count} sweeps")
    return [tuple(np.split(vector, count)[k] for vector in (v_swept, v_pad, v_out)) for k in range(count)]


def reads_high(v_swept, v_out):
    """Sign of the output at the sweep's zero-input point, as a sampler reads it at idle."""
    zero = np.nonzero(np.abs(v_swept) < 1e-9)[0]
    if len(zero) != 1:
        raise OffsetError("the sweep has no single point at zero input")
    return int(v_out[zero[0]] > 0)


def idle_deck(header, netlist, vdd, name, code):
    lines = front_end(header, netlist, f"snorx la output at idle, code {code}", fixed_code(code, vdd))
    lines += ["", *SOLVER, ".control", "set num_threads=1", "set filetype=binary"]
    lines += ["dc vinp 0 0.001 0.001", f"write {name}.raw {' '.join(SAVED)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def calibration_code(folder, header, netlist, vdd, name="trial"):
    """The logic's successive approximation, one DC operating point a trial code."""
    def sign_of_code(code):
        trial = f"{name}{code:02d}"
        v_swept, _, v_out = split_sweeps(spice.simulate(Path(folder), trial, idle_deck(header, netlist, vdd, trial, code)), 1)[0]
        return reads_high(v_swept, v_out)

    return successive_approximation(sign_of_code)


def run(folder, header, netlist, vdd):
    offsets, signs, stresses = measure_codes(folder, header, netlist, vdd)
    code, cal_fail = successive_approximation(lambda trial: signs[trial])
    dac_range, lsb, step_min, step_max, nonmonotonic = dac_figures(offsets)
    (mos, mos_code), (npn, npn_code) = worst_codes(stresses)
    print(f"raw_mv = {abs(offsets[ZERO_CODE]) * 1e3:.4f}")
    print(f"raw_signed_mv = {offsets[ZERO_CODE] * 1e3:.4f}")
    print(f"trimmed_mv = {abs(offsets[code]) * 1e3:.4f}")
    print(f"code = {code}")
    print(f"cal_fail = {int(cal_fail)}")
    print(f"dac_range_mv = {dac_range * 1e3:.3f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"step_min_mv = {step_min * 1e3:.4f}")
    print(f"step_max_mv = {step_max * 1e3:.4f}")
    print(f"nonmonotonic_codes = {nonmonotonic}")
    print(f"terminal_max_v = {mos.volts:.4f}")
    print(f"vce_max_v = {npn.volts:.4f}")
    print(f"terminal_max_v from {mos.device.name} ({mos.pair}) at code {mos_code}", file=sys.stderr)
    print(f"vce_max_v from {npn.device.name} at code {npn_code}", file=sys.stderr)


def main():
    return spice.run_bench(lambda folder, header, netlist, vdd, _: run(folder, header, netlist, vdd),
                           (OffsetError, devices.DevicesError, raw.RawError))


if __name__ == "__main__":
    sys.exit(main())
