from pathlib import Path

import numpy as np
import pytest

from snorx.benches import devices, offset
from snorx.model.logic import successive_approximation

ROOT = Path(__file__).parents[2]


def sweep(v_os, gain=40.0, v_limit=0.2, lo=-0.05, hi=0.05, step=0.002):
    """A limiting amplifier behind a 50 ohm source on a 100 ohm load, so the pads see half the source."""
    v_source = np.arange(round((hi - lo) / step) + 1) * step + lo
    v_pad = v_source / 2
    v_out = v_limit * np.tanh(gain * (v_pad + v_os) / v_limit)
    return v_source, v_pad, v_out


def test_idle_sign_at_zero_input():
    assert offset.reads_high(*sweep(2e-3)[::2]) == 1
    assert offset.reads_high(*sweep(-2e-3)[::2]) == 0
    v_source, _, v_out = sweep(2e-3, lo=0.001, hi=0.021)
    with pytest.raises(offset.OffsetError, match="zero input"):
        offset.reads_high(v_source, v_out)


def test_dac_range_and_largest_step():
    offsets = -0.0416 + 1.3e-3 * np.arange(64)
    offsets[32:] += 0.9e-3
    dac_range, lsb, step_min, step_max, nonmonotonic = offset.dac_figures(offsets)
    assert dac_range == pytest.approx((63 * 1.3e-3 + 0.9e-3) / 2)
    assert lsb == pytest.approx(2.2e-3) and step_max == pytest.approx(2.2e-3)
    assert step_min == pytest.approx(1.3e-3)
    assert nonmonotonic == 0
    with pytest.raises(offset.OffsetError):
        offset.dac_figures(offsets[:63])


def test_a_falling_dac_is_not_monotonic_in_any_code():
    offsets = 0.04 - 1.3e-3 * np.arange(64)
    dac_range, lsb, step_min, step_max, nonmonotonic = offset.dac_figures(offsets)
    assert dac_range == pytest.approx(63 * 1.3e-3 / 2)
    assert lsb == pytest.approx(1.3e-3)
    assert step_min == pytest.approx(-1.3e-3) and step_max == pytest.approx(-1.3e-3)
    assert nonmonotonic == 63


def test_backward_and_flat_steps_are_counted():
    offsets = -0.045 + 1.4e-3 * np.arange(64)
    offsets[32:] -= 2.3e-3  # major carry one lsb back
    offsets[48] = offsets[47]  # flat step
    offsets[49:] -= 1.4e-3
    steps = offset.signed_steps(offsets)
    assert steps[31] == pytest.approx(-0.9e-3)
    assert steps[47] == 0
    assert offset.nonmonotonic_codes(steps) == 2
    _, lsb, step_min, step_max, nonmonotonic = offset.dac_figures(offsets)
    assert step_min == pytest.approx(-0.9e-3) and step_max == pytest.approx(1.4e-3)
    assert lsb == pytest.approx(1.4e-3)
    assert nonmonotonic == 2


def test_largest_step_takes_the_magnitude_of_a_backward_step():
    offsets = -0.045 + 1.4e-3 * np.arange(64)
    offsets[32:] -= 4.4e-3
    _, lsb, step_min, _, nonmonotonic = offset.dac_figures(offsets)
    assert step_min == pytest.approx(-3.0e-3) and lsb == pytest.approx(3.0e-3)
    assert nonmonotonic == 1


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_an_unmeasured_code_fails_the_dac_figures(bad):
    offsets = -0.045 + 1.4e-3 * np.arange(64)
    offsets[17] = bad
    with pytest.raises(offset.OffsetError, match="NaN or infinite"):
        offset.dac_figures(offsets)
    with pytest.raises(offset.OffsetError, match="NaN or infinite"):
        offset.nonmonotonic_codes(np.array([1e-3, np.nan]))


