module burst_detect (
  input  logic            clk,
  input  logic            rst_n,
  input  logic [7:0]      flags,
  input  logic [7:0]      ones,
  input  logic [2:0]      data_phase,
  input  logic [2:0]      hold_words,
  input  logic [3:0]      quiet_words,
  output logic            in_burst,
  output logic            in_burst_next,
  output logic            burst_start,
  output logic            centred,
  output logic [7:0][2:0] window_counts,
  output logic            window_valid,
  output logic [2:0]      window_phase
);

  logic [2:0]      run_q, run_d;
  logic [2:0]      anchor_q, anchor_d;
  logic [3:0]      quiet_q, quiet_d;
  logic            in_burst_q, in_burst_d;
  logic [2:0][7:0] window_q;

  // this word's centre
  logic            word_valid;
  logic [2:0]      word_phase;
  logic [7:0][2:0] word_counts;

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      word_counts[k]   = {2'b00, flags[k]};
      window_counts[k] = 3'(flags[k]) + 3'(window_q[0][k]) + 3'(window_q[1][k]) + 3'(window_q[2][k]);
    end
  end

  phase_pick u_word_pick (
    .counts (word_counts),
    .valid  (word_valid),
    .phase  (word_phase)
  );

  phase_pick u_window_pick (
    .counts (window_counts),
    .valid  (window_valid),
    .phase  (window_phase)
  );

  // some flag set and some clear, with a centre, which flags 0 and 4 alone lack; dual-Dirac jitter and a
  // weak burst's offset split can spread one burst's edges over seven phases
  assign centred = flags != 8'h00 && flags != 8'hff && word_valid;

  // a word whose data sit at one level counts toward a run only as a narrow cluster, because idle noise
  // leaves the data at one level and its scattered flags would otherwise build runs
  logic clustered;
  logic counted;

  flag_cluster u_cluster (
    .flags   (flags),
    .cluster (clustered)
  );

  // an idle line's data sits at one level, a burst's does not
  localparam logic [7:0] ONE_SIDED = 8'd16;

  logic one_sided;

  assign one_sided = ones <= ONE_SIDED || ones >= 8'd128 - ONE_SIDED;
  assign counted   = one_sided ? clustered : centred;

  // A data sampler that sits on the edges of a weak burst reads the offset, so its word looks idle.
  // Three to five adjacent flags opposite the data phase that hold for seven words start the burst all the same.
  logic [3:0] flag_total;
  logic [3:0] rises;
  logic [2:0] opposite;
  logic       on_edge;

  always_comb begin
    flag_total = '0;
    rises      = '0;
    for (int k = 0; k < 8; k++) begin
      flag_total += 4'(flags[k]);
      rises      += 4'(flags[k] && !flags[(k + 7) % 8]);
    end
  end

  assign opposite = word_phase - data_phase;
  assign on_edge  = centred && flag_total >= 4'd3 && rises == 4'd1
                 && (opposite == 3'd3 || opposite == 3'd4 || opposite == 3'd5);

  // centre held within one step of the run's first word
  logic [2:0] distance;
  assign distance = word_phase - anchor_q;

  always_comb begin
    run_d    = run_q;
    anchor_d = anchor_q;
    if (!counted) begin
      run_d = 3'd0;
    end else if (run_q == 3'd0 || !(distance == 3'd0 || distance == 3'd1 || distance == 3'd7)) begin
      run_d    = 3'd1;
      anchor_d = word_phase;
    end else if (run_q != 3'd7) begin
      run_d = run_q + 3'd1;
    end

    quiet_d = 4'd0;
    if (flags == 8'h00 || flags == 8'hff || one_sided) quiet_d = (quiet_q == 4'd15) ? quiet_q : quiet_q + 4'd1;

    if (in_burst_q) in_burst_d = quiet_d < quiet_words;
    else            in_burst_d = counted && run_d >= hold_words && (!one_sided || (run_d == 3'd7 && on_edge));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_q      <= 3'd0;
      anchor_q   <= 3'd0;
      quiet_q    <= 4'd0;
      in_burst_q <= 1'b0;
      window_q   <= '0;
    end else begin
      run_q      <= run_d;
      anchor_q   <= anchor_d;
      quiet_q    <= quiet_d;
      in_burst_q <= in_burst_d;
      window_q   <= {window_q[1], window_q[0], flags};
    end
  end

  assign in_burst      = in_burst_q;
  assign in_burst_next = in_burst_d;
  assign burst_start   = in_burst_d && !in_burst_q;

endmodule
