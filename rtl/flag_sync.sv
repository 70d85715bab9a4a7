module flag_sync (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] flag,
  output logic [7:0] flag_sync
);

  logic [7:0] meta_q, sync_q;

  // flag_clr rises four 1.289 GHz cycles after this edge (the hold constraint counts three), so the flags
  // are sampled here before they clear
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta_q <= 8'h00;
      sync_q <= 8'h00;
    end else begin
      meta_q <= flag;
      sync_q <= meta_q;
    end
  end

  assign flag_sync = sync_q;

endmodule
