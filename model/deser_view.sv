// Behavioural deserializer and read FIFO: nine 16-bit words a clk_word, even sampler's bits in the
// even positions. A stopped strobe leaves every sampler holding its last decision.
module deser_view #(
  parameter int PINS = 9
) (
  input  logic               clk_word,
  input  logic [PINS*16-1:0] sampled,
  input  logic               strobe_stopped,
  input  logic               flip,
  input  int                 flip_pin,
  input  int                 flip_bit,
  output logic [PINS*16-1:0] rx_word
);

  logic [PINS*16-1:0] held;

  initial rx_word = '0;

  always @(posedge clk_word) begin
    logic [PINS*16-1:0] next;
    next = sampled;
    if (strobe_stopped)
      for (int p = 0; p < PINS; p++)
        for (int i = 0; i < 16; i++)
          next[p*16 + i] = rx_word[p*16 + 14 + (i % 2)];
    if (flip) next[flip_pin*16 + flip_bit] = ~next[flip_pin*16 + flip_bit];
    rx_word <= next;
  end

endmodule
