import math

import numpy as np
import pytest
from scipy import integrate

from snorx import model
from snorx.benches import blocks

UI = blocks.UI
STEP = UI / 8


def stepped_stage(gain, omega_n, zeta, t_delay, v_sat):
    """Output of a stage for 10 ps input ramps of three sizes, integrated apart from the fit's own recursion."""
    t = np.arange(0, 2.4e-9, 0.25e-12)
    times = [0.1e-9, 0.5e-9, 0.9e-9, 1.3e-9, 1.7e-9, 2.1e-9]
    levels = [-0.002, 0.002, -0.002, 0.03, -0.03, 0.2, -0.2]
    corners_t = [0.0] + [time + edge for time in times for edge in (0.0, 10e-12)]
    corners_v = [levels[0]] + [level for pair in zip(levels[:-1], levels[1:]) for level in pair]

    def slope(time, state):
        u = np.interp(time - t_delay, corners_t, corners_v)
        return [state[1], omega_n ** 2 * (u - state[0]) - 2 * zeta * omega_n * state[1]]

    # integrate between the delayed ramp corners, where the input is smooth
    bounds = [0.0] + [corner + t_delay for corner in corners_t[1:]] + [t[-1]]
    state, linear = [levels[0], 0.0], np.empty_like(t)
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = (t >= start) & (t < stop) if stop < t[-1] else (t >= start)
        solution = integrate.solve_ivp(slope, (start, stop), state, t_eval=t[inside], rtol=1e-10, atol=[1e-10, 1.0],
                                       method="DOP853", dense_output=True)
        linear[inside] = solution.y[0]
        state = solution.sol(stop)
    x = np.interp(t, corners_t, corners_v)
    return t, x, v_sat * np.tanh(gain * linear / v_sat)


@pytest.mark.parametrize("zeta", [0.55, 0.85])
def test_fit_recovers_a_known_second_order_stage(zeta):
    truth = dict(gain=3.2, omega_n=2 * math.pi * 18e9, zeta=zeta, t_delay=4e-12, v_sat=0.25)
    t, x, y = stepped_stage(**truth)
    fit, rms, offset = blocks.fit_stage(t, x, y)
    assert rms < 0.005
    assert abs(offset) < 20e-6
    assert fit.gain == pytest.approx(truth["gain"], rel=0.01)
    assert fit.omega_n == pytest.approx(truth["omega_n"], rel=0.02)
    assert fit.zeta == pytest.approx(zeta, rel=0.02)
    assert fit.t_delay == pytest.approx(truth["t_delay"], abs=0.4e-12)
    assert fit.v_sat == pytest.approx(truth["v_sat"], rel=0.01)


def test_fit_finds_an_input_offset_apart_from_the_stage():
    truth = dict(gain=3.2, omega_n=2 * math.pi * 18e9, zeta=0.7, t_delay=4e-12, v_sat=0.25)
    t, x, y = stepped_stage(**truth)
    fit, rms, offset = blocks.fit_stage(t, x - 1.5e-3, y)
    assert offset == pytest.approx(1.5e-3, abs=20e-6)
    assert fit.gain == pytest.approx(truth["gain"], rel=0.01)
    assert fit.omega_n == pytest.approx(truth["omega_n"], rel=0.02)


def test_fit_rejects_a_stage_that_never_moves():
    t = np.linspace(0, 1e-9, 1000)
    with pytest.raises(blocks.BlocksError):
        blocks.fit_stage(t, np.where(t > 0.5e-9, 0.01, -0.01), np.zeros_like(t))
    with pytest.raises(blocks.BlocksError):
        blocks.fit_stage(t[:5], t[:5], t[:5])


def drifting_data(t, t_start, drift, bits, edge=15e-12):
    """1010 data whose bits last one UI plus drift, with smooth edges crossing zero at each bit boundary."""
    v = np.full_like(t, -0.3)
    for n in range(bits):
        boundary = t_start + n * (UI + drift)
        sign = 1 if n % 2 == 0 else -1
        v += sign * 0.3 * (1 + np.tanh((t - boundary) / (edge / 4)))
    return v


