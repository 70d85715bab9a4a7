module offset_cal (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [7:0]   ones,
  input  logic         in_burst_next,
  input  logic         track_en,
  input  logic         recal,
  input  logic         force_dac_en,
  input  logic [5:0]   force_dac,
  output logic [5:0]   dac_code,
  output logic [5:0]   good_code,
  output logic         ready,
  output logic         cal_fail
);

  localparam logic [5:0] DAC_ZERO = 6'd32;
  localparam logic [5:0] DAC_MAX  = 6'd63;
  localparam logic [3:0] SETTLE   = 4'd2;
  localparam logic [3:0] GUARD    = 4'd6;

  logic       active_q, active_d;
  logic [3:0] count_q, count_d;
  logic [2:0] bit_q, bit_d;
  logic [5:0] trial_q, trial_d;
  logic [5:0] good_q, good_d;
  logic       decision_q, decision_d;
  logic       up_q, up_d;
  logic       ready_q, ready_d;
  logic       fail_q, fail_d;
  logic [5:0] dac_q, dac_d;

  // majority sign of the word
  logic high;

  assign high = ones > 8'd64;

  // successive approximation after reset, then one-lsb tracking in idle
  always_comb begin
    logic [5:0] code;
    active_d   = active_q;
    count_d    = count_q;
    bit_d      = bit_q;
    trial_d    = trial_q;
    good_d     = good_q;
    decision_d = decision_q;
    up_d       = up_q;
    ready_d    = ready_q;
    fail_d     = fail_q;
    code       = trial_q;

    if (recal) begin
      active_d = 1'b0;
      count_d  = 4'd0;
      bit_d    = 3'd5;
      trial_d  = DAC_ZERO;
      good_d   = DAC_ZERO;
      up_d     = 1'b1;
      ready_d  = 1'b0;
      fail_d   = 1'b0;
    end else if (in_burst_next || force_dac_en || (ready_q && !track_en)) begin
      // a burst abandons the trial, and the trial is repeated once the line is idle again
      active_d = 1'b0;
      count_d  = 4'd0;
    end else if (!active_q) begin
      active_d = 1'b1;
      count_d  = 4'd0;
    end else begin
      count_d = count_q + 4'd1;
      if (count_q == SETTLE) decision_d = high;
      if (count_q == SETTLE + GUARD) begin
        count_d = 4'd0;
        if (!ready_q) begin
          if (decision_q) code[bit_q] = 1'b0;
          if (bit_q != 3'd0) begin
            code[bit_q - 3'd1] = 1'b1;
            bit_d   = bit_q - 3'd1;
            trial_d = code;
            good_d  = code;
          end else begin
            good_d  = code;
            ready_d = 1'b1;
            fail_d  = code == 6'd0 || code == DAC_MAX;
            up_d    = 1'b1;
            trial_d = (code == DAC_MAX) ? code : code + 6'd1;
          end
        end else begin
          if (up_q && !decision_q && good_q != DAC_MAX) good_d = good_q + 6'd1;
          else if (!up_q && decision_q && good_q != 6'd0) good_d = good_q - 6'd1;
          up_d = !up_q;
          if (!up_q) trial_d = (good_d == DAC_MAX) ? good_d : good_d + 6'd1;
          else       trial_d = good_d;
        end
      end
    end

    if (force_dac_en)                    dac_d = force_dac;
    else if (active_d && count_d <= SETTLE) dac_d = trial_d;
    else                                 dac_d = good_d;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active_q   <= 1'b0;
      count_q    <= 4'd0;
      bit_q      <= 3'd5;
      trial_q    <= DAC_ZERO;
      good_q     <= DAC_ZERO;
      decision_q <= 1'b0;
      up_q       <= 1'b1;
      ready_q    <= 1'b0;
      fail_q     <= 1'b0;
      dac_q      <= DAC_ZERO;
    end else begin
      active_q   <= active_d;
      count_q    <= count_d;
      bit_q      <= bit_d;
      trial_q    <= trial_d;
      good_q     <= good_d;
      decision_q <= decision_d;
      up_q       <= up_d;
      ready_q    <= ready_d;
      fail_q     <= fail_d;
      dac_q      <= dac_d;
    end
  end

  assign dac_code  = dac_q;
  assign good_code = good_q;
  assign ready     = ready_q;
  assign cal_fail  = fail_q;

endmodule