@pytest.mark.parametrize("v_os", [11.3e-3, -17.6e-3])
def test_calibration_cancels_a_known_offset(v_os):
    lsb = 1.3e-3

    def residual(code):
        return v_os + (code - 32) * lsb

    code, cal_fail = successive_approximation(lambda trial: int(residual(trial) > 0))
    assert not cal_fail
    assert abs(residual(code)) <= lsb


def test_nested_sweeps_split_and_refuse_a_ragged_count():
    v_source, v_pad, v_out = sweep(1e-3)
    vectors = {
        "v(v-sweep)": np.concatenate([v_source, v_source]),
        "v(padp)": np.concatenate([v_pad, v_pad]) / 2,
        "v(padn)": -np.concatenate([v_pad, v_pad]) / 2,
        "v(outp)": np.concatenate([v_out, v_out + 0.1]) / 2,
        "v(outn)": -np.concatenate([v_out, v_out + 0.1]) / 2,
    }
    first, second = offset.split_sweeps(vectors, 2)
    assert np.allclose(first[1], v_pad) and np.allclose(second[2], v_out + 0.1)
    with pytest.raises(offset.OffsetError, match="do not split"):
        offset.split_sweeps({name: vector[:-1] for name, vector in vectors.items()}, 2)
    with pytest.raises(offset.OffsetError, match="no vector"):
        offset.split_sweeps({"v(v-sweep)": v_source}, 1)


# device stress

SWITCH = devices.Device("xla.xdac.xms0n", "sg13_lv_nmos", ("xla.xdac.sn", "c0", "xla.xdac.d0", "0"))
CASCODE = devices.Device("xla.xdac.xqn", "npn13g2", ("xla.o1n", "xla.xdac.vb", "xla.xdac.sn", "0"))


def pair_vectors(sn=(1.2, 0.9), o1n=(2.4, 2.3)):
    """Two nested sweeps of three points: code 0 (c0 low) and code 1 (c0 high)."""
    v_source = np.tile([-0.004, 0.0, 0.004], 2)
    return {
        "v(v-sweep)": v_source,
        "v(c0)": np.repeat([0.0, 1.2], 3),
        "v(xla.xdac.sn)": np.repeat(sn, 3) + np.tile([0.0, 0.01, 0.0], 2),
        "v(xla.xdac.d0)": np.repeat([0.3, 0.3], 3),
        "v(xla.o1n)": np.repeat(o1n, 3),
        "v(xla.xdac.vb)": np.full(6, 1.9),
    }


def test_stress_of_each_nested_sweep():
    (switch_0, cascode_0), (switch_1, cascode_1) = offset.sweep_stress(pair_vectors(), [SWITCH, CASCODE], 2)
    assert switch_0.device is SWITCH and switch_0.volts == pytest.approx(1.21) and switch_0.pair in ("dg", "db")
    assert cascode_0.volts == pytest.approx(2.4 - 1.2) and cascode_0.pair == "ce"
    assert switch_1.volts == pytest.approx(1.2) and switch_1.pair == "gb"
    assert cascode_1.volts == pytest.approx(2.3 - 0.9)


def test_worst_code_of_each_kind():
    stresses = offset.sweep_stress(pair_vectors(), [SWITCH, CASCODE], 2) * 32
    (mos, mos_code), (npn, npn_code) = offset.worst_codes(stresses)
    assert mos.volts == pytest.approx(1.21) and mos_code == 0
    assert npn.volts == pytest.approx(1.4) and npn_code == 1
    with pytest.raises(offset.OffsetError, match="62 codes"):
        offset.worst_codes(stresses[:62])


def test_stress_needs_every_terminal_vector():
    vectors = pair_vectors()
    del vectors["v(xla.xdac.d0)"]
    with pytest.raises(devices.DevicesError, match="no v\\(xla.xdac.d0\\)"):
        offset.sweep_stress(vectors, [SWITCH, CASCODE], 2)
    with pytest.raises(offset.OffsetError, match="no vector v\\(v-sweep\\)"):
        offset.sweep_stress({"v(c0)": np.zeros(6)}, [SWITCH], 2)
    with pytest.raises(offset.OffsetError, match="do not split"):
        offset.sweep_stress(pair_vectors(), [SWITCH], 4)