def sampler_decisions(t, data, clock, aperture, count, first):
    strobes = clock + np.arange(first, first + count) * UI
    return strobes, np.interp(strobes + aperture, t, data) > 0


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_sampling_instants_in_both_orders_and_across_the_wrap(order):
    t = np.arange(0, 8e-9, 0.1e-12)
    data = drifting_data(t, 1e-9, 2e-12, 60)
    # instants in either order; one sits 0.8 ps before the wrap, one 0.5 ps after it
    truth = [(3e-12 + k * STEP) % UI for k in range(8)]
    truth[7] = UI - 0.8e-12
    truth[0] = 0.5e-12
    if order == "falling":
        truth = truth[::-1]
    aperture = 21e-12
    for instant in truth:
        clock = (instant - aperture) % UI
        strobes, decisions = sampler_decisions(t, data, clock, aperture, 50, 12)
        found = blocks.sampling_instant(t, data, strobes, decisions)
        error = (found - instant + UI / 2) % UI - UI / 2
        assert abs(error) < 1.1e-12


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_bank_instants_share_one_aperture_finer_than_the_sweep(order):
    t = np.arange(0, 8e-9, 0.1e-12)
    data = drifting_data(t, 1e-9, 2.5e-12, 50)
    clocks = [(5e-12 + k * STEP + 0.37e-12 * k * k) % UI for k in range(8)]
    clocks[7] = UI - 0.6e-12
    if order == "falling":
        clocks = clocks[::-1]
    aperture = 17.3e-12
    pairs = [sampler_decisions(t, data, clock, aperture, 40, 12) for clock in clocks]
    found = blocks.bank_instants(t, data, [p[0] for p in pairs], [p[1] for p in pairs])
    for clock, instant in zip(clocks, found):
        error = (instant - clock - aperture + UI / 2) % UI - UI / 2
        assert abs(error) < 0.4e-12


def test_bank_instants_name_the_sampler_that_fails():
    t = np.arange(0, 8e-9, 0.1e-12)
    data = drifting_data(t, 1e-9, 2.5e-12, 50)
    pairs = [sampler_decisions(t, data, 5e-12 + k * STEP, 17e-12, 40, 12) for k in range(8)]
    decisions = [p[1] for p in pairs]
    decisions[5] = np.ones_like(decisions[5])
    with pytest.raises(blocks.BlocksError, match="sampler 5"):
        blocks.bank_instants(t, data, [p[0] for p in pairs], decisions)


def test_sampling_instant_reads_a_late_aperture_as_a_later_instant():
    t = np.arange(0, 8e-9, 0.1e-12)
    data = drifting_data(t, 1e-9, 2e-12, 60)
    early = blocks.sampling_instant(t, data, *sampler_decisions(t, data, 30e-12, 5e-12, 50, 12))
    late = blocks.sampling_instant(t, data, *sampler_decisions(t, data, 30e-12, 25e-12, 50, 12))
    assert late - early == pytest.approx(20e-12, abs=1.5e-12)


def test_sampling_instant_rejects_garbled_decisions():
    t = np.arange(0, 8e-9, 0.1e-12)
    data = drifting_data(t, 1e-9, 2e-12, 60)
    strobes, decisions = sampler_decisions(t, data, 30e-12, 20e-12, 50, 12)
    garbled = np.random.default_rng(5).integers(0, 2, len(decisions)).astype(bool)
    with pytest.raises(blocks.BlocksError):
        blocks.sampling_instant(t, data, strobes, garbled)
    with pytest.raises(blocks.BlocksError):
        blocks.sampling_instant(t, data, strobes, np.ones_like(decisions))
    with pytest.raises(blocks.BlocksError):
        blocks.sampling_instant(t, data, strobes[:4], decisions[:4])


def test_sampling_instant_needs_edges_across_the_instant():
    t = np.arange(0, 8e-9, 0.1e-12)
    still = np.full_like(t, 0.2)
    strobes, decisions = sampler_decisions(t, still, 30e-12, 20e-12, 50, 12)
    with pytest.raises(blocks.BlocksError):
        blocks.sampling_instant(t, still, strobes, decisions)


def test_missing_vectors_fail():
    with pytest.raises(blocks.BlocksError):
        blocks.sampling_instants({"time": np.linspace(0, 1e-8, 100)})
    with pytest.raises(blocks.BlocksError):
        blocks.stage_fits({"time": np.linspace(0, 1e-8, 100)})


