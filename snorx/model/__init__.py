import importlib

# the names are taken from their submodules on first use, because importing the submodules here would import
# snorx.model.channel ahead of `python3 -m snorx.model.channel`, which then runs a second copy of it
NAMES = {
    "closed_loop": ("ACQUIRE_WINDOW", "ALIGN_BITS", "ALIGN_SEARCH", "CALIBRATION_WORDS", "PAYLOAD_STARTS",
                    "PICK_BOUNDS", "PPM_LIMIT", "QUIET_WAIT_WORDS", "SLIP_REACH", "VPPD_RANGE",
                    "WORD_TIME", "Frame", "Loop", "Timing", "acquisition", "align", "calibrated_loop", "cut_bits",
                    "eye_centre", "eye_start", "guard_sweep", "idle_sweep", "main_run", "next_start", "payload_errors",
                    "payload_run", "phase_sweep", "pick_error", "pick_spread", "prbs_mismatches", "random_burst",
                    "run_burst", "stream_check", "wait_idle"),
    "eye": ("bathtub", "cursors", "input_eye", "isi_pdf", "jitter_weights", "statistical_eye"),
    "front": ("POLYPHASE_ROWS", "PULSE_DT", "PULSE_FLOOR", "PULSE_SPAN_UI", "PULSE_WINDOW_UI", "front_end",
              "front_end_gain", "polyphase_table", "pulse_response", "pulse_table", "pwd_table", "step_response",
              "symbol", "termination"),
    "link": ("DATA_PHASE", "PERIOD", "POINTS_PER_UI", "Burst", "Tap", "WordLink", "add_bits", "blind_window", "burst_at", "data_phase",
             "decide_word", "draw", "heated_limit", "last_nonzero", "limit", "normal", "pulse_sum", "run_la",
             "sequence", "tanh", "uniform"),
    "margins": ("DJ_PP", "PWD_UI", "QUIET_GAP_WORDS", "RJ_RMS", "SCAN_BURSTS", "STRETCH_BURSTS", "TRIMMED_OFFSET",
                "VPPD", "Arrival", "margin_run", "point_figures", "scans", "schedule", "step_loops"),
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
