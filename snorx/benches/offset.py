import sys
from pathlib import Path

import numpy as np

from snorx.benches import spice
from snorx.measure import raw
from snorx.model.logic import successive_approximation

ROOT = Path(__file__).resolve().parents[2]
CODES = 64
ZERO_CODE = 32

# open-circuit differential sweeps of the tia source, twice the swing at the pads
COARSE_HALF_RANGE = 0.3
COARSE_STEP = 0.01
STEP = 0.004
MARGIN = 0.032


class OffsetError(Exception):
    pass


def null_input(v_in, v_out):
    """Input at which v_out crosses zero, interpolated; v_in must rise and v_out cross exactly once."""
    v_in, v_out = np.asarray(v_in, dtype=float), np.asarray(v_out, dtype=float)
    if len(v_in) != len(v_out) or len(v_in) < 2:
        raise OffsetError(f"a sweep of {len(v_in)} inputs and {len(v_out)} outputs")
    if not np.all(np.isfinite(v_in)) or not np.all(np.isfinite(v_out)):
        raise OffsetError("the sweep holds NaN or infinite values")
    if np.any(np.diff(v_in) <= 0):
        raise OffsetError("the swept input does not rise")

    positive = v_out > 0
    changes = np.nonzero(positive[:-1] != positive[1:])[0]
    if len(changes) == 0:
        raise OffsetError(f"the output keeps one sign from {v_in[0]:g} to {v_in[-1]:g} V, so the search cannot bracket the offset")
    if len(changes) > 1:
        raise OffsetError(f"the output changes sign {len(changes)} times, so the offset is not unique")
    k = changes[0]
    return float(v_in[k] - v_out[k] * (v_in[k + 1] - v_in[k]) / (v_out[k + 1] - v_out[k]))


def input_offset(v_source, v_pad, v_out):
    """Pad differential voltage that nulls the output; its negative is the input-referred offset."""
    source_null = null_input(v_source, v_out)
    return -float(np.interp(source_null, v_source, v_pad))


def dac_figures(offsets):
    """Half the input-referred shift from the lowest to the highest code, and the largest step."""
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) != CODES:
        raise OffsetError(f"{len(offsets)} codes measured, {CODES} expected")
    return abs(offsets[-1] - offsets[0]) / 2, float(np.max(np.abs(np.diff(offsets))))


def code_levels(code, vdd):
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(6)]


def front_end(header, netlist, title, code, vdd):
    """The pads to the LA output at one dac code, fed by the tia model's 50 ohm a side."""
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
        # only the positive side is swept, so the common mode moves by half the input (a few mV at the null)
        f"vcm cm vcc {-spice.TIA_CM_BELOW_VCC}",
        "vinp tiap cm dc 0",
        "vinn tian cm dc 0",
        "rtiap tiap padp 50",
        "rtian tian padn 50",
        "",
        "* front end",
        "xterm padp padn inp inn vcc 0 rx_term",
        "xla inp inn outp outn c0 c1 c2 c3 c4 c5 nbias vcc vdd 0 la",
        "xbias nbias vcc vdd 0 cml_bias",
        *(f"vc{bit} c{bit} 0 {level:g}" for bit, level in enumerate(code_levels(code, vdd))),
    ]


SAVED = "v(padp) v(padn) v(outp) v(outn)"

# at slow with mismatch the first Newton attempt of each operating point meets a singular matrix before gmin
# stepping takes over, so 10 gohm is placed from every node to ground (it moves no offset by a microvolt)
SOLVER = [".option rshunt=1e10"]


def window_lines():
    """Next window from the null just found: zero input, the null and a margin, on the step grid."""
    low = f"vnull - {MARGIN:g}"
    high = f"vnull + {MARGIN:g}"
    return [
        "let vd = v(outp) - v(outn)",
        "meas dc vnull when vd=0",
        f"let lo = floor(({low} - abs({low})) / 2 / {STEP:g}) * {STEP:g}",
        f"let hi = ceil(({high} + abs({high})) / 2 / {STEP:g}) * {STEP:g}",
        "set lo = $&lo",
        "set hi = $&hi",
    ]


