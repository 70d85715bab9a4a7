import math
import time

import numpy as np
import pytest
from scipy import signal

from snorx import measure, model
from snorx.measure import prbs
from snorx.model import channel, closed_loop, logic

UI = model.UI
NOMINAL = model.CornerParams.nominal()
Q_1E12 = 7.034


# parameters

def test_nominal_params_hold_eight_instants_one_step_apart():
    steps = np.diff(model.sampling_phases(NOMINAL))
    assert len(NOMINAL.t_sample) == 8
    assert steps == pytest.approx([UI / 8] * 7, rel=1e-9)


@pytest.mark.parametrize("changes", [
    {"t_sample": NOMINAL.t_sample[:7]},
    {"t_sample": NOMINAL.t_sample[:-1] + (UI,)},
    {"la_stages": ()},
    {"la_stages": (model.StageFit(gain=-3.0, omega_n=1e11, zeta=0.7, t_delay=0.0, v_sat=0.3),)},
    {"la_stages": ((3.0, 1e11, 0.7, 0.0, 0.3),)},
    {"dac_lsb": 0.0},
    {"v_noise_rms": float("nan")},
    {"front_pulse": (0.0, 0.5, 0.1)},
    {"pad_to_input": 0.0},
    {"t_flag_clr": 100 * UI, "t_blind": 30 * UI},
])
def test_garbled_params_fail(changes):
    with pytest.raises(model.ParamsError):
        NOMINAL.replace(**changes)


# front end and limiting amplifier

def test_front_end_without_pad_is_half_the_lines_s21():
    bare = NOMINAL.replace(c_pad=0.0)
    f = np.array([0.1e9, 1e9, 5.16e9, 12e9])
    assert model.front_end_gain(bare, f) == pytest.approx(channel.s21(channel.DEFAULT, f) / 2, rel=2e-3, abs=1e-4)


def test_front_end_dc_is_the_resistive_divider():
    line = channel.DEFAULT
    expected = 50 / (50 + line.r_dc * line.length + 50)
    assert model.front_end_gain(NOMINAL, [0.0])[0] == pytest.approx(expected, rel=1e-12)


def test_pad_pole_behind_a_matched_lossless_line():
    # a 50 ohm source into a matched line and 50 ohm || C gives 0.5 / (1 + j omega 25 ohm C) e^(-j omega tau)
    lossless = channel.Rlgc(r_dc=0.0, r_s=0.0, l=330e-9, c=132e-12, tan_delta=0.0, length=0.025)
    params = NOMINAL.replace(c_pad=1e-12)
    f_pole = 1 / (2 * math.pi * 25 * 1e-12)
    h = model.front_end_gain(params, [f_pole / 10, f_pole, 3 * f_pole], lossless)
    assert np.abs(h) == pytest.approx(0.5 / np.abs(1 + 1j * np.array([0.1, 1, 3])), rel=1e-6)


def test_front_end_reads_the_pad_to_input_factor():
    f = [0.0, 1e9, 10e9]
    scaled = model.front_end_gain(NOMINAL.replace(pad_to_input=0.96), f)
    assert scaled == pytest.approx(0.96 * model.front_end_gain(NOMINAL, f), rel=1e-12)


def test_a_measured_termination_takes_the_place_of_the_fitted_one():
    # a table of 46 ohm || 230 fF and a pad-to-input factor of 0.9 to 20 GHz; between its points, below them
    # and above them it reads as the circuit itself
    f_table = np.geomspace(10e6, 20e9, 133)
    table = dict(front_f=tuple(f_table), front_y=tuple(1 / 46 + 2j * np.pi * f_table * 230e-15),
                 front_ratio=(0.9,) * len(f_table))
    f = np.array([0.0, 1e6, 3.3e9, 12.5e9, 40e9])
    measured = model.front_end_gain(NOMINAL.replace(**table), f)
    fitted = model.front_end_gain(NOMINAL.replace(r_term=46.0, c_pad=230e-15, pad_to_input=0.9), f)
    assert measured == pytest.approx(fitted, rel=1e-9)
    assert abs(measured[0] - model.front_end_gain(NOMINAL, [0.0])[0] * 0.9) > 0.005


@pytest.mark.parametrize("table", [
    {"front_f": (1e9, 2e9), "front_y": (0.02, 0.02)},
    {"front_f": (2e9, 1e9), "front_y": (0.02, 0.02), "front_ratio": (1.0, 1.0)},
    {"front_f": (1e9, 2e9), "front_y": (-0.02, 0.02), "front_ratio": (1.0, 1.0)},
])
def test_garbled_measured_termination_fails(table):
    with pytest.raises(model.ParamsError):
        NOMINAL.replace(**table)


