module late_pick (
  input  logic [7:0][3:0] counts,
  output logic            valid,
  output logic [2:0]      phase
);

  localparam int SPAN = 6;

  // a cluster starts at a set count whose two predecessors are clear
  logic [7:0] start;
  logic [2:0] first;

  always_comb begin
    first = 3'd0;
    for (int a = 0; a < 8; a++) begin
      start[a] = counts[a] != 4'd0 && counts[(a + 7) % 8] == 4'd0 && counts[(a + 6) % 8] == 4'd0;
      if (start[a]) first = 3'(a);
    end
  end

  // one start; its two clear predecessors bound the cluster to the six positions from it
  assign valid = start != 8'd0 && (start & (start - 8'd1)) == 8'd0;

  // S0 and S1 over the six positions from the first flag
  logic [5:0] s0;
  logic [6:0] s1;

  always_comb begin
    s0 = '0;
    s1 = '0;
    for (int j = 0; j < SPAN; j++) begin
      s0 += 6'(counts[3'(first + 3'(j))]);
      s1 += 7'(j) * 7'(counts[3'(first + 3'(j))]);
    end
  end

  // floor(S1/S0) by five compares, so the centroid needs no divider
  logic [2:0] quotient;

  always_comb begin
    quotient = '0;
    for (int k = 1; k < SPAN; k++) begin
      if (8'(s1) >= 8'(k) * 8'(s0)) quotient += 3'd1;
    end
  end

  assign phase = first + 3'd5 + quotient;

endmodule
