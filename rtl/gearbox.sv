// 16-to-8 gearbox per pin.
// The transmit word is registered on clk_word. Its low byte leaves on the clk_ser edge in the
// middle of the next clk_word period and its high byte on the edge after, which is aligned with
// clk_word. The half-cycle path into the clk_ser flops is only the byte mux.
module gearbox #(
  parameter int PINS = 9
) (
  input  logic               clk_word,
  input  logic               clk_ser,
  input  logic               rst_n,
  input  logic [PINS*16-1:0] word,
  output logic [PINS*8-1:0]  ser
);

  logic [PINS*16-1:0] held;
  logic toggle;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      held <= '0;
      toggle <= 1'b0;
    end else begin
      held <= word;
      toggle <= ~toggle;
    end

  // word toggle, seen one clk_ser edge later to find the middle edge
  logic toggle_seen;
  logic middle;
  assign middle = toggle != toggle_seen;

  always_ff @(posedge clk_ser or negedge rst_n)
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      ser <= '0;
    end else begin
      toggle_seen <= toggle;
      for (int p = 0; p < PINS; p++)
        ser[p*8 +: 8] <= middle ? held[p*16 +: 8] : held[p*16+8 +: 8];
    end

endmodule