def test_pulse_carries_one_volt_for_one_ui():
    _, p = model.pulse_response(NOMINAL.replace(c_pad=0.0))
    assert p.sum() * model.PULSE_DT / UI == pytest.approx(1.0, rel=0.01)


def test_stage_recursion_matches_the_continuous_stage():
    stage = model.StageFit(gain=2.5, omega_n=2 * math.pi * 11e9, zeta=0.6, t_delay=0.0, v_sat=1e6)
    dt = UI / model.POINTS_PER_UI
    t = np.arange(400) * dt
    x = np.interp(t, [0, 10 * dt, 60 * dt, 61 * dt, 200 * dt], [0, 1e-3, 1e-3, -2e-3, 0])
    system = signal.lti([stage.gain * stage.omega_n ** 2], [1, 2 * stage.zeta * stage.omega_n, stage.omega_n ** 2])
    _, expected, _ = signal.lsim(system, x, t, interp=True)
    assert model.stage_response(stage, x, dt) == pytest.approx(expected, abs=1e-9 * 2.5)


def test_settled_level_passes_the_divider_and_three_limiters():
    # 40 mV open circuit settles to 20 mV less the line's DC drop at the LA input; the skin-effect
    # tail is still 0.1% short after 12 ns, and twice the level would read 4% high
    line = channel.DEFAULT
    level = 40e-3 * 50 / (100 + line.r_dc * line.length)
    expected = level
    for stage in NOMINAL.la_stages:
        expected = stage.v_sat * math.tanh(stage.gain * expected / stage.v_sat)
    t, v = model.sampler_waveform(NOMINAL, [0.0, 0.1e-9], [0.0, 40e-3], 12e-9)
    assert v[-1] == pytest.approx(expected, rel=2e-3)


def test_model_eye_of_the_lane_packet_is_open():
    width_ui, height = model.lane_eye(NOMINAL)
    assert 0.6 < width_ui < 1.0
    assert 0.2 < height < 2 * 0.3


def test_limiter_tanh_is_within_1e_12_of_libm():
    u = np.concatenate([np.linspace(-40, 40, 40001), np.linspace(-3, 3, 30001)])
    assert max(abs(model.tanh(v) - math.tanh(v)) for v in u) < 1e-12


# statistical eye

def flat_cursors(n_phases, *values):
    return np.tile(np.array(values, dtype=float), (n_phases, 1))


def test_main_cursor_alone_gives_twice_the_cursor_less_the_noise():
    h = flat_cursors(32, 10e-3)
    eye = model.statistical_eye(h, 0, 0.5e-3, UI / 32)
    assert eye["eye_height"] == pytest.approx(2 * (10e-3 - Q_1E12 * 0.5e-3), rel=0.01)
    assert eye["eye_width"] == pytest.approx(UI)


def test_a_post_cursor_closes_the_eye_by_twice_itself():
    h = flat_cursors(32, 10e-3, 3e-3)
    eye = model.statistical_eye(h, 0, 0.0, UI / 32)
    assert eye["eye_height"] == pytest.approx(2 * (10e-3 - 3e-3), rel=0.01)


def test_dual_dirac_jitter_narrows_the_eye_by_its_peak_to_peak():
    n_phases = 64
    step = UI / n_phases
    h = np.zeros((n_phases, 1))
    h[16:48, 0] = 10e-3
    eye = model.statistical_eye(h, 0, 0.1e-3, step, t_rj_rms=0.0, t_dj_pp=12 * step)
    assert eye["eye_width"] == pytest.approx(20 * step)


