// Reset test of spodex_ctrl: every output must be known from the first clock under reset on
`timescale 1ns/1ps
module tb_reset;

  localparam int PINS = 9;

  logic clk_word = 1'b0;
  logic clk_ser = 1'b0;
  logic rst_n = 1'b1;
  always #2 clk_ser = ~clk_ser;
  always #4 clk_word = ~clk_word;

  logic [31:0] reg_read_data;
  logic [127:0] rx_user;
  logic [PINS*8-1:0] tx_ser;
  logic [6:0] dly_code;
  logic dcc_hold;
  logic [PINS*6-1:0] vref_code;

  spodex_ctrl dut (
    .clk_word, .clk_ser, .rst_n, .reg_address(8'h00), .reg_write(1'b0), .reg_write_data(32'h0),
    .reg_read_data, .tx_user(128'h0), .rx_user, .tx_ser, .rx_word({PINS*16{1'b0}}), .dly_code,
    .dcc_hold, .vref_code
  );

  // outputs seen unknown at any check, counted once each
  logic [5:0] unknown = '0;

  task automatic sample();
    unknown[0] |= $isunknown(reg_read_data);
    unknown[1] |= $isunknown(rx_user);
    unknown[2] |= $isunknown(tx_ser);
    unknown[3] |= $isunknown(dly_code);
    unknown[4] |= $isunknown(vref_code);
    unknown[5] |= $isunknown(dcc_hold);
  endtask

  initial begin
    string path;
    int out;
    int count;
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
    #1 rst_n = 1'b0;
    #1 sample();
    repeat (4) begin
      @(negedge clk_ser);
      sample();
    end
    rst_n = 1'b1;
    repeat (64) begin
      @(negedge clk_ser);
      sample();
    end
    count = 0;
    for (int i = 0; i < 6; i++) count += unknown[i];
    out = $fopen(path, "w");
    $fdisplay(out, "reset_unknown_outputs %0d", count);
    $fdisplay(out, "end");
    $fclose(out);
    $finish;
  end

endmodule
