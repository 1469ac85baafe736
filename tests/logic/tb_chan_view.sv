// Bench of chan_view alone: one PRBS-like pattern on every pin, Vref 0.6 V, and each word's
// data slots and decisions of pin 0 written side by side.
`timescale 1ns/1ps
module tb_chan_view;

  localparam int PINS = 9, RING = 512, LATENCY = 2, WORDS = 8;

  logic clk_word = 1'b0;
  always #4 clk_word = ~clk_word;

  logic [PINS*RING-1:0] history;
  longint slots = 16 * LATENCY;
  logic [PINS*64-1:0] vref_bits;
  logic [PINS*16-1:0] word;

  chan_view #(.PINS(PINS), .RING(RING), .LATENCY(LATENCY)) channels (
    .clk_word, .history, .slots, .delay_ps(0.0), .vref_bits, .stuck('0), .word
  );

  // PRBS7 from 1, the same on every pin
  initial begin
    logic [6:0] state;
    state = 7'd1;
    for (int s = 0; s < RING; s++) begin
      for (int p = 0; p < PINS; p++) history[p * RING + s] = state[6];
      state = {state[5:0], state[6] ^ state[5]};
    end
    for (int p = 0; p < PINS; p++) vref_bits[p * 64 +: 64] = $realtobits(0.6);
  end

  int out;
  string path;
  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
    out = $fopen(path, "w");
    for (int k = 0; k < WORDS; k++) begin
      @(negedge clk_word);
      $fdisplay(out, "%b %b", history[16 * k +: 16], word[15:0]);
      slots = slots + 16;
    end
    $fdisplay(out, "end");
    $fclose(out);
    $finish;
  end

endmodule
