import numpy as np
import pytest

from snorx.benches import spice, walk
from snorx.measure import prbs

UI = walk.UI
STEP = walk.STEP
T = np.arange(0.0, 4e-9, 0.5e-12)


def bench_clock(k, delay=5e-12):
    return np.sin(2 * np.pi * (T - spice.CLOCK_START - k * STEP - delay) / UI)


def held(values, edges, delay=20e-12):
    """A sampler output that takes each value delay after its clock edge."""
    v = np.full_like(T, 0.25 if values[0] else -0.25)
    for edge, value in zip(edges, values):
        v[T >= edge + delay] = 0.25 if value else -0.25
    return v


def grid(rows):
    """Sample grid of consecutive UIs, each row the eight samples of one UI."""
    samples = np.array(rows, dtype=bool)
    index = np.arange(len(samples))
    times = spice.CLOCK_START + index[:, None] * UI + np.arange(8)[None, :] * STEP
    return index, times, samples


# decisions

def test_read_decisions_follows_q_at_each_edge():
    edges = walk.measure.crossings(T, bench_clock(3), 0.0, +1)
    values = np.arange(len(edges)) % 3 == 0
    found, decisions = walk.read_decisions(T, bench_clock(3), held(values, edges), 0.0, 3.5e-9)
    assert np.allclose(found, edges[edges <= 3.5e-9])
    assert decisions.tolist() == values[:len(found)].tolist()
    _, inverted = walk.read_decisions(T, bench_clock(3), -held(values, edges), 0.0, 3.5e-9)
    assert inverted.tolist() == (~values[:len(found)]).tolist()


def test_read_decisions_rejects_garbled_input():
    clock = bench_clock(0)
    q = np.where(clock > 0, 0.2, -0.2)
    with pytest.raises(walk.WalkError):
        walk.read_decisions(T, clock, np.where(T > 1e-9, np.nan, q), 0.0, 3e-9)
    with pytest.raises(walk.WalkError):
        walk.read_decisions(T, clock, q[:-1], 0.0, 3e-9)
    with pytest.raises(walk.WalkError):
        walk.read_decisions(T, clock, q, 5e-9, 6e-9)
    with pytest.raises(walk.WalkError):
        walk.read_decisions(T, clock, q, 0.0, 4e-9, read_delay=UI)


def test_sample_grid_puts_each_sampler_in_its_ui():
    edges, decisions = [], []
    for k in range(8):
        found = walk.measure.crossings(T, bench_clock(k), 0.0, +1)
        edges.append(found)
        decisions.append(np.full(len(found), k % 2 == 1))
    index, times, samples = walk.sample_grid(edges, decisions)
    assert np.all(np.diff(index) == 1)
    assert np.all(np.diff(times, axis=1) > 0)
    assert samples[0].tolist() == [False, True] * 4
    with pytest.raises(walk.WalkError):
        walk.sample_grid(edges[:7], decisions[:7])


# flags

def test_flag_k_marks_samples_k_and_k_plus_one():
    rows = [[0] * 8] * 4 + [[0, 0, 0, 1, 1, 1, 1, 1], [1] * 8] * 6
    index, times, samples = grid(rows)
    expected = walk.expected_flags(index, times, samples, times[0, 0] - 1e-9, times[-1, 7] + 1e-9)
    assert expected == [0, 0, 1, 0, 0, 0, 0, 1]


def test_flag_seven_pairs_sample_seven_with_the_next_sample_zero():
    rows = [[0] * 8] * 4 + [[0] * 8, [1] * 8] * 6
    index, times, samples = grid(rows)
    expected = walk.expected_flags(index, times, samples, times[0, 0] - 1e-9, times[-1, 7] + 1e-9)
    assert expected == [0, 0, 0, 0, 0, 0, 0, 1]


def test_flags_count_only_edges_after_the_clear():
    # pair 1 differs only well before the clear, pair 5 only in its blind window, pair 6 after it
    rows = [[1, 0, 0, 0, 0, 0, 0, 0]] + [[0] * 8] * 30
    index, times, samples = grid(rows)
    clear = times[10, 0]
    samples[11, 6] = True
    samples[20, 7] = True
    assert walk.expected_flags(index, times, samples, clear, times[-1, 7]) == [0, 0, 0, 0, 0, None, 1, 1]


