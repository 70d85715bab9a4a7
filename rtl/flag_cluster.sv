module flag_cluster #(parameter int HOLES = 1) (
  input  logic [7:0] flags,
  output logic       cluster
);

  localparam int SPAN = 5;

  // flags starting at phase start, all within SPAN phases, with at most HOLES unflagged phases inside
  function automatic logic cluster_from(input logic [7:0] flags_in, input int start);
    logic [7:0] rotated;
    int last, count;
    rotated = (flags_in >> start) | (flags_in << (8 - start));
    last = 0;
    count = 0;
    for (int k = 0; k < 8; k++) begin
      if (rotated[k]) begin
        last = k;
        count++;
      end
    end
    return (rotated & 8'd1) != 8'd0 && last < SPAN && last + 1 - count <= HOLES;
  endfunction

  always_comb begin
    cluster = 1'b0;
    for (int start = 0; start < 8; start++) begin
      if (cluster_from(flags, start)) cluster = 1'b1;
    end
  end

endmodule
