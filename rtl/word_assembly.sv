module word_assembly (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [63:0]  data64,
  output logic [127:0] data128,
  output logic [7:0]   ones
);

  logic [63:0]  first_q;
  logic [127:0] word_q;

  // the first load of a word is taken at the falling edge, halfway between the two loads
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) first_q <= '0;
    else        first_q <= data64;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) word_q <= '0;
    else        word_q <= {data64, first_q};
  end

  always_comb begin
    ones = 8'd0;
    for (int n = 0; n < 128; n++) ones = ones + 8'(word_q[n]);
  end

  assign data128 = word_q;

endmodule
