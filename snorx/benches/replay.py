"""The lane's demux streams replayed through the shift-and-load's bit order and the RTL's PRBS7 checker."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from snorx import measure
from snorx.benches import rtl
from snorx.measure import bit_order, prbs

LANES = bit_order.LANES
WORD_BITS = bit_order.WORD_BITS
PHASES = WORD_BITS // LANES
HISTORY_BITS = 7

# register map of rtl/reg_block.sv
CONTROL = 0
ERRORS = 3
PRBS31_BIT = 0
WORD_ERRORS_SHIFT = 16
WORD_ERRORS_MASK = 0xff

JUDGED = "judged"
BEFORE = "before"


class ReplayError(Exception):
    pass


@dataclass
class Word:
    phase: int
    start: int
    data128: int
    kind: str = ""
    errors: int = None


@dataclass
class Replay:
    words: list
    payload_start: int

    def of_kind(self, kind):
        return [word for word in self.words if word.kind == kind]

    @property
    def phases(self):
        return sorted({word.phase for word in self.of_kind(JUDGED)})

    @property
    def errors(self):
        return sum(word.errors for word in self.of_kind(JUDGED))

    @property
    def errors_before(self):
        return sum(word.errors for word in self.of_kind(BEFORE))

    @property
    def locked(self):
        return bool(self.of_kind(JUDGED)) and self.errors == 0

    def figures(self):
        return {
            "replay_phases": len(self.phases),
            "replay_words": len(self.of_kind(JUDGED)),
            "replay_errors": self.errors,
            "replay_locked": int(self.locked),
            "replay_errors_before": self.errors_before,
        }

    def table(self):
        lines = ["phase first_bit_from_payload kind errors"]
        for word in self.words:
            lines.append(f"{word.phase} {word.start - self.payload_start} {word.kind or '-'} {word.errors}")
        return "\n".join(lines) + "\n"


def lane_streams(received):
    """Streams D0..D7, one bit a fall of CKO, from the decoded bits in time order."""
    bits = np.asarray(received)
    if bits.ndim != 1 or len(bits) == 0 or len(bits) % LANES:
        raise ReplayError(f"{bits.size} decoded bits do not make whole cycles of {LANES} lanes")
    if np.any((bits != 0) & (bits != 1)):
        raise ReplayError("the decoded stream holds values other than 0 and 1")
    return bits.astype(np.uint8).reshape(-1, LANES).T


def phase_words(lanes, phase):
    """Every whole data128 word when a word starts at cycle `phase` modulo 16.

    Word starts are counted in bits of the decoded stream. One word of zero cycles is placed ahead of the
    first decoded cycle, so that the word before a boundary near the start can still be formed. Zeros are
    the reset value of the logic's word registers and read no PRBS7 error.
    """
    lanes = bit_order.cycles(lanes).T
    padded = np.concatenate([np.zeros((LANES, PHASES), dtype=np.uint8), lanes], axis=1)
    words = bit_order.words128(bit_order.loads(padded, phase))
    first = (phase - PHASES) * LANES
    return [Word(phase, first + index * WORD_BITS, data) for index, data in enumerate(words)]


def mark(words, payload_start, payload_bits):
    """Mark the words that lie inside the payload with their history, and the word before the first of them."""
    judged = [index for index, word in enumerate(words)
              if word.start - HISTORY_BITS >= payload_start and word.start + WORD_BITS <= payload_start + payload_bits]
    for index in judged:
        words[index].kind = JUDGED
    if judged:
        words[judged[0] - 1].kind = BEFORE
    return bool(judged)


def checker_errors(words, folder):
    """PRBS7 checker errors of each word, read from the ERRORS register of the RTL on Icarus."""
    stimulus = [(0, 0, None, CONTROL)]
    index_of = []
    for phase_list in words:
        # a zero word clears the history that the previous phase left
        stimulus.append((0, 0, None, ERRORS))
        for word in phase_list:
            index_of.append(len(stimulus))
            stimulus.append((0, word.data128, None, ERRORS))
    stimulus.append((0, 0, None, ERRORS))

    try:
        outputs = rtl.run(stimulus, folder)
    except FileNotFoundError as error:
        raise ReplayError(f"{error.filename} is not installed; the replay needs Icarus Verilog") from None
    except rtl.RtlError as error:
        raise ReplayError(str(error)) from None

    if (outputs[0]["reg_rdata"] >> PRBS31_BIT) & 1:
        raise ReplayError("the checker comes out of reset set to PRBS31")
    for position, word in zip(index_of, (word for phase_list in words for word in phase_list)):
        if outputs[position]["data128"] != word.data128:
            raise ReplayError(f"the RTL's data128 differs from the replayed word of phase {word.phase} at bit {word.start}")

        # the checker registers a word's errors at the clk_word edge that loads the next word
        word.errors = (outputs[position + 1]["reg_rdata"] >> WORD_ERRORS_SHIFT) & WORD_ERRORS_MASK


def replay(lanes, payload_start, payload_bits, folder):
    """Replay of every word boundary that puts a whole word with its history inside the payload."""
    try:
        lanes = bit_order.cycles(lanes).T
    except bit_order.BitOrderError as error:
        raise ReplayError(str(error)) from None
    decoded = lanes.shape[1] * LANES
    if payload_start < 0 or payload_bits <= 0 or payload_start + payload_bits > decoded:
        raise ReplayError(f"a payload of {payload_bits} bits from bit {payload_start} does not fit in {decoded} decoded bits")

    chosen = []
    for phase in range(PHASES):
        words = phase_words(lanes, phase)
        if mark(words, payload_start, payload_bits):
            chosen.append(words)
    if not chosen:
        raise ReplayError(f"too few bits: {payload_bits} payload bits hold no {WORD_BITS}-bit word with its "
                          f"{HISTORY_BITS} bits of history at any of the {PHASES} word boundaries")

    checker_errors(chosen, folder)
    result = Replay([word for words in chosen for word in words], payload_start)
    Path(folder, "replay.txt").write_text(result.table())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snorx.benches.replay",
                                     description="replay a finished lane run's received.txt through the RTL")
    parser.add_argument("run", type=Path, help="lane run folder holding received.txt")
    parser.add_argument("--payload-bits", type=int, required=True, help="PRBS7 payload bits that the run sent")
    parser.add_argument("--out", type=Path, help="folder for the RTL run, by default replay/ in the run folder")
    args = parser.parse_args(argv)
    try:
        path = args.run / "received.txt"
        if not path.is_file():
            raise ReplayError(f"{path} does not exist")
        text = path.read_text().strip()
        if not text or set(text) - {"0", "1"}:
            raise ReplayError(f"{path} holds something other than one line of 0 and 1")
        received = np.array([int(bit) for bit in text], dtype=np.uint8)
        payload = prbs.prbs7(args.payload_bits)
        offset, errors = measure.align(received, payload)
        result = replay(lane_streams(received), offset, len(payload), args.out or args.run / "replay")
    except (ReplayError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    for name, value in result.figures().items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
