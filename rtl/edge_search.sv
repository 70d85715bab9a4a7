module edge_search (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            in_burst_next,
  input  logic            burst_start,
  input  logic [7:0]      flags,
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
  localparam logic [4:0] LOOK_WORDS   = 5'd16;

  logic [2:0] state_q, state_d;
  logic [2:0] target_q, target_d;
  logic [5:0] words_q, words_d;
  logic       timeout_q, timeout_d;
  logic       restart_q, restart_d;
  logic [3:0] position_q, position_d;
  logic [7:0] phase_sel_q, phase_sel_d;

  logic [7:0][4:0] tally_q, tally_d;
  logic [4:0]      tally_words_q, tally_words_d;
  logic            looking_q, looking_d;

  logic [2:0] walk_target;
  logic       walk_done;
  logic [5:0] words_next;

  logic       away;

  centre_away u_centre_away (
    .counts (window_counts),
    .phase  (target_q),
    .away   (away)
  );

  logic            second_valid;
  logic [2:0]      second_phase;
  logic [2:0]      second_step;
  logic [7:0][2:0] tally_scaled;

  // the tally is cut to the first pick's three bits, because a five-bit pick does not synthesise
  // in reasonable time and quarter counts still break the four-word ties
  for (genvar k = 0; k < 8; k++) begin : g_scale
    assign tally_scaled[k] = tally_q[k][4:2];
  end

  phase_pick #(.COUNT_BITS(3)) u_second_pick (
    .counts (tally_scaled),
    .valid  (second_valid),
    .phase  (second_phase)
  );

  assign second_step = second_phase - target_q;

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
    case (state_q)
      IDLE: begin
        if (burst_start) begin
          timeout_d = 1'b0;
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
        end else if (window_valid && away) begin
          // a centre that has moved must show in two words running before the search restarts
          if (restart_q) begin
            state_d   = SEARCH;
            words_d   = 6'd0;
            timeout_d = 1'b0;
          end else begin
            restart_d = 1'b1;
          end
        end
      end
    endcase

    // second look over the search words and the twelve after them
    tally_d       = tally_q;
    tally_words_d = tally_words_q;
    looking_d     = looking_q;
    if (state_d == WALK && (state_q == IDLE || state_q == SEARCH)) begin
      for (int k = 0; k < 8; k++) tally_d[k] = 5'(window_counts[k]);
      tally_words_d = 5'(DETECT_WORDS);
      looking_d     = 1'b1;
    end else if (looking_q && in_burst_next) begin
      if (tally_words_q != LOOK_WORDS) begin
        for (int k = 0; k < 8; k++) tally_d[k] = tally_q[k] + 5'(flags[k]);
        tally_words_d = tally_words_q + 5'd1;
      end else if (state_q == LOCKED && state_d == LOCKED) begin
        looking_d = 1'b0;
        if (second_valid && (second_step == 3'd1 || second_step == 3'd7)) begin
          state_d  = WALK;
          target_d = second_phase;
        end
      end
    end
    if (state_d != WALK && state_d != LOCKED) looking_d = 1'b0;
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
      position_q    <= 4'd0;
      phase_sel_q   <= 8'h01;
      tally_q       <= '0;
      tally_words_q <= 5'd0;
      looking_q     <= 1'b0;
    end else begin
      state_q       <= state_d;
      target_q      <= target_d;
      words_q       <= words_d;
      timeout_q     <= timeout_d;
      restart_q     <= restart_d;
      position_q    <= position_d;
      phase_sel_q   <= phase_sel_d;
      tally_q       <= tally_d;
      tally_words_q <= tally_words_d;
      looking_q     <= looking_d;
    end
  end

  assign phase_sel      = phase_sel_q;
  assign data_phase     = position_q[3:1];
  assign target         = target_q;
  assign locked         = state_q == LOCKED;
  assign search_timeout = timeout_q;

endmodule
