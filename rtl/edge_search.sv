module edge_search (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            in_burst_next,
  input  logic            burst_start,
  input  logic [7:0]      flags,
  input  logic            centred,
  input  logic [7:0][2:0] window_counts,
  input  logic            window_valid,
  input  logic [2:0]      window_phase,
  input  logic [5:0]      timeout_words,
  input  logic            force_phase_en,
  input  logic [2:0]      force_phase,
  output logic [7:0]      phase_sel,
  output logic [2:0]      data_phase,
  output logic [2:0]      target,
  output logic            locked,
  output logic            search_timeout
);

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] SEARCH = 3'd1;
  localparam logic [2:0] WALK   = 3'd2;
  localparam logic [2:0] LOCKED = 3'd3;
  localparam logic [2:0] HOLD   = 3'd4;

  localparam logic [5:0] DETECT_WORDS = 6'd4;
  localparam logic [3:0] LATE_WORDS   = 4'd8;

  logic [2:0] state_q, state_d;
  logic [2:0] target_q, target_d;
  logic [5:0] words_q, words_d;
  logic       timeout_q, timeout_d;
  logic       restart_q, restart_d;
  logic       agree_q, agree_d;
  logic [3:0] position_q, position_d;
  logic [7:0] phase_sel_q, phase_sel_d;

  logic [3:0]      age_q, age_d;
  logic [7:0][3:0] late_counts_q, late_counts_d;
  logic            arm;
  logic            look;

  logic [2:0] walk_target;
  logic       walk_done;
  logic [5:0] words_next;

  logic       away;

  centre_away u_centre_away (
    .counts (window_counts),
    .phase  (target_q),
    .away   (away)
  );

  logic       late_valid;
  logic [2:0] late_phase;
  logic [2:0] late_step;

  late_pick u_late_pick (
    .counts (late_counts_q),
    .valid  (late_valid),
    .phase  (late_phase)
  );

  assign late_step = late_phase - target_q;
  assign look      = age_q == LATE_WORDS;

  assign walk_target = force_phase_en ? force_phase : target_q;
  assign walk_done   = position_q == {walk_target, 1'b0};
  assign words_next  = (words_q == 6'd63) ? words_q : words_q + 6'd1;

  // search sequence
  always_comb begin
    state_d   = state_q;
    target_d  = target_q;
    words_d   = words_q;
    timeout_d = timeout_q;
    restart_d = 1'b0;
    agree_d   = 1'b0;
    arm       = 1'b0;
    case (state_q)
      IDLE: begin
        if (burst_start) begin
          timeout_d = 1'b0;
          arm       = 1'b1;
          if (window_valid) begin
            state_d  = WALK;
            target_d = window_phase;
          end else begin
            state_d = SEARCH;
            words_d = 6'd0;
          end
        end
      end
      SEARCH: begin
        if (!in_burst_next) begin
          state_d = IDLE;
        end else begin
          words_d = words_next;
          if (words_next >= DETECT_WORDS && window_valid) begin
            state_d  = WALK;
            target_d = window_phase;
          end else if (words_next >= timeout_words) begin
            state_d   = HOLD;
            timeout_d = 1'b1;
          end
        end
      end
      WALK: begin
        if (walk_done) state_d = in_burst_next ? LOCKED : IDLE;
      end
      default: begin
        if (!in_burst_next) begin
          state_d = IDLE;
        end else if (flags == 8'h00) begin
          // a word with no flag is a run of identical bits and changes nothing
          restart_d = restart_q;
          agree_d   = agree_q;
        end else if (!window_valid || !centred) begin
          // edges over all eight phases, or two groups opposite, as in a payload with heavy jitter, give no
          // centre to follow
        end else if (away) begin
          // a centre that has moved must show in two flagged words running before the search restarts
          if (restart_q) begin
            state_d   = SEARCH;
            words_d   = 6'd0;
            timeout_d = 1'b0;
            arm       = 1'b1;
          end else begin
            restart_d = 1'b1;
          end
        end else if (state_q == HOLD) begin
          // after a time-out, a centre that agrees with the held phase for two words locks it
          if (agree_q) begin
            state_d   = LOCKED;
            timeout_d = 1'b0;
            arm       = 1'b1;
          end else begin
            agree_d = 1'b1;
          end
        end
      end
    endcase

    // late look every eight words through the burst
    age_d         = age_q;
    late_counts_d = late_counts_q;
    if (!in_burst_next) begin
      age_d         = 4'd0;
      late_counts_d = '0;
    end else if (arm) begin
      age_d = 4'd1;
      for (int k = 0; k < 8; k++) late_counts_d[k] = 4'(flags[k]);
    end else if (look) begin
      // a pick one step from the held phase walks there
      if (state_q == LOCKED && state_d == LOCKED && late_valid && (late_step == 3'd1 || late_step == 3'd7)) begin
        state_d  = WALK;
        target_d = late_phase;
      end
      age_d = 4'd1;
      for (int k = 0; k < 8; k++) late_counts_d[k] = 4'(flags[k]);
    end else if (age_q != 4'd0) begin
      age_d = age_q + 4'd1;
      for (int k = 0; k < 8; k++) late_counts_d[k] = late_counts_q[k] + 4'(flags[k]);
    end
  end

  // walk through overlapping pairs, {j}, {j, j+1}, {j+1, j+2} and so on to {t}
  logic [3:0] remaining;
  logic       up;
  logic       odd;
  logic [2:0] low_phase;

  assign remaining = {walk_target, 1'b0} - position_q;
  assign up        = remaining <= 4'd8;
  assign odd       = position_q[0];

  always_comb begin
    if (remaining == 4'd0)
      position_d = position_q;
    else if (!odd)
      position_d = up ? position_q + 4'd1 : position_q - 4'd1;
    else if (remaining == 4'd1 || remaining == 4'd15)
      position_d = {walk_target, 1'b0};
    else
      position_d = up ? position_q + 4'd2 : position_q - 4'd2;
  end

  assign low_phase   = position_d[3:1];
  assign phase_sel_d = (8'h01 << low_phase) | ({7'd0, position_d[0]} << (low_phase + 3'd1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q       <= IDLE;
      target_q      <= 3'd0;
      words_q       <= 6'd0;
      timeout_q     <= 1'b0;
      restart_q     <= 1'b0;
      agree_q       <= 1'b0;
      position_q    <= 4'd0;
      phase_sel_q   <= 8'h01;
      age_q         <= 4'd0;
      late_counts_q <= '0;
    end else begin
      state_q       <= state_d;
      target_q      <= target_d;
      words_q       <= words_d;
      timeout_q     <= timeout_d;
      restart_q     <= restart_d;
      agree_q       <= agree_d;
      position_q    <= position_d;
      phase_sel_q   <= phase_sel_d;
      age_q         <= age_d;
      late_counts_q <= late_counts_d;
    end
  end

  assign phase_sel      = phase_sel_q;
  assign data_phase     = position_q[3:1];
  assign target         = target_q;
  assign locked         = state_q == LOCKED;
  assign search_timeout = timeout_q;

endmodule
