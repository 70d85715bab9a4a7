module phase_pick #(parameter int COUNT_BITS = 3) (
  input  logic [7:0][COUNT_BITS-1:0] counts,
  output logic       valid,
  output logic [2:0] phase
);

  // a + b/sqrt(2) >= 0, exact in integers because sqrt(2) is irrational
  function automatic logic nonnegative(input logic signed [COUNT_BITS+1:0] a, input logic signed [COUNT_BITS+2:0] b);
    int a2x2, b2;
    a2x2 = 2 * a * a;
    b2   = b * b;
    if (a >= 0 && b >= 0)      return 1'b1;
    else if (a <= 0 && b <= 0) return 1'b0;
    else if (a > 0)            return a2x2 > b2;
    else                       return b2 > a2x2;
  endfunction

  logic [7:0] side;

  // side[axis]: the edge vector lies on or anticlockwise of flag direction axis
  always_comb begin
    for (int axis = 0; axis < 8; axis++) begin
      logic signed [COUNT_BITS+1:0] a;
      logic signed [COUNT_BITS+2:0] b;
      a = $signed({2'b00, counts[(axis + 2) % 8]}) - $signed({2'b00, counts[(axis + 6) % 8]});
      b = $signed({3'b000, counts[(axis + 1) % 8]}) + $signed({3'b000, counts[(axis + 3) % 8]})
        - $signed({3'b000, counts[(axis + 5) % 8]}) - $signed({3'b000, counts[(axis + 7) % 8]});
      side[axis] = nonnegative(a, b);
    end
  end

  // the centre lies between flag directions m - 1 (included) and m, so round(c + 4) is m + 4
  always_comb begin
    valid = 1'b0;
    phase = 3'd0;
    for (int m = 0; m < 8; m++) begin
      if (side[(m + 7) % 8] && !side[m]) begin
        valid = 1'b1;
        phase = 3'((m + 4) % 8);
      end
    end
  end

endmodule
