import math

import numpy as np

from snorx.model.params import UI
from snorx.model.stages import referred_pulse


def cursors(t, p, ui, phases):
    """h[i, j]: the pulse at phases[i] + (j - main) * ui, the main cursor in column main (the peak's UI)."""
    t_peak = t[int(np.argmax(p))]
    before = int((t_peak - t[0]) // ui)
    after = int((t[-1] - t_peak) // ui) - 1
    offsets = np.arange(-before, after + 1) * ui
    h = np.interp(t_peak + np.asarray(phases)[:, None] + offsets[None, :], t, p)
    return h, before


def isi_pdf(h_isi, v):
    """Distribution of the sum of +-h_j with equal odds, on the uniform grid v."""
    dv = v[1] - v[0]
    pdf = np.zeros(len(v))
    pdf[np.argmin(np.abs(v))] = 1.0
    for h_j in h_isi:
        shift = h_j / dv
        whole = int(math.floor(shift))
        part = shift - whole
        up = (1 - part) * np.roll(pdf, whole) + part * np.roll(pdf, whole + 1)
        down = (1 - part) * np.roll(pdf, -whole) + part * np.roll(pdf, -whole - 1)
        pdf = 0.5 * (up + down)
    return pdf


def jitter_weights(phase_step, t_rj_rms, t_dj_pp, n_phases):
    """Dual-Dirac jitter, +-t_dj_pp/2 with equal odds, each spread by t_rj_rms, as weights on the circular phase grid."""
    offset = (np.arange(n_phases) - n_phases // 2) * phase_step
    weights = np.zeros(n_phases)
    for centre in (-t_dj_pp / 2, t_dj_pp / 2):
        if t_rj_rms > 0:
            weights += np.exp(-0.5 * ((offset - centre) / t_rj_rms) ** 2)
        else:
            weights[np.argmin(np.abs(offset - centre))] += 1.0
    return offset, weights / weights.sum()


def statistical_eye(h, main, v_noise_rms, phase_step, t_rj_rms=0.0, t_dj_pp=0.0, ber=1e-12, bins=4001):
    """Bathtub and eye of antipodal data with cursors h[phase, cursor] over one UI of phases.

    The ones' decision value is h_main + ISI + n, with n Gaussian; jitter mixes the phases.
    """
    h = np.asarray(h, dtype=float)
    n_phases = h.shape[0]
    v_max = 2 * np.abs(h).sum(axis=1).max() + 10 * v_noise_rms + 1e-12
    v = np.linspace(-v_max, v_max, bins)
    dv = v[1] - v[0]

    # a phase jittered past either end of the grid samples the neighbouring bit, whose main cursor is one
    # column over, so the conditional cdf of a one is kept for the main cursor and its two neighbours
    h_padded = np.pad(h, ((0, 0), (1, 1)))
    cdf_one = {}
    for wrap in (-1, 0, 1):
        column = main + 1 + wrap
        h_main = h_padded[:, column]
        h_isi = np.delete(h_padded, column, axis=1)
        cdf_one[wrap] = np.empty((n_phases, bins))
        for i in range(n_phases):
            pdf = isi_pdf(h_isi[i], v)
            if v_noise_rms > 0:
                kernel_v = np.arange(-int(8 * v_noise_rms / dv) - 1, int(8 * v_noise_rms / dv) + 2) * dv
                kernel = np.exp(-0.5 * (kernel_v / v_noise_rms) ** 2)
                pdf = np.convolve(pdf, kernel / kernel.sum(), mode="same")
            cdf_isi = np.cumsum(pdf)
            cdf_one[wrap][i] = np.interp(v - h_main[i], v, cdf_isi, left=0.0, right=1.0)

    # jitter moves the sampling phase
    offset, weights = jitter_weights(phase_step, t_rj_rms, t_dj_pp, n_phases)
    shifts = np.round(offset / phase_step).astype(int)
    mixed = np.zeros((n_phases, bins))
    for w, s in zip(weights, shifts):
        if w <= 0:
            continue
        moved = np.arange(n_phases) + s
        wraps, rows = np.floor_divide(moved, n_phases), moved % n_phases
        for wrap in (-1, 0, 1):
            chosen = wraps == wrap
            mixed[chosen] += w * cdf_one[wrap][rows[chosen]]

    error_rate = np.array([np.interp(0.0, v, row) for row in mixed])
    inner = np.array([np.interp(ber, row, v) if row[0] < ber < row[-1] else 0.0 for row in mixed])
    height = 2 * np.clip(inner, 0, None)
    open_phases = error_rate <= ber
    centre = int(np.argmax(height))
    return {
        "phase": np.arange(n_phases) * phase_step,
        "ber": error_rate,
        "height": height,
        "eye_height": float(height[centre]),
        "eye_width": float(open_phases.sum() * phase_step),
        "centre": float(centre * phase_step),
    }


def input_eye(params, vppd, ber=1e-12, n_phases=64, jitter=True):
    """Statistical eye at the sampler input referred to the LA input, for a bit stream of vppd across the matched load.

    It holds no thermal offset of the first stage, for the reason given at referred_pulse.
    """
    t, p = referred_pulse(params)
    phase_step = UI / n_phases
    phases = (np.arange(n_phases) - n_phases // 2) * phase_step
    h, main = cursors(t, p * vppd / 2, UI, phases)
    rj, dj = (params.t_rj_rms, params.t_dj_pp) if jitter else (0.0, 0.0)
    eye = statistical_eye(h, main, params.v_noise_rms, phase_step, rj, dj, ber)
    eye["eye_width_ui"] = eye["eye_width"] / UI
    return eye


def bathtub(eye):
    """Sampling phase (UI) and error rate, centred on the eye."""
    phase = (eye["phase"] - eye["centre"]) / UI
    return (phase + 0.5) % 1.0 - 0.5, eye["ber"]
