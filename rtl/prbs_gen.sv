// PRBS7 (x^7 + x^6 + 1) source, 16 bits per pin per word, bit 0 sent first
module prbs_gen #(
  parameter int PINS = 9
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                restart,
  input  logic                advance,
  output logic [PINS*16-1:0]  word
);

  // Each pin starts at its own nonzero state, so neighbours never carry the same pattern.
  function automatic logic [6:0] seed(input logic [7:0] pin);
    logic [6:0] s;
    s = 7'(8'h5B ^ (pin * 8'd37));
    return (s == 7'd0) ? 7'h7F : s;
  endfunction

  // state[0] is the newest bit; s[n] = s[n-6] ^ s[n-7]
  function automatic logic [22:0] step16(input logic [6:0] state);
    logic [6:0]  s;
    logic [15:0] bits;
    s = state;
    for (int i = 0; i < 16; i++) begin
      bits[i] = s[5] ^ s[6];
      s = {s[5:0], bits[i]};
    end
    return {s, bits};
  endfunction

  logic [6:0] state [PINS];
  logic [22:0] from_state [PINS];
  logic [22:0] from_seed [PINS];

  always_comb
    for (int p = 0; p < PINS; p++) begin
      from_state[p] = step16(state[p]);
      from_seed[p] = step16(seed(8'(p)));
    end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int p = 0; p < PINS; p++) state[p] <= seed(8'(p));
      word <= '0;
    end else if (restart) begin
      for (int p = 0; p < PINS; p++) begin
        state[p] <= from_seed[p][22:16];
        word[p*16 +: 16] <= from_seed[p][15:0];
      end
    end else if (advance) begin
      for (int p = 0; p < PINS; p++) begin
        state[p] <= from_state[p][22:16];
        word[p*16 +: 16] <= from_state[p][15:0];
      end
    end
  end

endmodule
