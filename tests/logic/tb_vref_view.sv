// Bench of vref_view alone: the code steps from 32 to 0 between word edges, and Vref is written
// in the middle of each following word.
`timescale 1ns/1ps
module tb_vref_view;

  logic clk = 1'b0;
  always #4 clk = ~clk;

  logic [5:0] code = 6'd32;
  real vref;
  vref_view dac (.clk, .code, .vref);

  int out;
  string path;
  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
    out = $fopen(path, "w");
    repeat (4) @(negedge clk);
    code = 6'd0;
    for (int k = 0; k < 12; k++) begin
      @(negedge clk);
      $fdisplay(out, "%0d %.9f", k, vref);
    end
    $fdisplay(out, "end");
    $fclose(out);
    $finish;
  end

endmodule
