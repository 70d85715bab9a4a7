module reg_block (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_we,
  output logic [31:0] reg_rdata,

  input  logic        ready,
  input  logic        cal_fail,
  input  logic        search_timeout,
  input  logic        in_burst,
  input  logic        locked,
  input  logic [5:0]  dac_code,
  input  logic [5:0]  good_code,
  input  logic [2:0]  target,
  input  logic [7:0]  phase_sel,
  input  logic [15:0] error_count,
  input  logic [7:0]  word_errors,

  output logic        prbs31,
  output logic        track_en,
  output logic        recal,
  output logic        clear_errors,
  output logic [2:0]  hold_words,
  output logic [3:0]  quiet_words,
  output logic [5:0]  timeout_words,
  output logic        force_phase_en,
  output logic [2:0]  force_phase,
  output logic        force_dac_en,
  output logic [5:0]  force_dac
);

  localparam logic [3:0] CONTROL    = 4'd0;
  localparam logic [3:0] STATUS     = 4'd1;
  localparam logic [3:0] CODES      = 4'd2;
  localparam logic [3:0] ERRORS     = 4'd3;
  localparam logic [3:0] THRESHOLDS = 4'd4;
  localparam logic [3:0] OVERRIDE   = 4'd5;

  logic       prbs31_q;
  logic       track_en_q;
  logic [2:0] hold_words_q;
  logic [3:0] quiet_words_q;
  logic [5:0] timeout_words_q;
  logic       force_phase_en_q;
  logic [2:0] force_phase_q;
  logic       force_dac_en_q;
  logic [5:0] force_dac_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prbs31_q         <= 1'b0;
      track_en_q       <= 1'b1;
      hold_words_q     <= 3'd4;
      quiet_words_q    <= 4'd8;
      timeout_words_q  <= 6'd16;
      force_phase_en_q <= 1'b0;
      force_phase_q    <= 3'd0;
      force_dac_en_q   <= 1'b0;
      force_dac_q      <= 6'd32;
    end else if (reg_we) begin
      case (reg_addr)
        CONTROL: begin
          prbs31_q   <= reg_wdata[0];
          track_en_q <= reg_wdata[3];
        end
        THRESHOLDS: begin
          hold_words_q    <= reg_wdata[2:0];
          quiet_words_q   <= reg_wdata[7:4];
          timeout_words_q <= reg_wdata[13:8];
        end
        OVERRIDE: begin
          force_phase_en_q <= reg_wdata[0];
          force_phase_q    <= reg_wdata[6:4];
          force_dac_en_q   <= reg_wdata[8];
          force_dac_q      <= reg_wdata[21:16];
        end
        default: ;
      endcase
    end
  end

  // control bits 1 and 2 act at the write and read back as zero
  assign recal        = reg_we && reg_addr == CONTROL && reg_wdata[1];
  assign clear_errors = reg_we && reg_addr == CONTROL && reg_wdata[2];

  always_comb begin
    case (reg_addr)
      CONTROL:    reg_rdata = {28'd0, track_en_q, 2'b00, prbs31_q};
      STATUS:     reg_rdata = {27'd0, locked, in_burst, search_timeout, cal_fail, ready};
      CODES:      reg_rdata = {phase_sel, 5'd0, target, 2'b00, good_code, 2'b00, dac_code};
      ERRORS:     reg_rdata = {8'd0, word_errors, error_count};
      THRESHOLDS: reg_rdata = {18'd0, timeout_words_q, quiet_words_q, 1'b0, hold_words_q};
      OVERRIDE:   reg_rdata = {10'd0, force_dac_q, 7'd0, force_dac_en_q, 1'b0, force_phase_q, 3'b000, force_phase_en_q};
      default:    reg_rdata = 32'd0;
    endcase
  end

  assign prbs31         = prbs31_q;
  assign track_en       = track_en_q;
  assign hold_words     = hold_words_q;
  assign quiet_words    = quiet_words_q;
  assign timeout_words  = timeout_words_q;
  assign force_phase_en = force_phase_en_q;
  assign force_phase    = force_phase_q;
  assign force_dac_en   = force_dac_en_q;
  assign force_dac      = force_dac_q;

endmodule
