import numpy as np

from snorx.measure import prbs
from snorx.model import channel
from snorx.model.params import UI

T_IDLE = 1e-9
STRONG_BITS = 16
STRONG_VPPD = 0.6
WEAK_VPPD = 0.04
WEAK_PHASE_UI = 0.37
PREAMBLE_BITS = 16
# holds a whole data128 word and the 7 bits that its PRBS7 check needs, wherever the word boundary falls
PAYLOAD_BITS = 144
TAIL_BITS = 24
STRONG_SEED = 0x35
TIA_EDGE_2080 = 35e-12
MODEL_PREAMBLE_BITS = 4800

# the LA delay is small beside the channel's, so one estimate serves every corner
LA_DELAY = 60e-12
SHIFTER_DELAY = 0.4e-9


def weak_bits():
    payload = prbs.prbs7(PAYLOAD_BITS + TAIL_BITS)
    preamble = np.tile([1, 0], PREAMBLE_BITS // 2).astype(np.uint8)
    return preamble, payload[:PAYLOAD_BITS], payload


def timeline():
    t_weak = T_IDLE + (STRONG_BITS + WEAK_PHASE_UI) * UI
    t_arrive = channel.delay_s() + LA_DELAY
    t_payload = t_weak + PREAMBLE_BITS * UI
    return {
        "t_weak": t_weak,
        "t_payload": t_payload,
        "t_clear_off": t_weak + t_arrive + 2 * UI,
        "t_flags": t_payload + t_arrive + SHIFTER_DELAY,
        "t_power": (t_payload + t_arrive, t_payload + t_arrive + PAYLOAD_BITS * UI),
        "t_stop": t_payload + (PAYLOAD_BITS + TAIL_BITS) * UI,
    }


def tia_levels():
    """Differential open-circuit level of each symbol and its start time; twice the swing across the matched load."""
    preamble, _, payload = weak_bits()
    strong = prbs.prbs7(STRONG_BITS, seed=STRONG_SEED)
    starts = [0.0] + [T_IDLE + n * UI for n in range(STRONG_BITS)]
    levels = [0.0] + [STRONG_VPPD * (2 * int(bit) - 1) for bit in strong]
    t_weak = timeline()["t_weak"]
    weak = np.concatenate([preamble, payload])
    starts += [t_weak + n * UI for n in range(len(weak))]
    levels += [WEAK_VPPD * (2 * int(bit) - 1) for bit in weak]
    return np.array(starts), np.array(levels)


def pwl_points(starts, levels, edge_0100):
    points = [(0.0, levels[0])]
    for start, before, after in zip(starts[1:], levels[:-1], levels[1:]):
        if after != before:
            points += [(start - edge_0100 / 2, before), (start + edge_0100 / 2, after)]
    return points
