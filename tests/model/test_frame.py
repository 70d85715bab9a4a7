import numpy as np

from snorx import model
from snorx.model import closed_loop
from snorx.model.closed_loop import Frame
from snorx.model.logic import Logic

NOMINAL = model.CornerParams.nominal()


def decisions(first_ui, edge_steps=3.5):
    """Sampler k in UI m reads bit floor(m + (k - edge_steps) / 8), counted from first_ui, modulo 256.

    With the edge between samplers 3 and 4, phase 7 in UI m and phase 0 in UI m + 1 read the same bit.
    """
    m = np.arange(first_ui, first_ui + model.WORD_BITS)[:, None]
    k = np.arange(model.PHASES)[None, :]
    return (np.floor(m + (k - edge_steps) / model.PHASES).astype(int) % 256).astype(np.uint8)


def stream_after_lag(words):
    return [int(bit) for bit in np.concatenate(words)[Frame.LAG:]]


def test_frame_drops_the_repeated_bit_on_a_move_from_7_to_0():
    frame = Frame()
    words = [frame.take(decisions(1), 7), frame.take(decisions(1 + model.WORD_BITS), 0)]
    assert frame.wraps == 1
    stream = stream_after_lag(words)
    assert stream == [(1 + n) % 256 for n in range(len(stream))]


def test_frame_takes_the_skipped_bit_on_a_move_from_0_to_7():
    frame = Frame()
    words = [frame.take(decisions(1), 0), frame.take(decisions(1 + model.WORD_BITS), 7)]
    assert frame.wraps == 1
    stream = stream_after_lag(words)
    assert stream == [n % 256 for n in range(len(stream))]


def test_reference_frame_repeats_and_skips():
    forward = np.concatenate([decisions(1)[:, 7], decisions(1 + model.WORD_BITS)[:, 0]])
    backward = np.concatenate([decisions(1)[:, 0], decisions(1 + model.WORD_BITS)[:, 7]])
    assert forward[model.WORD_BITS] == forward[model.WORD_BITS - 1]
    assert int(backward[model.WORD_BITS]) == (int(backward[model.WORD_BITS - 1]) + 2) % 256


def test_frame_lag_returns_on_an_idle_line():
    frame = Frame()
    frame.take(decisions(1), 7)
    frame.take(decisions(1 + model.WORD_BITS), 0)
    assert len(frame.pending) == Frame.LAG - 1
    frame.take(decisions(1 + 2 * model.WORD_BITS), 0, idle=True)
    assert len(frame.pending) == Frame.LAG


def test_payload_across_the_wrap_has_no_error_or_slip():
    # 40,000 bits at +5 ppm carry the eye centre 1.6 steps down, from 0.1 step above phase 0 past phase 7
    result = closed_loop.payload_run(NOMINAL, 2, Logic, 40000, 5.0, centre_steps=0.1)
    assert result["wraps"] >= 1
    assert (result["check_errors"], result["errors"], result["slips"], result["bits"]) == (0, 0, 0, 40000)


def test_reference_frame_slips_at_the_wrap(monkeypatch):
    class ReferenceFrame(Frame):
        def take(self, decisions, phase, idle=False):
            if self.phase is not None and abs(phase - self.phase) == model.PHASES - 1:
                self.wraps += 1
            self.phase = phase
            pending = np.concatenate((self.pending, decisions[:, phase]))
            self.pending = pending[model.WORD_BITS:]
            return pending[:model.WORD_BITS]

    monkeypatch.setattr(closed_loop, "Frame", ReferenceFrame)
    result = closed_loop.payload_run(NOMINAL, 2, Logic, 40000, 5.0, centre_steps=0.1)
    assert result["wraps"] >= 1
    assert result["slips"] == result["wraps"] and result["check_errors"] > 0
