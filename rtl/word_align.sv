// Word alignment after training.
// The sequencer has the transmitter send words of zeros followed by words of ones on every pin.
// On DQ0 the first received word after an all-zero word that holds ones only from bit i upward
// marks the word boundary, so i is the bit slip. One common slip is then applied on all nine
// pins to the last two received words, ahead of the DBI decoder.
module word_align #(
  parameter int PINS = 9
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic               search,
  input  logic [PINS*16-1:0] raw,
  output logic               found,
  output logic [3:0]         slip,
  output logic [PINS*16-1:0] aligned
);

  logic [PINS*16-1:0] previous;

  // marker edge on DQ0
  logic       edge_seen;
  logic [3:0] edge_at;

  always_comb begin
    edge_seen = 1'b0;
    edge_at = '0;
    if (previous[15:0] == 16'h0000)
      for (int i = 15; i >= 0; i--)
        if (raw[15:0] == (16'hFFFF << i)) begin
          edge_seen = 1'b1;
          edge_at = 4'(i);
        end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      found <= 1'b0;
      slip <= '0;
    end else begin
      previous <= raw;
      if (clear) begin
        found <= 1'b0;
        slip <= '0;
      end else if (search && !found && edge_seen) begin
        found <= 1'b1;
        slip <= edge_at;
      end
    end
  end

  always_comb
    for (int p = 0; p < PINS; p++) begin
      logic [31:0] pair;
      pair = {raw[p*16 +: 16], previous[p*16 +: 16]};
      aligned[p*16 +: 16] = pair[{1'b0, slip} +: 16];
    end

endmodule