def test_null_input_and_gain_of_a_linear_sweep():
    v_in = np.linspace(-0.02, 0.02, 81)
    vectors = {"v(inp)": v_in / 2, "v(inn)": -v_in / 2,
               "v(dlp)": np.tanh(30 * (v_in - 1.3e-3)), "v(dln)": np.zeros_like(v_in)}
    null, gain = blocks.null_input(vectors)
    assert null == pytest.approx(1.3e-3, abs=1e-5)
    assert gain == pytest.approx(30, rel=0.02)
    vectors["v(dlp)"] = np.full_like(v_in, 0.1)
    with pytest.raises(blocks.BlocksError):
        blocks.null_input(vectors)


def front_vectors(r_term, c_pad, pad_to_input, f=None, source=50.0, input_pole=math.inf):
    """The ac run's vectors for an R || C termination a side behind a 50 ohm-a-side source of 1 V differential."""
    f = np.geomspace(blocks.AC_START, blocks.AC_STOP, 134) if f is None else f
    z = r_term / (1 + 2j * np.pi * f * r_term * c_pad)
    pad = 0.5 * z / (source + z)
    phasors = {"tiap": np.full(len(f), 0.5 + 0j), "tian": np.full(len(f), -0.5 + 0j), "padp": pad, "padn": -pad,
               "inp": pad * pad_to_input / (1 + 1j * f / input_pole)}
    phasors["inn"] = -phasors["inp"]
    vectors = {"frequency": f}
    for node, value in phasors.items():
        vectors[f"v({node}_re)"], vectors[f"v({node}_im)"] = value.real.copy(), value.imag.copy()
    return vectors


def test_front_fit_recovers_a_known_termination():
    r_term, c_pad, pad_to_input, error = blocks.fit_front(*blocks.front_response(front_vectors(46.0, 230e-15, 0.96)))
    assert r_term == pytest.approx(46.0, rel=1e-6)
    assert c_pad == pytest.approx(230e-15, rel=1e-6)
    assert pad_to_input == pytest.approx(0.96, rel=1e-6)
    assert error < 1e-9


def test_front_fit_error_reads_a_second_pole_over_the_band():
    # a pole at 31 GHz between pad and input, which the fit misses by |1 + 0.5j - 1| = 0.5 at 15.5 GHz
    vectors = front_vectors(50.0, 200e-15, 1.0, input_pole=31e9)
    assert blocks.fit_front(*blocks.front_response(vectors))[3] == pytest.approx(0.5, abs=0.005)