def test_stress_refuses_nan():
    vectors = pair_vectors()
    vectors["v(xla.xdac.sn)"][4] = np.nan
    with pytest.raises(devices.DevicesError, match="NaN"):
        offset.sweep_stress(vectors, [SWITCH, CASCODE], 2)


def test_a_nan_stress_at_any_code_fails_the_worst_code():
    mos = devices.Stress(SWITCH, 1.2, "dg", 0.0)
    npn = devices.Stress(CASCODE, 1.4, "ce", 0.0, 0.5, 0.0)
    stresses = [(mos, npn)] * 64
    stresses[10] = (devices.Stress(SWITCH, float("nan"), "dg", 10.0), npn)
    with pytest.raises(offset.OffsetError, match="xla.xdac.xms0n at code 10 is not finite"):
        offset.worst_codes(stresses)


def project_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text()
                             for cell in ("rx_term", "la_stage", "offset_dac", "cml_bias")))
    return cells


def test_judged_devices_hold_the_dac_the_stages_and_the_bias(tmp_path):
    judged = {device.name: device for device in offset.judged_devices(project_cells(tmp_path))}
    for name in ("xla.xdac.xms0n", "xla.xdac.xmu5", "xla.xdac.xmbn", "xla.xdac.xmi0p", "xla.xs1.xmtail", "xbias.xmo"):
        assert judged[name].kind == "mos"
    for name in ("xla.xdac.xqn", "xla.xdac.xqp", "xla.xs1.xq1", "xla.xs3.xq2", "xbias.xqf"):
        assert judged[name].kind == "npn"
    assert judged["xla.xdac.xms0n"].nets == ("xla.xdac.sn", "c0", "xla.xdac.d0", "0")
    assert judged["xla.xdac.xqp"].nets[0] == "xla.o1p"


# code sweep and null loop

VDD = 1.14


def code_sweep(offsets, residual=1e-5, drive=0.0, stop=63.01):
    """The deck's sweep: codes 0 to 63 in CODE_STEP, first at zero input and then with the loop nulling a
    stage of gain 20 at each code's offset, linear in between."""
    v_code = np.arange(0, stop, offset.CODE_STEP)
    v_offset = np.interp(v_code, np.arange(64), offsets)
    v_pad = np.concatenate([np.zeros_like(v_code), -v_offset])
    v_out = np.concatenate([20 * v_offset, np.full_like(v_code, residual)])
    return {
        "v(v-sweep)": np.concatenate([v_code, v_code]),
        "v(padp)": v_pad / 2,
        "v(padn)": -v_pad / 2,
        "v(outp)": v_out / 2,
        "v(outn)": -v_out / 2,
        "v(fb)": np.concatenate([np.full_like(v_code, drive), -2 * v_offset]) + 2.1,
        "v(cm)": np.full(2 * len(v_code), 2.1),
    }


OFFSETS = -0.045 + 1.4e-3 * np.arange(64)


def test_swept_bits_hold_every_code_and_ramp_between():
    bits = {}
    for line in offset.swept_code(VDD)[1:]:
        name, expression = line.split(" v = pwl(v(code), ")
        values = [float(word) for word in expression.rstrip(")").split(", ")]
        bits[int(name.split()[0][2:])] = (values[0::2], values[1::2])
    assert sorted(bits) == list(range(6))
    for code in range(64):
        for near in (code - offset.CODE_HOLD, code, code + offset.CODE_HOLD):
            levels = [np.interp(near, *bits[bit]) for bit in range(6)]
            assert levels == pytest.approx(offset.code_levels(code, VDD))
    assert np.interp(31.5, *bits[0]) == pytest.approx(VDD / 2)
    assert np.interp(31.5, *bits[5]) == pytest.approx(VDD / 2)


