import numpy as np
import pytest

from snorx.benches import replay
from snorx.measure import bit_order, prbs

BEFORE_BITS = 48
PAYLOAD_BITS = 144


def stream(payload_bits=PAYLOAD_BITS):
    """1010 preamble, then PRBS7 past the payload, as the lane bench decodes it."""
    bits = np.concatenate([np.tile([1, 0], BEFORE_BITS // 2), prbs.prbs7(payload_bits + 8)])
    return bits.astype(np.uint8)


def run(lanes, tmp_path, payload_bits=PAYLOAD_BITS):
    return replay.replay(lanes, BEFORE_BITS, payload_bits, tmp_path)


def test_clean_stream_locks_with_no_error(tmp_path):
    result = run(replay.lane_streams(stream()), tmp_path)
    assert result.phases == [7, 8]
    assert result.figures() == {"replay_phases": 2, "replay_words": 2, "replay_errors": 0, "replay_locked": 1,
                                "replay_errors_before": 62}
    assert (tmp_path / "replay.txt").read_text().splitlines()[2] == "7 8 judged 0"


def test_lanes_are_the_columns_of_each_cycle():
    bits = np.zeros(16)
    bits[9] = 1
    lanes = replay.lane_streams(bits)
    assert lanes.shape == (8, 2)
    assert lanes[1].tolist() == [0, 1]
    assert lanes.sum() == 1


@pytest.mark.parametrize("order", [[0, 1, 5, 3, 4, 2, 6, 7], [0, 4, 2, 6, 1, 5, 3, 7]])
def test_lanes_out_of_order_give_errors(tmp_path, order):
    result = run(replay.lane_streams(stream())[order], tmp_path)
    assert result.figures()["replay_words"] == 2
    assert result.errors > 0
    assert not result.locked


def test_swapped_loads_give_errors(tmp_path, monkeypatch):
    def swapped(data64s):
        return [data64s[index + 1] | (data64s[index] << 64) for index in range(0, len(data64s) - 1, 2)]

    monkeypatch.setattr(bit_order, "words128", swapped)
    result = run(replay.lane_streams(stream()), tmp_path)
    assert result.errors > 0
    assert not result.locked


def test_one_flipped_bit_gives_errors_in_its_words(tmp_path):
    bits = stream()
    bits[BEFORE_BITS + 100] ^= 1
    result = run(replay.lane_streams(bits), tmp_path)
    # the bit itself and the two bits that take it as a tap
    assert [word.errors for word in result.of_kind("judged")] == [3, 3]
    assert result.figures()["replay_locked"] == 0


def test_history_comes_from_the_word_before(tmp_path):
    # the last bit before the phase 7 word, inside the phase 8 word's predecessor
    bits = stream()
    bits[56 - 1] ^= 1
    result = run(replay.lane_streams(bits), tmp_path)
    assert [(word.phase, word.errors) for word in result.of_kind("judged")] == [(7, 2), (8, 0)]


def test_too_few_bits_fail(tmp_path):
    with pytest.raises(replay.ReplayError, match="too few bits"):
        run(replay.lane_streams(stream(96)), tmp_path, payload_bits=96)
    with pytest.raises(replay.ReplayError, match="does not fit"):
        run(replay.lane_streams(stream(96)), tmp_path, payload_bits=PAYLOAD_BITS)


@pytest.mark.parametrize("bits", [np.ones(12), np.array([]), np.full(16, 2)])
def test_garbled_stream_fails(bits):
    with pytest.raises(replay.ReplayError):
        replay.lane_streams(bits)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(replay.ReplayError, match="Icarus"):
        run(replay.lane_streams(stream()), tmp_path)


def test_command_line_on_a_received_file(tmp_path, capsys):
    (tmp_path / "received.txt").write_text("".join(map(str, stream())) + "\n")
    assert replay.main([str(tmp_path), "--payload-bits", "144"]) == 0
    assert "replay_locked = 1" in capsys.readouterr().out
    (tmp_path / "received.txt").write_text("0101x\n")
    assert replay.main([str(tmp_path), "--payload-bits", "144"]) == 1
