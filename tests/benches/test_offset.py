import numpy as np
import pytest

from snorx.benches import offset
from snorx.model.logic import successive_approximation


def sweep(v_os, gain=40.0, v_limit=0.2, lo=-0.05, hi=0.05, step=0.002):
    """A limiting amplifier behind a 50 ohm source on a 100 ohm load, so the pads see half the source."""
    v_source = np.arange(round((hi - lo) / step) + 1) * step + lo
    v_pad = v_source / 2
    v_out = v_limit * np.tanh(gain * (v_pad + v_os) / v_limit)
    return v_source, v_pad, v_out


@pytest.mark.parametrize("v_os", [3.2e-3, -7.9e-3])
def test_offset_of_a_limiting_stage_in_both_signs(v_os):
    assert offset.input_offset(*sweep(v_os)) == pytest.approx(v_os, abs=2e-6)


def test_null_of_a_line_in_both_directions():
    v_in = np.linspace(-0.1, 0.1, 21)
    assert offset.null_input(v_in, 3 * (v_in - 0.013)) == pytest.approx(0.013)
    assert offset.null_input(v_in, -3 * (v_in + 0.047)) == pytest.approx(-0.047)


def test_offset_outside_the_sweep_cannot_bracket():
    with pytest.raises(offset.OffsetError, match="cannot bracket"):
        offset.input_offset(*sweep(0.04))


def test_two_crossings_are_refused():
    v_in = np.linspace(-0.1, 0.1, 41)
    with pytest.raises(offset.OffsetError, match="2 times"):
        offset.null_input(v_in, v_in**2 - 0.001)


@pytest.mark.parametrize("damage", ["nan", "falling", "short"])
def test_garbled_sweeps_fail(damage):
    v_source, _, v_out = sweep(1e-3)
    if damage == "nan":
        v_out[7] = np.nan
    elif damage == "falling":
        v_source = v_source[::-1]
    else:
        v_out = v_out[:-3]
    with pytest.raises(offset.OffsetError):
        offset.null_input(v_source, v_out)


def test_idle_sign_at_zero_input():
    assert offset.reads_high(*sweep(2e-3)[::2]) == 1
    assert offset.reads_high(*sweep(-2e-3)[::2]) == 0
    v_source, _, v_out = sweep(2e-3, lo=0.001, hi=0.021)
    with pytest.raises(offset.OffsetError, match="zero input"):
        offset.reads_high(v_source, v_out)


def test_dac_range_and_largest_step_in_both_orders():
    offsets = -0.0416 + 1.3e-3 * np.arange(64)
    offsets[32:] += 0.9e-3
    for ordered in (offsets, offsets[::-1]):
        dac_range, lsb = offset.dac_figures(ordered)
        assert dac_range == pytest.approx((63 * 1.3e-3 + 0.9e-3) / 2)
        assert lsb == pytest.approx(2.2e-3)
    with pytest.raises(offset.OffsetError):
        offset.dac_figures(offsets[:63])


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


def test_deck_sweeps_every_code_once():
    text = offset.deck("h.spice", "n.spice", 1.14, "offset")
    written = sorted(int(line.split("_c")[1][:2]) for line in text.splitlines() if line.startswith("write offset_c"))
    assert written == list(range(0, 64, 2))
    assert "vc0 0 1.14 1.14" in text
    assert "vc5 c5 0 1.14" in text