def test_flags_need_a_sample_in_the_counted_window():
    index, times, samples = grid([[0] * 8] * 4)
    with pytest.raises(walk.WalkError):
        walk.expected_flags(index, times, samples, times[0, 0], times[-1, 7])


def test_flag_mismatches_skip_unjudged_flags():
    expected = [1, 0, None, 0, 0, 0, 0, 1]
    assert walk.flag_mismatches(expected, [1, 0, 1, 0, 0, 0, 0, 1]) == (0, 7)
    assert walk.flag_mismatches(expected, [0, 1, 0, 0, 0, 0, 1, 1]) == (3, 7)
    assert walk.flag_mismatches(expected[::-1], [1, 1, 0, 0, 0, 0, 1, 0]) == (3, 7)
    with pytest.raises(walk.WalkError):
        walk.flag_mismatches(expected, [1, 0, 0])


# data through the mux

BOUNDARIES = 0.1e-9 + UI * np.arange(120)
BITS = prbs.prbs7(120)


def captures_with_delay(delay, slip=0):
    captures = BOUNDARIES[10:100] + UI / 2 + delay
    received = walk.sent_bits(captures - delay - slip * UI, BOUNDARIES, BITS)
    return captures, received


def test_sent_bits_reads_the_bit_on_the_pads():
    assert walk.sent_bits(BOUNDARIES[:20] + UI / 2, BOUNDARIES, BITS).tolist() == BITS[:20].astype(bool).tolist()
    with pytest.raises(walk.WalkError):
        walk.sent_bits([0.0], BOUNDARIES, BITS)
    with pytest.raises(walk.WalkError):
        walk.sent_bits([1e-9], BOUNDARIES, BITS[:-1])


@pytest.mark.parametrize("delay", [60e-12, 150e-12, 300e-12])
def test_latency_is_found_within_a_step(delay):
    captures, received = captures_with_delay(delay)
    latency, errors = walk.find_latency(captures, received, BOUNDARIES, BITS)
    assert errors == 0
    assert latency == pytest.approx(delay, abs=STEP)


def test_latency_moves_a_ui_with_a_slipped_bit():
    captures, received = captures_with_delay(150e-12, slip=1)
    latency, errors = walk.find_latency(captures, received, BOUNDARIES, BITS)
    assert errors == 0
    assert latency == pytest.approx(150e-12 + UI, abs=STEP)


def test_phase_offset_wraps_and_tells_a_step():
    reference = spice.CLOCK_START + 3 * STEP
    times = reference + 5e-12 + UI * np.arange(10)
    assert walk.phase_offset(times, reference) == pytest.approx(5e-12)
    early = walk.phase_offset(times - 10e-12, reference)
    assert early == pytest.approx(UI - 5e-12)
    assert walk.phase_distance(early, 5e-12) == pytest.approx(10e-12)
    assert walk.phase_distance(5e-12, early) == pytest.approx(10e-12)
    assert walk.phase_distance(walk.phase_offset(times + STEP, reference), 5e-12) > STEP / 2
    spread = reference + UI * np.arange(8) + STEP * np.arange(8)
    assert walk.phase_offset(spread, reference) is None
    assert walk.phase_distance(None, 5e-12) > STEP / 2
    with pytest.raises(walk.WalkError):
        walk.phase_offset([], reference)


# divider clocks

