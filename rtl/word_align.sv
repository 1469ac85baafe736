// Word alignment after training.
// The sequencer has the transmitter send words of zeros followed by words of ones on DQ0. The
// first word received on DQ0 after an all-zero word that holds ones only from bit i upward marks
// the word boundary, so i is the bit slip. One common slip is then applied to every pin's last two
// words; a slip moves whole beats, so the words may already be DBI-decoded.
module word_align #(
  parameter int PINS = 8
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic               search,
  input  logic [15:0]        marker,
  input  logic [PINS*16-1:0] words,
  output logic               found,
  output logic [3:0]         slip,
  output logic [PINS*16-1:0] aligned
);

  logic [PINS*16-1:0] previous;
  logic               previous_zero;

  // marker edge: zeros below bit i, ones from i up
  logic       edge_seen;
  logic [3:0] edge_at;

  always_comb begin
    edge_seen = previous_zero && marker[15];
    for (int b = 0; b < 15; b++)
      if (marker[b] && !marker[b+1]) edge_seen = 1'b0;
    edge_at[3] = !marker[7];
    edge_at[2] = !marker[{edge_at[3], 3'b011}];
    edge_at[1] = !marker[{edge_at[3:2], 2'b01}];
    edge_at[0] = !marker[{edge_at[3:1], 1'b0}];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      previous_zero <= 1'b1;
      found <= 1'b0;
      slip <= '0;
    end else begin
      previous <= words;
      previous_zero <= marker == 16'h0000;
      if (clear) begin
        found <= 1'b0;
        slip <= '0;
      end else if (search && !found && edge_seen) begin
        found <= 1'b1;
        slip <= edge_at;
      end
    end
  end

  // bits slip to slip + 15 of the last two words, one shift stage for each bit of the slip
  always_comb
    for (int p = 0; p < PINS; p++) begin
      logic [31:0] pair;
      logic [22:0] by8;
      logic [18:0] by4;
      logic [16:0] by2;
      pair = {words[p*16 +: 16], previous[p*16 +: 16]};
      by8 = slip[3] ? pair[30:8] : pair[22:0];
      by4 = slip[2] ? by8[22:4] : by8[18:0];
      by2 = slip[1] ? by4[18:2] : by4[16:0];
      aligned[p*16 +: 16] = slip[0] ? by2[16:1] : by2[15:0];
    end

endmodule
