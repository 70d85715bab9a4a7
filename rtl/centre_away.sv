module centre_away (
  input  logic [7:0][2:0] counts,
  input  logic [2:0]      phase,
  output logic            away
);

  // a + b/sqrt(2) >= 0, exact in integers because sqrt(2) is irrational
  function automatic logic nonnegative(input int a, input int b);
    if (a >= 0 && b >= 0)      return 1'b1;
    else if (a <= 0 && b <= 0) return 1'b0;
    else if (a > 0)            return 2 * a * a > b * b;
    else                       return b * b > 2 * a * a;
  endfunction

  // sines against the direction of position m reduce to a + b(1 + sqrt(2)), that is (a + b) + 2b/sqrt(2)
  function automatic int side_a(input logic [7:0][2:0] n, input logic [2:0] m);
    return int'(n[m]) + int'(n[3'(m + 3)]) - int'(n[3'(m + 4)]) - int'(n[3'(m + 7)]);
  endfunction

  function automatic int side_b(input logic [7:0][2:0] n, input logic [2:0] m);
    return int'(n[3'(m + 1)]) + int'(n[3'(m + 2)]) - int'(n[3'(m + 5)]) - int'(n[3'(m + 6)]);
  endfunction

  logic [2:0] low, high;
  int         a_low, b_low, a_high, b_high;
  logic       above_low, below_high;

  assign low  = phase - 3'd5;
  assign high = phase - 3'd3;

  // the implied phase is less than one step away only when the centre lies strictly between positions phase - 5 and phase - 3
  always_comb begin
    a_low      = side_a(counts, low);
    b_low      = side_b(counts, low);
    a_high     = side_a(counts, high);
    b_high     = side_b(counts, high);
    above_low  = nonnegative(a_low + b_low, 2 * b_low) && !(a_low == 0 && b_low == 0);
    below_high = !nonnegative(a_high + b_high, 2 * b_high);
    away       = !(above_low && below_high);
  end

endmodule
