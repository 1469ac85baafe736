// Transmit serializer: eight bits a pin on each clk_ser edge, bit 0 first, into a history of
// slots shared with the channel view. It also counts transitions on the nine pins, which is what
// the driver's switching energy follows.
module tx_ser_view #(
  parameter int PINS = 9,
  parameter int RING = 512
) (
  input  logic                 clk_ser,
  input  logic [PINS*8-1:0]    ser,
  input  logic                 count_enable,
  output logic [PINS*RING-1:0] history,
  output longint               slots,
  output longint               transitions
);

  logic [PINS-1:0] last_bit;

  initial begin
    history = '0;
    slots = 0;
    transitions = 0;
    last_bit = '0;
  end

  always @(posedge clk_ser) begin
    longint     counted;
    logic [PINS-1:0] previous;
    counted = 0;
    previous = last_bit;
    for (int i = 0; i < 8; i++)
      for (int p = 0; p < PINS; p++) begin
        history[p*RING + int'((slots + i) % RING)] <= ser[p*8 + i];
        if (ser[p*8 + i] != previous[p]) counted++;
        previous[p] = ser[p*8 + i];
      end
    last_bit <= previous;
    slots <= slots + 8;
    if (count_enable) transitions <= transitions + counted;
  end

endmodule
