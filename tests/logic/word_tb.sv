`timescale 1ps / 1ps

module word_tb;

  localparam int PERIOD = 12412;
  localparam int QUARTER = PERIOD / 4;
  localparam int FLAG_SET = 1500;
  localparam int SETTLE = 100;

  logic         clk_word = 1'b0;
  logic         rst_n;
  logic [63:0]  data64 = '0;
  logic [7:0]   flag = '0;
  logic [3:0]   reg_addr = '0;
  logic [31:0]  reg_wdata = '0;
  logic         reg_we = 1'b0;
  logic [31:0]  reg_rdata;
  logic [127:0] data128;
  logic [7:0]   phase_sel;
  logic [5:0]   dac_code;
  logic         ready, cal_fail, search_timeout, in_burst, locked;

  snorx_logic dut (.*);

  string        stimulus_file, output_file;
  int           stimulus, outputs, fields;
  logic [7:0]   word_flags;
  logic [127:0] word_data;
  logic         word_we;
  logic [3:0]   word_addr;
  logic [31:0]  word_wdata;

  // one word: flags set after flag_clr, two loads, clk_word toggling between them
  task automatic run_word(input logic [7:0] flags_in, input logic [127:0] data_in,
                          input logic we_in, input logic [3:0] addr_in, input logic [31:0] wdata_in);
    #(FLAG_SET - SETTLE);
    flag = flags_in;
    reg_we = we_in;
    reg_addr = addr_in;
    reg_wdata = wdata_in;
    #(QUARTER - FLAG_SET);
    data64 = data_in[63:0];
    #(QUARTER) clk_word = 1'b0;
    #(QUARTER) data64 = data_in[127:64];
    #(QUARTER) clk_word = 1'b1;
    #(SETTLE);
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("outputs=%s", output_file)) begin
      $display("ERROR: +stimulus= and +outputs= are needed");
      $finish(1);
    end
    stimulus = $fopen(stimulus_file, "r");
    outputs = $fopen(output_file, "w");
    if (stimulus == 0 || outputs == 0) begin
      $display("ERROR: cannot open %s or %s", stimulus_file, output_file);
      $finish(1);
    end

    rst_n = 1'b0;

    // reset with the clock held, then the two edges of the reset synchroniser
    #(1000) rst_n = 1'b1;
    #(SETTLE);
    clk_word = 1'b1;
    #(SETTLE);
    run_word('0, '0, 1'b0, '0, '0);

    while (!$feof(stimulus)) begin
      fields = $fscanf(stimulus, "%h %h %h %h %h\n", word_flags, word_data, word_we, word_addr, word_wdata);
      if (fields != 5) break;
      run_word(word_flags, word_data, word_we, word_addr, word_wdata);
      $fdisplay(outputs, "%h %h %b %b %b %b %b %h %h", phase_sel, dac_code, ready, cal_fail,
                search_timeout, in_burst, locked, reg_rdata, data128);
    end
    $fclose(outputs);
    $finish(0);
  end

endmodule
