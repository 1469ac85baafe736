// 16-to-8 gearbox per pin: the low byte of each word leaves on the clk_ser edge in the middle of
// the clk_word period, the high byte on the next edge, which is aligned with clk_word.
module gearbox #(
  parameter int PINS = 9
) (
  input  logic               clk_word,
  input  logic               clk_ser,
  input  logic               rst_n,
  input  logic [PINS*16-1:0] word,
  output logic [PINS*8-1:0]  ser
);

  // word toggle, seen one clk_ser edge later to find the middle edge
  logic toggle;
  logic toggle_seen;
  logic [PINS*8-1:0] high;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) toggle <= 1'b0;
    else toggle <= ~toggle;

  always_ff @(posedge clk_ser or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      high <= '0;
      ser <= '0;
    end else begin
      toggle_seen <= toggle;
      if (toggle != toggle_seen) begin
        for (int p = 0; p < PINS; p++) begin
          ser[p*8 +: 8] <= word[p*16 +: 8];
          high[p*8 +: 8] <= word[p*16+8 +: 8];
        end
      end else begin
        ser <= high;
      end
    end
  end

endmodule
