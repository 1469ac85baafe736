// Real-number views of the byte between the logic's serializer bytes and its received words:
// serializer, nine channels with their aggressors, delay line, Vref DACs, samplers, deserializer.
module byte_view #(
  parameter int PINS = 9,
  parameter int RING = 512
) (
  input  logic               clk_word,
  input  logic               clk_ser,
  input  logic [PINS*8-1:0]  tx_ser,
  input  logic [6:0]         dly_code,
  input  logic [PINS*6-1:0]  vref_code,
  input  logic               count_transitions,
  input  logic [PINS-1:0]    stuck,
  input  logic               strobe_stopped,
  input  logic               flip,
  input  int                 flip_pin,
  input  int                 flip_bit,
  output logic [PINS*16-1:0] rx_word,
  output longint             transitions
);

  logic [PINS*RING-1:0] history;
  longint slots;
  real delay_ps;
  logic [PINS*16-1:0] sampled;

  tx_ser_view #(.PINS(PINS), .RING(RING)) serializer (
    .clk_ser, .ser(tx_ser), .count_enable(count_transitions), .history, .slots, .transitions
  );

  dline_view delay_line (.code(dly_code), .delay_ps);

  logic [PINS*64-1:0] vref_bits;
  for (genvar p = 0; p < PINS; p++) begin : pin
    real vref;
    vref_view dac (.clk(clk_word), .code(vref_code[p*6 +: 6]), .vref);
    assign vref_bits[p*64 +: 64] = $realtobits(vref);
  end

  chan_view #(.PINS(PINS), .RING(RING)) channels (
    .clk_word, .history, .slots, .delay_ps, .vref_bits, .stuck, .word(sampled)
  );

  deser_view #(.PINS(PINS)) deserializer (
    .clk_word, .sampled, .strobe_stopped, .flip, .flip_pin, .flip_bit, .rx_word
  );

endmodule
