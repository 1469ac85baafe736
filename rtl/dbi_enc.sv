// DBI-AC encoder for one word of 16 beats of 8 DQ bits.
// A beat is sent inverted when more than four of its eight bits would otherwise toggle against
// the beat sent before it. Against the raw previous beat, the count for an inverted predecessor
// is 8 minus the raw count, so each beat's choice is a mux on the previous choice and the 16
// decisions form a one-bit chain rather than 16 popcounts in series.
module dbi_enc (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic         advance,
  input  logic [127:0] data,
  output logic [127:0] dq,
  output logic [15:0]  dbi
);

  logic [7:0]  last_raw;
  logic        last_invert;
  logic [15:0] invert;

  function automatic logic [3:0] popcount8(input logic [7:0] x);
    logic [3:0] n;
    n = '0;
    for (int i = 0; i < 8; i++) n = n + 4'(x[i]);
    return n;
  endfunction

  always_comb begin
    logic [7:0] previous;
    logic       previous_invert;
    logic [3:0] toggles;
    previous = last_raw;
    previous_invert = last_invert;
    for (int k = 0; k < 16; k++) begin
      toggles = popcount8(data[8*k +: 8] ^ previous);
      invert[k] = enable && (previous_invert ? (toggles < 4'd4) : (toggles > 4'd4));
      previous = data[8*k +: 8];
      previous_invert = invert[k];
    end
    for (int k = 0; k < 16; k++) dq[8*k +: 8] = data[8*k +: 8] ^ {8{invert[k]}};
    dbi = invert;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_raw <= '0;
      last_invert <= 1'b0;
    end else if (advance) begin
      last_raw <= data[127:120];
      last_invert <= invert[15];
    end
  end

endmodule