def test_offsets_and_idle_signs_from_the_code_sweep():
    idle, nulled = offset.code_points(code_sweep(OFFSETS))
    assert offset.null_offsets(nulled) == pytest.approx(OFFSETS)
    assert offset.idle_signs(idle) == [int(value > 0) for value in OFFSETS]


@pytest.mark.parametrize("damage, message", [
    ("short", "each code from 0 to 63 once"),
    ("odd", "do not split"),
    ("no_axis", "no vector v\\(v-sweep\\)"),
])
def test_a_sweep_without_every_code_fails(damage, message):
    vectors = code_sweep(OFFSETS, stop=62.99) if damage == "short" else code_sweep(OFFSETS)
    if damage == "odd":
        vectors = {name: vector[:-1] for name, vector in vectors.items()}
    elif damage == "no_axis":
        del vectors["v(v-sweep)"]
    with pytest.raises(offset.OffsetError, match=message):
        offset.code_points(vectors)


def test_a_loop_that_leaves_the_output_off_zero_found_no_null():
    _, nulled = offset.code_points(code_sweep(OFFSETS, residual=2e-3))
    with pytest.raises(offset.OffsetError, match="found no null"):
        offset.null_offsets(nulled)


def test_an_idle_sweep_with_the_loop_driving_fails():
    idle, _ = offset.code_points(code_sweep(OFFSETS, drive=1e-3))
    with pytest.raises(offset.OffsetError, match="null loop drives"):
        offset.idle_signs(idle)


@pytest.mark.parametrize("vector", ["v(padn)", "v(outp)"])
def test_nan_or_a_missing_vector_fails_the_offsets(vector):
    idle, nulled = offset.code_points(code_sweep(OFFSETS))
    nulled[vector][40] = np.nan
    with pytest.raises(offset.OffsetError, match="NaN"):
        offset.null_offsets(nulled)
    del nulled[vector]
    with pytest.raises(offset.OffsetError, match="no vector"):
        offset.null_offsets(nulled)
    idle["v(outp)"][3] = np.nan
    with pytest.raises(offset.OffsetError, match="NaN"):
        offset.idle_signs(idle)
    del idle["v(fb)"]
    with pytest.raises(offset.OffsetError, match="no vector"):
        offset.idle_signs(idle)


def test_deck_sweeps_every_code_idle_then_nulled_and_keeps_every_terminal_net(tmp_path):
    judged = offset.judged_devices(project_cells(tmp_path))
    text = offset.deck("h.spice", "n.spice", VDD, "offset", judged)
    lines = text.splitlines()
    assert lines[0] == "snorx input-referred offset against dac code"
    sweeps = [line for line in lines if line.startswith("dc ")]
    assert sweeps == [f"dc vcode 0 63.01 {offset.CODE_STEP:g} vloop 0 1 1"]
    assert "vloop loop 0 dc 0" in lines and "vinp tiap fb dc 0" in lines
    saved = {word for line in lines if line.startswith("save ") for word in line.split()[1:]}
    assert set(devices.saved_vectors(judged)) | set(offset.SAVED) | set(offset.LOOP_SAVED) <= saved
    written = next(line for line in lines if line.startswith("write offset.raw")).split()[2:]
    assert set(written) == saved
    assert "v(xla.xdac.sn)" in saved and "v(xbias.pd)" in saved


def test_idle_deck_holds_one_code_without_the_loop():
    lines = offset.idle_deck("h.spice", "n.spice", VDD, "trial", 37).splitlines()
    assert "vinp tiap cm dc 0" in lines and not any(line.startswith("bnull") for line in lines)
    assert [line for line in lines if line.startswith("vc") and line[2].isdigit()] == [
        "vc0 c0 0 1.14", "vc1 c1 0 0", "vc2 c2 0 1.14", "vc3 c3 0 0", "vc4 c4 0 0", "vc5 c5 0 1.14"]