def pair_lines(code, vdd, name):
    # bit 0 is the outer sweep, so the second code of a pair needs no new operating point
    lines = [f"alter vc{bit} dc={level:g}" for bit, level in enumerate(code_levels(code, vdd)) if bit > 0]
    return lines + [
        f"dc vinp $lo $hi {STEP:g} vc0 0 {vdd:g} {vdd:g}",
        f"write {name}_c{code:02d}.raw {SAVED}",
    ] + window_lines()


def deck(header, netlist, vdd, name):
    """Code 32 over the whole range, then every pair of codes up and down from it in a window that follows the null."""
    lines = front_end(header, netlist, "snorx input-referred offset against dac code", ZERO_CODE, vdd)
    lines += ["", *SOLVER, ".control", "set num_threads=1", "set filetype=binary"]
    lines += [f"dc vinp {-COARSE_HALF_RANGE:g} {COARSE_HALF_RANGE:g} {COARSE_STEP:g}", f"write {name}.raw {SAVED}"]
    lines += window_lines()
    lines += ["set lo_zero = $lo", "set hi_zero = $hi"]
    for code in range(ZERO_CODE, CODES, 2):
        lines += pair_lines(code, vdd, name)
    lines += ["set lo = $lo_zero", "set hi = $hi_zero"]
    for code in range(ZERO_CODE - 2, -1, -2):
        lines += pair_lines(code, vdd, name)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def measure_codes(folder, header, netlist, vdd, name="offset"):
    """Input-referred offset and idle output sign of every code, from DC sweeps."""
    folder = Path(folder)
    v_swept, _, v_out = split_sweeps(spice.simulate(folder, name, deck(header, netlist, vdd, name)), 1)[0]
    null_input(v_swept, v_out)
    offsets, signs = [], []
    for code in range(0, CODES, 2):
        for v_swept, v_pad, v_out in split_sweeps(raw.read_raw(folder / f"{name}_c{code:02d}.raw"), 2):
            offsets.append(input_offset(v_swept, v_pad, v_out))
            signs.append(reads_high(v_swept, v_out))
    return np.array(offsets), signs


def idle_deck(header, netlist, vdd, name, code):
    lines = front_end(header, netlist, f"snorx la output at idle, code {code}", code, vdd)
    lines += ["", *SOLVER, ".control", "set num_threads=1", "set filetype=binary"]
    lines += ["dc vinp 0 0.001 0.001", f"write {name}.raw {SAVED}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def calibration_code(folder, header, netlist, vdd, name="trial"):
    """The logic's successive approximation, one DC operating point a trial code."""
    def sign_of_code(code):
        trial = f"{name}{code:02d}"
        v_swept, _, v_out = split_sweeps(spice.simulate(Path(folder), trial, idle_deck(header, netlist, vdd, trial, code)), 1)[0]
        return reads_high(v_swept, v_out)

    return successive_approximation(sign_of_code)


def run(folder, header, netlist, vdd):
    offsets, signs = measure_codes(folder, header, netlist, vdd)
    code, cal_fail = successive_approximation(lambda trial: signs[trial])
    dac_range, lsb = dac_figures(offsets)
    print(f"raw_mv = {abs(offsets[ZERO_CODE]) * 1e3:.4f}")
    print(f"raw_signed_mv = {offsets[ZERO_CODE] * 1e3:.4f}")
    print(f"trimmed_mv = {abs(offsets[code]) * 1e3:.4f}")
    print(f"code = {code}")
    print(f"cal_fail = {int(cal_fail)}")
    print(f"dac_range_mv = {dac_range * 1e3:.3f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")


def main():
    return spice.run_bench(lambda folder, header, netlist, vdd, _: run(folder, header, netlist, vdd),
                           (OffsetError, raw.RawError))


if __name__ == "__main__":
    sys.exit(main())