def square(half, first=1, swing=0.25):
    return np.where((T // half) % 2 == 0, first * swing, -first * swing)


def test_clean_clock_has_no_fault():
    half = 2 * UI
    faults, pulses = walk.pulse_faults(T, square(half), 0.5e-9, 3.5e-9, half)
    assert faults == 0
    assert pulses == pytest.approx(3e-9 / half, abs=2)


def test_clock_at_half_the_rate_fails_every_pulse():
    half = 2 * UI
    faults, pulses = walk.pulse_faults(T, square(2 * half), 0.5e-9, 3.5e-9, half)
    assert faults == pulses


def test_runt_lost_edge_and_shallow_pulse_are_faults():
    half = 2 * UI
    clock = square(half)
    runt = clock.copy()
    runt[(T > 1.0e-9) & (T < 1.0e-9 + 0.3 * half)] *= -1
    assert walk.pulse_faults(T, runt, 0.5e-9, 3.5e-9, half)[0] >= 1

    lost = clock.copy()
    index = np.searchsorted(T, 2 * half * 6)
    lost[index:] = np.where(T[index:] < 2 * half * 6 + half, lost[index - 1], -lost[index:])
    assert walk.pulse_faults(T, lost, 0.5e-9, 3.5e-9, half)[0] >= 1

    shallow = np.where((T > 2.0e-9) & (T < 2.0e-9 + 3 * half), 0.2 * clock, clock)
    assert walk.pulse_faults(T, shallow, 0.5e-9, 3.5e-9, half)[0] >= 1

    with pytest.raises(walk.WalkError):
        walk.pulse_faults(T, np.where(T > 1e-9, np.nan, clock), 0.5e-9, 3.5e-9, half)
    with pytest.raises(walk.WalkError):
        walk.pulse_faults(T, np.full_like(T, 0.25), 0.5e-9, 3.5e-9, half)


def divided(source, delay=20e-12, skip=None, extra=None):
    rising = walk.measure.crossings(T, source, 0.0, +1)
    toggles = [edge + delay for index, edge in enumerate(rising) if index != skip]
    if extra is not None:
        toggles = sorted(toggles + [rising[extra] + delay + UI / 2])
    state = np.searchsorted(np.array(toggles), T) % 2
    return np.where(state == 0, -0.25, 0.25)


def test_divider_toggles_once_per_input_edge():
    source = square(UI / 2)
    assert walk.toggle_faults(T, divided(source), source, 0.5e-9, 3.5e-9)[0] == 0
    assert walk.toggle_faults(T, divided(source, skip=20), source, 0.5e-9, 3.5e-9)[0] == 1
    assert walk.toggle_faults(T, divided(source, extra=20), source, 0.5e-9, 3.5e-9)[0] == 1
    assert walk.toggle_faults(T, divided(square(UI)), source, 0.5e-9, 3.5e-9)[0] > 10


# demultiplexed stream

WORD = 8 * UI
SENT = prbs.prbs7(200, seed=walk.DATA_SEED)


def demux_outputs(stream, first_rise=0.1e-9, delay=30e-12):
    """The word clock and D0 to D7, output k taking bit k of each word delay after each rise of the clock."""
    clock = np.sin(2 * np.pi * (T - first_rise) / WORD)
    words = np.asarray(stream, dtype=bool)[:len(stream) // 8 * 8].reshape(-1, 8)
    lanes = []
    for k in range(8):
        lane = np.full_like(T, -0.25)
        for n, word in enumerate(words):
            lane[T >= first_rise + n * WORD + delay] = 0.25 if word[k] else -0.25
        lanes.append(lane)
    return clock, lanes


def test_decode_reads_output_k_as_bit_k_of_each_word():
    stream = SENT[10:58]
    clock, lanes = demux_outputs(stream)
    received, strobes = walk.decode_stream(T, lanes, clock, 0.0, T[-1])
    assert len(strobes) == 5
    assert np.allclose(np.diff(strobes), WORD)
    assert received.tolist() == stream[:40].astype(bool).tolist()
    later, _ = walk.decode_stream(T, lanes, clock, 1.0e-9, T[-1])
    assert later.tolist() == stream[8:40].astype(bool).tolist()


def test_decode_rejects_garbled_input():
    clock, lanes = demux_outputs(SENT[:48])
    with pytest.raises(walk.WalkError):
        walk.decode_stream(T, lanes[:7], clock, 0.0, T[-1])
    with pytest.raises(walk.WalkError):
        walk.decode_stream(T, lanes[:7] + [np.where(T > 1e-9, np.nan, lanes[7])], clock, 0.0, T[-1])
    with pytest.raises(walk.WalkError):
        walk.decode_stream(T, lanes, clock[:-1], 0.0, T[-1])
    with pytest.raises(walk.WalkError):
        walk.decode_stream(T, lanes, clock, 0.6e-9, 1.2e-9)


def test_clean_stream_has_no_error_or_slip():
    errors, slips, indices = walk.align_stream(SENT[20:140], SENT)
    assert (errors, slips) == (0, 0)
    assert indices.tolist() == list(range(20, 140))


@pytest.mark.parametrize("place", [30, 61, 90])
def test_dropped_bit_is_one_slip(place):
    received = np.delete(SENT[20:141], place)
    errors, slips, indices = walk.align_stream(received, SENT)
    assert (errors, slips) == (0, 1)
    assert indices[0] == 20 and indices[-1] == 140


@pytest.mark.parametrize("place", [30, 61, 90])
def test_repeated_bit_is_one_slip(place):
    received = np.insert(SENT[20:139], place, SENT[20 + place])
    errors, slips, indices = walk.align_stream(received, SENT)
    assert (errors, slips) == (0, 1)
    assert indices[0] == 20 and indices[-1] == 138


@pytest.mark.parametrize("place", [0, 61, 119])
def test_wrong_bit_is_an_error_and_no_slip(place):
    received = SENT[20:140].copy()
    received[place] ^= 1
    errors, slips, indices = walk.align_stream(received, SENT)
    assert (errors, slips) == (1, 0)
    assert indices.tolist() == list(range(20, 140))


def test_slips_and_errors_add_up():
    received = np.insert(np.delete(SENT[20:141], 30), 80, SENT[100])
    received[50] ^= 1
    received[110] ^= 1
    assert walk.align_stream(received, SENT)[:2] == (2, 2)


def test_decoded_stream_with_a_dropped_bit_fails():
    stream = np.delete(SENT[10:59], 21)
    clock, lanes = demux_outputs(stream)
    received, _ = walk.decode_stream(T, lanes, clock, 0.0, T[-1])
    assert walk.align_stream(received, SENT)[:2] == (0, 1)


def test_stream_alignment_needs_bits():
    with pytest.raises(walk.WalkError):
        walk.align_stream([], SENT)
    with pytest.raises(walk.WalkError):
        walk.align_stream(SENT, SENT[:100])


# stimulus

def test_walk_visits_every_phase_and_crosses_the_wrap_both_ways():
    segments = walk.schedule()
    phases = [segment.phase for segment in segments]
    assert sorted(set(phases)) == list(range(8))
    assert [steps for _, steps in walk.wraps(segments)] == [-1, 1]
    spans = walk.select_spans(segments)
    for before, segment in zip(segments[:-1], segments[1:]):
        probe = segment.start + walk.OVERLAP / 2
        high = [k for k in range(8) if any(start <= probe < stop for start, stop in spans[k])]
        assert high == sorted([segment.phase, before.phase])
    for segment in segments:
        probe = (segment.settled + segment.stop) / 2
        assert [k for k in range(8) if any(start <= probe < stop for start, stop in spans[k])] == [segment.phase]


def test_walk_moves_one_step_at_a_time():
    assert walk.move(7, 0) == 1
    assert walk.move(0, 7) == -1
    assert walk.move(3, 4) == 1
    with pytest.raises(walk.WalkError):
        walk.move(2, 4)
    with pytest.raises(walk.WalkError):
        walk.shifts(walk.schedule([0, 1, 1]))


def test_data_follows_the_selected_phase():
    segments = walk.schedule()
    boundaries = walk.bit_boundaries(segments[-1].stop, walk.shifts(segments))
    for segment in segments:
        inside = (boundaries > segment.start + UI) & (boundaries < segment.stop)
        moved = (boundaries[inside] - boundaries[0] - segment.phase * STEP + UI / 2) % UI - UI / 2
        assert np.allclose(moved, 0.0, atol=1e-15)


def test_missing_vector_fails():
    with pytest.raises(walk.WalkError):
        walk.vector({"time": T}, "v(f0)")


def test_every_settled_phase_sees_data_edges():
    # the mux output lags the pads by one to two UI, and a phase needs an edge of the mux output to be judged
    sent = walk.stimulus()
    for segment in sent.segments:
        for lag in UI * np.arange(4):
            inside = np.flatnonzero((sent.boundaries > segment.settled + walk.MUX_SETTLE - lag)
                                    & (sent.boundaries < segment.stop - lag))
            assert np.count_nonzero(sent.bits[inside] != sent.bits[inside - 1]) >= (2 if UI / 2 < lag < 3 * UI else 1)
