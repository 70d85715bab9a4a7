import importlib

# the names are taken from their submodules on first use, because importing the submodules here would import
# snorx.model.channel ahead of `python3 -m snorx.model.channel`, which then runs a second copy of it
NAMES = {
    "closed_loop": ("ACQUIRE_WINDOW", "CALIBRATION_WORDS", "PICK_BOUNDS", "PPM_LIMIT", "QUIET_WAIT_WORDS", "VPPD_RANGE",
                    "WORD_TIME", "Loop", "Timing", "acquisition", "calibrated_loop", "cut_bits", "eye_centre",
                    "guard_sweep", "idle_sweep", "main_run", "next_start", "payload_errors", "phase_sweep",
                    "pick_error", "pick_spread", "random_burst", "run_burst", "wait_idle"),
    "eye": ("bathtub", "cursors", "input_eye", "isi_pdf", "jitter_weights", "statistical_eye"),
    "front": ("POLYPHASE_ROWS", "PULSE_DT", "PULSE_FLOOR", "PULSE_SPAN_UI", "PULSE_WINDOW_UI", "front_end",
              "front_end_gain", "polyphase_table", "pulse_response", "pulse_table", "symbol", "termination"),
    "link": ("DATA_PHASE", "PERIOD", "POINTS_PER_UI", "Burst", "WordLink", "add_bits", "blind_window", "burst_at",
             "data_phase", "decide_word", "last_nonzero", "limit", "normal", "pulse_sum", "run_la", "sequence", "tanh",
             "uniform"),
    "params": ("DAC_CODES", "DAC_ZERO_CODE", "PHASES", "STEP", "THERMAL_LOOP_LIMIT", "UI", "WORD_BITS",
               "CornerParams", "ParamsError", "StageFit", "check", "thermal_loop_gain"),
    "stages": ("THERMAL_PASSES", "THERMAL_TOLERANCE", "expm", "heated_stage", "la_delay", "la_response", "lane_eye",
               "lane_waveform", "latency", "referred_pulse", "sampler_waveform", "sampling_phases", "small_signal_gain",
               "stage_coefficients", "stage_response", "thermal_lag", "thermal_response"),
}
SUBMODULE = {name: submodule for submodule, names in NAMES.items() for name in names}


def __getattr__(name):
    if name not in SUBMODULE:
        raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
    return getattr(importlib.import_module(f"{__name__}.{SUBMODULE[name]}"), name)
