module prbs_check (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [127:0] data128,
  input  logic         prbs31,
  input  logic         clear,
  output logic [7:0]   word_errors,
  output logic [15:0]  error_count
);

  logic [30:0]  history_q;
  logic [7:0]   word_errors_q, word_errors_d;
  logic [15:0]  count_q, count_d;

  // bit n of the stream is history for n < 31, then the word, oldest first
  logic [158:0] stream;
  logic [127:0] mismatch;

  assign stream = {data128, history_q};

  always_comb begin
    for (int n = 0; n < 128; n++) begin
      if (prbs31) mismatch[n] = stream[n + 31] ^ stream[n + 3] ^ stream[n];
      else        mismatch[n] = stream[n + 31] ^ stream[n + 25] ^ stream[n + 24];
    end

    word_errors_d = 8'd0;
    for (int n = 0; n < 128; n++) word_errors_d = word_errors_d + 8'(mismatch[n]);

    if (clear)                                     count_d = 16'd0;
    else if (17'(count_q) + 17'(word_errors_d) > 17'hffff) count_d = 16'hffff;
    else                                           count_d = count_q + 16'(word_errors_d);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history_q     <= 31'd0;
      word_errors_q <= 8'd0;
      count_q       <= 16'd0;
    end else begin
      history_q     <= data128[127:97];
      word_errors_q <= word_errors_d;
      count_q       <= count_d;
    end
  end

  assign word_errors = word_errors_q;
  assign error_count = count_q;

endmodule