def test_jitter_past_the_grid_edge_samples_the_neighbouring_bit():
    n_phases = 32
    step = UI / n_phases
    h = flat_cursors(n_phases, 10e-3)
    eye = model.statistical_eye(h, 0, 0.5e-3, step, t_rj_rms=0.0, t_dj_pp=8 * step)
    assert eye["ber"][0] == pytest.approx(0.25, abs=0.01)
    assert eye["ber"][n_phases - 1] == pytest.approx(0.25, abs=0.01)
    assert eye["ber"][n_phases // 2] < 1e-12


def test_random_jitter_narrows_the_eye_by_about_fourteen_sigma():
    n_phases = 128
    step = UI / n_phases
    h = np.zeros((n_phases, 1))
    h[20:108, 0] = 10e-3
    eye = model.statistical_eye(h, 0, 0.1e-3, step, t_rj_rms=1e-12, t_dj_pp=0.0)
    assert eye["eye_width"] == pytest.approx(88 * step - 2 * Q_1E12 * 1e-12, abs=2 * step)


def test_bathtub_is_centred_and_deepest_in_the_middle():
    eye = model.input_eye(NOMINAL, 40e-3, n_phases=32)
    phase, ber = model.bathtub(eye)
    assert abs(phase[np.argmin(ber)]) < 0.1
    assert ber.max() > 1e-3


# bursts and the word link

def test_data_phase_during_a_walk_and_bad_selections():
    assert model.data_phase(0b00000100) == 2
    assert model.data_phase(0b00001100) == 2
    assert model.data_phase(0b10000001) == 7
    for bad in (0, 0b00000101, 0b00001110, 0x100):
        with pytest.raises(ValueError):
            model.data_phase(bad)


def test_word_link_rejects_a_dac_code_out_of_range():
    link = model.WordLink(NOMINAL, (), 1)
    with pytest.raises(ValueError):
        link.word(1, 64)


def test_a_bit_just_after_a_grid_point_lands_on_it():
    dt = UI / model.POINTS_PER_UI
    table, t_table = model.polyphase_table(NOMINAL, dt)
    placed = []
    for x in (100.0, 100.0 + 1e-6, 100.0 - 1e-6):
        v = np.zeros(table.shape[1] + 200)
        model.add_bits(v, 0, dt, np.array([x * dt - t_table]), np.ones(1), table, t_table)
        placed.append(v)
    assert np.abs(placed[1] - placed[0]).max() < 1e-3 * np.abs(placed[0]).max()
    assert np.abs(placed[2] - placed[0]).max() < 1e-3 * np.abs(placed[0]).max()


def plain_pulses(v, k_base, dt, bit_time, bit_level, table, t_table):
    rows, taps = table.shape
    for t_bit, level in zip(bit_time, bit_level):
        x = (t_bit + t_table) * (1.0 / dt) - k_base
        first = math.ceil(x)
        row = round((first - x) * rows)
        if row == rows:
            first, row = first - 1, 0
        low, high = max(0, first), min(len(v), first + taps)
        if high > low:
            v[low:high] += level * table[row, low - first:high - first]
    return v


@pytest.mark.parametrize("ppm", [-5.0, -0.3, 0.0, 2.0, 5.0])
def test_copied_preamble_points_equal_the_plain_sum_bit_for_bit(ppm):
    dt = UI / model.POINTS_PER_UI
    table, t_table = model.polyphase_table(NOMINAL, dt)
    bursts = model.sequence(model.Burst(t_start=3.3 * UI, vppd=0.6, bits_sent=1500, ppm=ppm),
                            model.Burst(t_start=3 * model.STEP, vppd=40e-3, preamble_bits=1200, payload_bits=300,
                                        payload="prbs7", ppm=-ppm),
                            model.Burst(t_start=0.0, vppd=0.2, preamble_bits=2000, payload="ones", payload_bits=600))
    symbols = [burst.symbols() for burst in bursts]
    bit_time, bit_level = (np.concatenate(parts) for parts in zip(*symbols))
    k_base = 37
    n_points = int(bursts[-1].t_end / dt) - 500

    # a fresh block, and the last two bursts added to one that already holds the first
    v = np.zeros(n_points)
    copied = model.add_bits(v, k_base, dt, bit_time, bit_level, table, t_table, 0)
    expected = plain_pulses(np.zeros(n_points), k_base, dt, bit_time, bit_level, table, t_table)
    assert np.array_equal(v.view(np.uint64), expected.view(np.uint64))
    assert copied > n_points / 2

    v = plain_pulses(np.zeros(n_points), k_base, dt, *symbols[0], table, t_table)
    filled = int(np.flatnonzero(v)[-1]) + 1
    later = np.concatenate([symbols[1][0], symbols[2][0]]), np.concatenate([symbols[1][1], symbols[2][1]])
    copied = model.add_bits(v, k_base, dt, *later, table, t_table, filled)
    assert np.array_equal(v.view(np.uint64), expected.view(np.uint64))
    assert copied > 0


def reference_decisions(params, bursts, jitter, noise, offset, words):
    """The same link written plainly: pulses added bit by bit, lfilter and np.tanh, np.interp sampling."""
    dt = UI / model.POINTS_PER_UI
    table, t_table = model.polyphase_table(params, dt)
    rows, taps = table.shape
    n_points = (words + 2) * model.WORD_BITS * model.POINTS_PER_UI + taps
    v = np.zeros(n_points)
    for burst in bursts:
        for t_bit, level in zip(*burst.symbols()):
            x = (t_bit + t_table) / dt
            first = math.ceil(x)
            row = round((first - x) * rows)
            if row == rows:
                first, row = first - 1, 0
            v[first:first + taps] += level * table[row][:n_points - first]
    v = v + offset
    for stage in params.la_stages:
        b, a = model.stage_coefficients(stage, dt)
        v = stage.v_sat * np.tanh(signal.lfilter(b, a, v) / stage.v_sat)
    t_grid = np.arange(n_points) * dt + model.la_delay(params)
    t_phase = model.sampling_phases(params)
    ui_index = np.arange(words * model.WORD_BITS)
    t_sample = ui_index[:, None] * UI + t_phase[None, :] + jitter.reshape(-1)[:, None]
    return (np.interp(t_sample, t_grid, v) + noise.reshape(-1, 8) > 0).astype(np.uint8)


def test_flags_are_blind_from_the_read_to_the_window_after_flag_clr():
    # 32 UI to flag_clr and 200 ps after it end 34.06 UI after the read; the later samples of flags 0 to 6
    # fall 0.59 to 1.34 UI into each UI (one step apart), and flag 7's, sampler 0, 0.46 UI
    assert NOMINAL.t_flag_clr == pytest.approx(32 * UI) and NOMINAL.t_blind == pytest.approx(200e-12)
    blind = model.blind_window(NOMINAL, model.sampling_phases(NOMINAL))
    assert blind.sum(axis=0).tolist() == [34, 34, 34, 34, 33, 33, 33, 34]
    assert all(np.array_equal(column, np.arange(model.WORD_BITS) < column.sum()) for column in blind.T)

    early = model.blind_window(NOMINAL.replace(t_flag_clr=10 * UI, t_blind=0.7 * UI), model.sampling_phases(NOMINAL))
    assert early.sum(axis=0).tolist() == [11, 10, 10, 10, 10, 10, 10, 11]
    assert not model.blind_window(NOMINAL.replace(t_flag_clr=0.0, t_blind=0.0), model.sampling_phases(NOMINAL)).any()


def test_numba_link_matches_a_plain_numpy_link_bit_for_bit():
    params = NOMINAL.replace(t_blind=8 * UI, t_flag_clr=20 * UI)
    bursts = [model.burst_at(1, 0.37, 40e-3, payload_bits=300, payload="prbs7", ppm=4.0, bits_sent=700),
              model.Burst(t_start=8.3 * 128 * UI, vppd=0.3, preamble_bits=40, payload_bits=200)]
    link = model.WordLink(params, bursts, seed=7, v_os=1e-3)
    words = 12
    decisions, jitter, noise, flags, data = [], [], [], [], []
    for _ in range(words):
        word_flags, word_data = link.word(0b00110000, 35)
        decisions.append(link.decisions.copy())
        jitter.append(link.jitter.copy())
        noise.append(link.noise.copy())
        flags.append(word_flags)
        data.append(word_data)
    decisions = np.concatenate(decisions)
    offset = 1e-3 + (35 - 32) * params.dac_lsb
    expected = reference_decisions(params, bursts, np.array(jitter), np.array(noise), offset, words)
    assert np.count_nonzero(expected != decisions) == 0

    # flags outside the blind window, and data of sampler 4
    blind = model.blind_window(params, model.sampling_phases(params))
    previous = 0
    for w in range(words):
        block = expected[w * 128:(w + 1) * 128]
        later = np.column_stack([block[:, 1:], np.append(block[1:, 0], 0)])
        changes = (block != later) & ~blind
        changes[:, 7] = np.append(previous != block[0, 0], block[:-1, 7] != block[1:, 0]) & ~blind[:, 7]
        previous = block[-1, 7]
        assert flags[w] == sum(1 << k for k in range(8) if changes[:, k].any())
        assert data[w] == sum(int(bit) << n for n, bit in enumerate(block[:, 4]))
    assert any(flags) and any(data)


def test_link_waveform_on_16_points_a_ui_follows_the_fine_grid():
    # the link (pulse table, numba recursion at UI/16) against sampler_waveform (FFT, lfilter at UI/256)
    params = NOMINAL.replace(t_rj_rms=0.0, t_dj_pp=0.0)
    burst = model.Burst(t_start=1e-9 + 0.37 * UI, vppd=40e-3, preamble_bits=16, payload_bits=600, payload="prbs7")
    link = model.WordLink(params, [burst], 1, v_os=0.0)
    for _ in range(6):
        link.word(1, 32)
    k = np.arange(link.k_base, link.k_done)
    t_link, v_link = k * link.dt + link.t_la, link.v_out[k - link.k_base]
    starts, levels = burst.symbols()
    t_fine, v_fine = model.sampler_waveform(params, np.append(0.0, starts), np.append(0.0, 2 * levels),
                                            t_link[-1], dt=UI / 256)
    edges = []
    for t, v in ((t_link, v_link), (t_fine, v_fine)):
        inside = (t > 3e-9) & (t < burst.t_end - 1e-9)
        edges.append(np.sort(np.concatenate([measure.crossings(t[inside], v[inside], 0.0, edge) for edge in (1, -1)])))
    assert len(edges[0]) == len(edges[1]) > 200
    assert np.abs(edges[0] - edges[1]).max() < 0.5e-12


def test_noise_flips_idle_samples_at_the_gaussian_rate():
    # 1.5 sigma of residual offset: each idle sample reads 0 with odds of 6.7%
    params = NOMINAL.replace(t_dj_pp=0.0)
    link = model.WordLink(params, (), seed=3, v_os=1.5 * params.v_noise_rms)
    zeros = 0
    for _ in range(40):
        link.word(1, 32)
        zeros += np.count_nonzero(link.decisions == 0)
    assert zeros / (40 * 128 * 8) == pytest.approx(0.0668, rel=0.1)


def test_burst_bits_start_with_the_preamble_and_are_cut():
    burst = model.Burst(t_start=0.0, vppd=0.1, preamble_bits=16, payload_bits=127, payload="prbs7", bits_sent=100)
    bits = burst.bits()
    assert len(bits) == 100
    assert bits[:16].tolist() == [1, 0] * 8
    assert np.array_equal(bits[16:], prbs.prbs7(84))
    t, levels = burst.symbols()
    assert set(levels.tolist()) == {0.05, -0.05}


def test_a_burst_added_after_the_block_was_filled_is_seen_at_once():
    link = model.WordLink(NOMINAL, (), 1, v_os=0.0)
    link.word(1, 32)
    link.add(model.burst_at(2, 0.5, 0.2))
    flags = [link.word(1, 32)[0] for _ in range(6)]
    first = next(word for word, value in enumerate(flags, start=1) if 0 < bin(value).count("1") <= 4)
    assert first in (2, 3)


# prbs generators

def test_prbs31_first_bits_from_the_all_ones_state():
    # b[n] = b[n-28] ^ b[n-31] with b[-31..-1] all ones
    expected = "0" * 28 + "111" + "0" * 25 + "111111"
    assert "".join(map(str, prbs.prbs(31, len(expected)))) == expected


def test_prbs31_and_prbs7_obey_their_recurrences():
    bits = prbs.prbs(31, 5000).astype(int)
    assert np.array_equal(bits[31:], bits[3:-28] ^ bits[:-31])
    seven = prbs.prbs7(254).astype(int)
    assert np.array_equal(seven[:127], seven[127:])
    assert seven[:127].sum() == 64


# pick rule

@pytest.mark.parametrize("flags, expected", [
    (0b00011000, 0),
    (0b00001000, 0),
    (0b00011100, 0),
    (0b00000011, 5),
    (0b10000001, 4),
])
def test_pick_rule_on_the_centroid_cases(flags, expected):
    assert logic.pick_phase_code(logic.flag_counts(flags)) == expected
    assert measure.pick_phase([(flags >> k) & 1 for k in range(8)])[0] == expected


def test_pick_error_is_the_distance_in_steps_both_ways():
    t_phase = model.sampling_phases(NOMINAL).tolist()
    centre = t_phase[5] + 0.2 * model.STEP
    assert model.pick_error(t_phase, 1 << 5, centre) == (pytest.approx(-0.2), True)
    assert model.pick_error(t_phase, 1 << 6, centre) == (pytest.approx(0.8), True)
    assert model.pick_error(t_phase, 1 << 4, centre) == (pytest.approx(-1.2), False)
    assert model.pick_error(t_phase, 1 << 1, centre) == (pytest.approx(-4.2 + 8), False)
    assert model.pick_error(t_phase, 0b01100000, centre)[0] == pytest.approx(-0.2)


def test_logic_locks_within_one_step_on_quiet_bursts_at_every_arrival_step():
    params = NOMINAL.replace(t_dj_pp=0.0)
    timing = model.Timing(params)
    loop, ready = model.calibrated_loop(params, logic.Logic, 5)
    assert ready
    for step in range(8):
        model.wait_idle(loop, 1)
        t_word = loop.link.t_word + model.WORD_TIME
        burst = model.Burst(t_start=t_word + (17 + (step + 0.3) / 8) * UI, vppd=60e-3, bits_sent=model.cut_bits())
        loop.link.add(burst)
        error, within, t_reached, judged = model.run_burst(loop, burst, timing)
        assert judged and within and abs(error) <= 1.0 and t_reached < 400e-9


def test_a_burst_whose_judging_time_has_passed_is_not_judged():
    timing = model.Timing(NOMINAL)
    loop, _ = model.calibrated_loop(NOMINAL, logic.Logic, 5)
    stale = model.Burst(t_start=loop.link.t_word - model.ACQUIRE_WINDOW - model.WORD_TIME, vppd=0.1,
                        bits_sent=model.cut_bits())
    loop.link.add(stale)
    error, within, _, judged = model.run_burst(loop, stale, timing)
    assert not judged and not within and math.isnan(error)


def test_bursts_counts_only_the_judged_ones(monkeypatch):
    run_burst = model.run_burst
    calls = []

    def every_other(loop, burst, timing, t_window=model.ACQUIRE_WINDOW):
        calls.append(run_burst(loop, burst, timing, t_window))
        return calls[-1] if len(calls) % 2 else (math.nan, False, t_window, False)

    monkeypatch.setattr(closed_loop, "run_burst", every_other)
    errors, acquired, times, judged, _ = model.main_run(NOMINAL, logic.Logic, 11, 6, model.Timing(NOMINAL))
    assert len(calls) == 6 and judged == 3
    assert len(errors) == len(times) == 3 and len(acquired) == 6
    assert acquired.sum() == sum(within for _, within, _, _ in calls[::2])

    calls.clear()
    result = model.acquisition(NOMINAL, logic.Logic, 11, bursts=6, phases=1, per_phase=1, per_shift=1, idle_words=10)
    assert result["bursts"] == 3
    assert result["acquired_pct"] == pytest.approx(100 * sum(within for _, within, _, _ in calls[:6:2]) / 6)


def test_pick_spread_of_a_known_error_list():
    errors = np.array([0.5] * 700 + [-0.5] * 700 + [-0.85] * 400 + [0.95] * 170 + [-1.0] * 10 + [1.05] * 16
                      + [-1.5] * 3 + [2.5])
    spread = model.pick_spread(np.random.default_rng(3).permutation(errors))
    assert spread == {"pick_within_0p8_pct": pytest.approx(70.0), "pick_within_0p9_pct": pytest.approx(90.0),
                      "pick_within_1p0_pct": pytest.approx(99.0), "pick_error_p999_steps": pytest.approx(1.5),
                      "pick_error_worst_steps": pytest.approx(2.5)}
    assert all(math.isnan(value) for value in model.pick_spread([]).values())


def test_acquisition_returns_numbers_for_a_short_run():
    result = model.acquisition(NOMINAL, logic.Logic, 11, bursts=20, phases=2, per_phase=1, per_shift=1,
                               idle_words=100)
    assert all(isinstance(value, float) and not math.isnan(value) for value in result.values())
    assert result["bursts"] == 20
    assert result["acquired_pct"] == 100.0
    assert result["pick_within_1p0_pct"] == 100.0


def test_payload_at_5_ppm_is_received_without_error():
    result = model.payload_errors(NOMINAL, 2, bits=3000, starts=((5.0, 3.2), (-5.0, 5.3)))
    assert {name: result[name] for name in ("check_errors", "errors", "slips", "bits")} == {
        "check_errors": 0, "errors": 0, "slips": 0, "bits": 6000}


# cost

def test_cost_per_bit_is_under_2_5_us():
    burst = model.burst_at(0, 0.3, 40e-3, preamble_bits=800, payload_bits=200000, payload="prbs7", ppm=3.0)
    link = model.WordLink(NOMINAL, [burst], seed=4)
    for _ in range(4):
        link.word(1, 32)
    words = 400
    costs = []
    for _ in range(3):
        start = time.process_time()
        for _ in range(words):
            link.word(0b10, 32)
        costs.append((time.process_time() - start) / (words * model.WORD_BITS))
    assert min(costs) < 2.5e-6
