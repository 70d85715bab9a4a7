module snorx_logic (
  input  logic         clk_word,
  input  logic         rst_n,
  input  logic [63:0]  data64,
  input  logic [7:0]   flag,
  input  logic [3:0]   reg_addr,
  input  logic [31:0]  reg_wdata,
  input  logic         reg_we,
  output logic [31:0]  reg_rdata,
  output logic [127:0] data128,
  output logic [7:0]   phase_sel,
  output logic [5:0]   dac_code,
  output logic         ready,
  output logic         cal_fail,
  output logic         search_timeout,
  output logic         in_burst,
  output logic         locked
);

  logic        rst_sync_n;
  logic [7:0]  flags;
  logic [7:0]  ones;
  logic        in_burst_next;
  logic        burst_start;
  logic        centred;
  logic [7:0][2:0] window_counts;
  logic        window_valid;
  logic [2:0]  window_phase;
  logic [2:0]  target;
  logic [2:0]  data_phase;
  logic [5:0]  good_code;
  logic [7:0]  word_errors;
  logic [15:0] error_count;

  logic        prbs31;
  logic        track_en;
  logic        recal;
  logic        clear_errors;
  logic [2:0]  hold_words;
  logic [3:0]  quiet_words;
  logic [5:0]  timeout_words;
  logic        force_phase_en;
  logic [2:0]  force_phase;
  logic        force_dac_en;
  logic [5:0]  force_dac;

  // rst_n also holds the dividers, so clk_word runs only after it rises
  reset_sync u_reset_sync (
    .clk        (clk_word),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  word_assembly u_word_assembly (
    .clk     (clk_word),
    .rst_n   (rst_sync_n),
    .data64  (data64),
    .data128 (data128),
    .ones    (ones)
  );

  flag_sync u_flag_sync (
    .clk       (clk_word),
    .rst_n     (rst_sync_n),
    .flag      (flag),
    .flag_sync (flags)
  );

  burst_detect u_burst_detect (
    .clk           (clk_word),
    .rst_n         (rst_sync_n),
    .flags         (flags),
    .ones          (ones),
    .data_phase    (data_phase),
    .hold_words    (hold_words),
    .quiet_words   (quiet_words),
    .in_burst      (in_burst),
    .in_burst_next (in_burst_next),
    .burst_start   (burst_start),
    .centred       (centred),
    .window_counts (window_counts),
    .window_valid  (window_valid),
    .window_phase  (window_phase)
  );

  edge_search u_edge_search (
    .clk            (clk_word),
    .rst_n          (rst_sync_n),
    .in_burst_next  (in_burst_next),
    .burst_start    (burst_start),
    .flags          (flags),
    .centred        (centred),
    .window_counts  (window_counts),
    .window_valid   (window_valid),
    .window_phase   (window_phase),
    .timeout_words  (timeout_words),
    .force_phase_en (force_phase_en),
    .force_phase    (force_phase),
    .phase_sel      (phase_sel),
    .data_phase     (data_phase),
    .target         (target),
    .locked         (locked),
    .search_timeout (search_timeout)
  );

  offset_cal u_offset_cal (
    .clk           (clk_word),
    .rst_n         (rst_sync_n),
    .ones          (ones),
    .in_burst_next (in_burst_next),
    .track_en      (track_en),
    .recal         (recal),
    .force_dac_en  (force_dac_en),
    .force_dac     (force_dac),
    .dac_code      (dac_code),
    .good_code     (good_code),
    .ready         (ready),
    .cal_fail      (cal_fail)
  );

  prbs_check u_prbs_check (
    .clk         (clk_word),
    .rst_n       (rst_sync_n),
    .data128     (data128),
    .prbs31      (prbs31),
    .clear       (clear_errors),
    .word_errors (word_errors),
    .error_count (error_count)
  );

  reg_block u_reg_block (
    .clk            (clk_word),
    .rst_n          (rst_sync_n),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_we         (reg_we),
    .reg_rdata      (reg_rdata),
    .ready          (ready),
    .cal_fail       (cal_fail),
    .search_timeout (search_timeout),
    .in_burst       (in_burst),
    .locked         (locked),
    .dac_code       (dac_code),
    .good_code      (good_code),
    .target         (target),
    .phase_sel      (phase_sel),
    .error_count    (error_count),
    .word_errors    (word_errors),
    .prbs31         (prbs31),
    .track_en       (track_en),
    .recal          (recal),
    .clear_errors   (clear_errors),
    .hold_words     (hold_words),
    .quiet_words    (quiet_words),
    .timeout_words  (timeout_words),
    .force_phase_en (force_phase_en),
    .force_phase    (force_phase),
    .force_dac_en   (force_dac_en),
    .force_dac      (force_dac)
  );

endmodule
