// PRBS7 (x^7 + x^6 + 1) source, 16 bits per pin per word, bit 0 sent first.
// Each pin starts at its own seed, and since every nonzero state lies on the one PRBS7 cycle, each
// pin's pattern is pin 0's delayed by a fixed number of bits. One state therefore serves all nine
// pins, each taking its 16 bits from a window of the sequence ahead of that state. The word (from
// the seeds in a restart word) is registered only in the transmit register after the source mux.
module prbs_gen #(
  parameter int PINS = 9
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                restart,
  output logic [PINS*16-1:0]  word
);

  localparam int PERIOD = 127;

  // Each pin starts at its own nonzero state, so neighbours never carry the same pattern.
  function automatic logic [6:0] seed(input logic [7:0] pin);
    logic [6:0] s;
    s = 7'(8'h5B ^ (pin * 8'd37));
    return (s == 7'd0) ? 7'h7F : s;
  endfunction

  // state[0] is the newest bit; s[n] = s[n-6] ^ s[n-7]
  function automatic logic [6:0] step(input logic [6:0] s);
    return {s[5:0], s[5] ^ s[6]};
  endfunction

  // bits from pin 0's seed to this pin's
  function automatic int delay(input int pin);
    logic [6:0] s;
    s = seed(8'd0);
    for (int n = 0; n < PERIOD; n++) begin
      if (s == seed(8'(pin))) return n;
      s = step(s);
    end
    return 0;
  endfunction

  // the sequence over one period ahead of the state
  logic [6:0] state, from;
  logic [PERIOD+15:0] ahead;

  always_comb begin
    logic [6:0] s;
    from = restart ? seed(8'd0) : state;
    s = from;
    for (int k = 0; k < PERIOD + 16; k++) begin
      ahead[k] = s[5] ^ s[6];
      s = step(s);
    end
  end

  for (genvar p = 0; p < PINS; p++) begin : pin
    localparam int DELAY = delay(p);
    assign word[p*16 +: 16] = ahead[DELAY +: 16];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) state <= seed(8'd0);
    else for (int j = 0; j < 7; j++) state[j] <= ahead[15 - j];

endmodule