def test_front_termination_fails_on_a_missing_or_garbled_ac_result(tmp_path):
    with pytest.raises(blocks.BlocksError, match="ac.raw"):
        blocks.front_termination(tmp_path)
    (tmp_path / "ac.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(blocks.BlocksError):
        blocks.front_termination(tmp_path)

    vectors = front_vectors(50.0, 200e-15, 1.0)
    del vectors["v(inn_im)"]
    with pytest.raises(blocks.BlocksError, match="inn_im"):
        blocks.front_response(vectors)
    short = front_vectors(50.0, 200e-15, 1.0, f=np.geomspace(blocks.AC_START, 5e9, 100))
    with pytest.raises(blocks.BlocksError):
        blocks.front_response(short)

    # the pad current taken the wrong way round reads a negative termination
    vectors = front_vectors(50.0, 200e-15, 1.0)
    vectors["v(tiap_re)"], vectors["v(tian_re)"] = -vectors["v(tiap_re)"], -vectors["v(tian_re)"]
    with pytest.raises(blocks.BlocksError, match="no termination"):
        blocks.fit_front(*blocks.front_response(vectors))


def test_the_model_takes_the_measured_termination_where_one_pole_misses(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "read", lambda folder, name: front_vectors(50.0, 200e-15, 0.96, input_pole=2e12))
    front = blocks.front_termination(tmp_path)
    assert front["front_error"] < blocks.FRONT_FIT_LIMIT and front["table"] == {}

    # a pole at 100 GHz between pad and input misses by 15.5 % at 15.5 GHz
    vectors = front_vectors(50.0, 200e-15, 0.96, input_pole=100e9)
    monkeypatch.setattr(blocks, "read", lambda folder, name: vectors)
    front = blocks.front_termination(tmp_path)
    assert front["front_error"] == pytest.approx(0.155, abs=0.002)
    params = model.CornerParams.nominal().replace(**front["table"])
    f = np.array([0.0, 1e9, 7.7e9, 15.5e9])
    y, ratio = model.termination(params, f)
    assert y == pytest.approx(1 / 50.0 + 2j * np.pi * f * 200e-15, rel=1e-9)
    assert ratio == pytest.approx(0.96 / (1 + 1j * f / 100e9), rel=2e-4)


def test_small_signal_deck_writes_the_ac_run_as_a_real_plot():
    control = blocks.ac_control()
    assert control[0] == "ac dec 40 1e+07 4e+10"
    assert "setplot new" in control and control[-2] == "setscale frequency"
    written = control[-1].split()
    assert written[:3] == ["write", "ac.raw", "frequency"]
    assert sorted(written[3:]) == sorted(f"{node}_{part}" for node in blocks.AC_NODES for part in ("re", "im"))


def heated_stage_run(amplitude, tau, static=-0.15e-3, gain=2.6, v_sat=0.24, t_stop=None, dt=UI / 16):
    """The thermal run's stimulus through a limiting stage whose input offset relaxes with tau toward
    amplitude * y / v_sat, stepped point by point apart from the model's filter."""
    starts, levels, t_hold, before, after, t_end = blocks.thermal_stimulus()
    t = np.arange(0.0, t_end if t_stop is None else t_stop, dt)
    x = 0.48 * levels[np.searchsorted(starts, t, side="right") - 1]
    y = np.empty_like(t)
    decay = -math.expm1(-dt / tau)
    state = 0.0
    for i, level in enumerate(x):
        y[i] = v_sat * math.tanh(gain * (level + static + state) / v_sat)
        state += decay * (amplitude * y[i] / v_sat - state)
    return t, x, y, t_hold, before, after


def test_thermal_stimulus_reads_plateaus_before_and_after_the_hold():
    starts, levels, t_hold, before, after, t_stop = blocks.thermal_stimulus()
    assert t_hold[1] - t_hold[0] == pytest.approx(blocks.THERMAL_HOLD)
    assert levels[starts == t_hold[0]] == pytest.approx([blocks.THERMAL_STRONG_VPPD])
    assert set(np.abs(levels[starts != t_hold[0]]).round(6)) == {blocks.THERMAL_PROBE_VPPD}
    assert blocks.THERMAL_SETTLED <= before[0][0] and before[-1][1] < t_hold[0]
    assert t_hold[1] < after[0][0] and after[-1][1] <= t_stop
    assert t_stop - t_hold[1] == pytest.approx(blocks.THERMAL_READ, abs=blocks.THERMAL_PROBE_HALF / 2)


def test_thermal_fit_recovers_a_known_offset_and_time_constant():
    amplitude, tau, static, rms = blocks.fit_thermal(*heated_stage_run(4.7e-3, 5.5e-9))
    assert amplitude == pytest.approx(4.7e-3, rel=0.02)
    assert tau == pytest.approx(5.5e-9, rel=0.02)
    assert static == pytest.approx(-0.15e-3, abs=0.02e-3)
    assert rms < 0.02 * amplitude


def test_thermal_fit_reads_an_offset_of_either_sign():
    amplitude, tau, _, _ = blocks.fit_thermal(*heated_stage_run(-2e-3, 3e-9))
    assert amplitude == pytest.approx(-2e-3, rel=0.02)
    assert tau == pytest.approx(3e-9, rel=0.02)


def test_thermal_fit_fails_on_a_short_or_broken_run():
    t, x, y, t_hold, before, after = heated_stage_run(4.7e-3, 5.5e-9)
    with pytest.raises(blocks.BlocksError, match="short of its plateaus"):
        blocks.fit_thermal(t[t < 40e-9], x[t < 40e-9], y[t < 40e-9], t_hold, before, after)
    broken = y.copy()
    broken[len(y) // 2] = math.nan
    with pytest.raises(blocks.BlocksError, match="not finite"):
        blocks.fit_thermal(t, x, broken, t_hold, before, after)
    with pytest.raises(blocks.BlocksError, match="not high"):
        blocks.fit_thermal(t, x, -y, t_hold, before, after)
    with pytest.raises(blocks.BlocksError, match="gain"):
        blocks.fit_thermal(t, x, np.full_like(y, 0.1), t_hold, before, after)
    with pytest.raises(blocks.BlocksError, match="few plateaus"):
        blocks.fit_thermal(t, x, y, t_hold, before[:3], after)
    with pytest.raises(blocks.BlocksError):
        blocks.thermal_offset({"time": t})


def test_thermal_fit_fails_where_the_run_cannot_hold_the_time_constant():
    # 12 ns needs 36 ns of reading, and 200 ns lies past the fit's bound
    with pytest.raises(blocks.BlocksError, match="time constants"):
        blocks.fit_thermal(*heated_stage_run(4.7e-3, 12e-9))
    with pytest.raises(blocks.BlocksError, match="bound"):
        blocks.fit_thermal(*heated_stage_run(4.7e-3, 200e-9))


def test_thermal_fit_fails_on_a_large_residual():
    t, x, y, t_hold, before, after = heated_stage_run(4.7e-3, 5.5e-9)
    # a 1 mV offset that jumps at random every 0.8 ns, beside a 4.7 mV thermal term
    jumps = np.random.default_rng(3).normal(0.0, 1e-3, int(t[-1] / 0.8e-9) + 1)[(t / 0.8e-9).astype(int)]
    noisy = 0.24 * np.tanh(np.arctanh(y / 0.24) + 2.6 * jumps / 0.24)
    with pytest.raises(blocks.BlocksError, match="uV rms"):
        blocks.fit_thermal(t, x, noisy, t_hold, before, after)


def test_thermal_deck_runs_past_its_last_plateau_on_one_thread():
    ports = blocks.cell_ports(blocks.ROOT / "spice" / "rx_term.sp")
    ports.update(blocks.cell_ports(blocks.ROOT / "spice" / "cml_bias.sp"))
    deck = blocks.thermal_deck("header.spice", "cells.spice", ports)
    lines = deck.split("\n")
    assert lines[0].startswith("snorx blocks") and "set num_threads=1" in lines
    assert "{vdd}" in deck and "xbias nbias" in deck
    tran = next(line.split() for line in lines if line.startswith("tran "))
    assert float(tran[2].rstrip("p")) * 1e-12 >= blocks.thermal_stimulus()[4][-1][1]
    assert next(line for line in lines if line.startswith("write ")).split()[2:] == [
        "v(inp)", "v(inn)", "v(xla.o1p)", "v(xla.o1n)"]


def small_signal_ports():
    ports = {}
    for name in ("rx_term", "cml_bias", "la_stage", "offset_dac", "clk_buf", "sampler", "sampler_bank"):
        ports.update(blocks.cell_ports(blocks.ROOT / "spice" / f"{name}.sp"))
    return ports


def test_small_signal_deck_skips_to_source_stepping_only_at_the_ff_process():
    ports = small_signal_ports()
    for process, expected in (("ff", True), ("tt", False), ("ss", False), (None, False)):
        lines = blocks.small_signal_deck("header.spice", "cells.spice", ports, 1.2, 2.5, process).split("\n")
        assert ("option noopiter gminsteps=0" in lines) == expected
        if expected:
            assert lines.index("option noopiter gminsteps=0") < next(
                index for index, line in enumerate(lines) if line.startswith("dc "))


def test_small_signal_deck_skips_direct_iteration_in_its_sweeps_only():
    ports = small_signal_ports()
    lines = blocks.small_signal_deck("header.spice", "cells.spice", ports, 1.2, 2.5, "tt").split("\n")
    setting = None
    analyses = []
    for line in lines:
        if line.startswith("option noopiter="):
            setting = line
        elif line.split()[:1] in (["dc"], ["noise"], ["ac"]):
            analyses.append((line.split()[0], setting))
    assert [name for name, _ in analyses] == ["dc", "dc", "noise", "ac", "dc"]
    assert all(setting == ("option noopiter=1" if name == "dc" else "option noopiter=0") for name, setting in analyses)
