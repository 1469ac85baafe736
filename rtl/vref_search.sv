// Vref search at the trained delay: all 64 codes are stepped on every pin at once, and each pin's
// result is the centre of its longest passing run, the first of equal runs. The pins' run and
// best lengths circulate in two rings, and after each trial one datapath per ring updates the
// pins in turn as they pass it, loading a pin's result only where its run has become the best.
module vref_search #(
  parameter int PINS = 9
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              trial_done,
  input  logic [PINS-1:0]   pass,
  output logic [5:0]        code,
  output logic              finished,
  output logic              found,
  output logic [PINS*6-1:0] result
);

  // Two rings, so that a pass over the ring takes five words. finished waits until the last
  // code's pass is over, because the next step drives the results to the DACs at once.
  localparam int LANE_A = (PINS + 1) / 2;
  localparam int LANE_B = PINS - LANE_A;

  logic            busy;
  logic            closing;
  logic [5:0]      tested;
  logic [PINS-1:0] passed;
  logic [PINS-1:0] seen;
  logic [2:0]      window;

  // Run and best lengths of each pin, turning round its lane's ring every word. Six bits hold
  // them up to code 62; after code 63 only the results are kept.
  logic [11:0] ring_a [LANE_A];
  logic [11:0] ring_b [LANE_B];
  localparam int HEAD_BITS = $clog2(LANE_A);
  logic [HEAD_BITS-1:0] head_a;
  logic [HEAD_BITS-1:0] head_b;

  // One pin's update with the tried code's result. A run through the tried code, or one that
  // ended on the code before, is centred on tried - (run + 1)/2 or tried - 1 - run/2, both one sum.
  function automatic logic [18:0] update(input logic [11:0] lengths, input logic pin_pass,
                                         input logic [5:0] tried);
    logic [5:0] run, best;
    logic       longer, better;
    logic [5:0] centre, length;
    run = (tried == 6'd0) ? 6'd0 : lengths[11:6];
    best = (tried == 6'd0) ? 6'd0 : lengths[5:0];
    longer = pin_pass ? run >= best : run > best;
    better = (!pin_pass || tried == 6'd63) && longer;
    centre = tried + {1'b1, ~run[5:1]} + 6'(pin_pass && !run[0]);
    length = run + 6'(pin_pass);
    return {better, centre, pin_pass ? length : 6'd0, better ? length : best};
  endfunction

  logic        first;
  logic [18:0] next_a, next_b;
  logic        active_a, active_b;
  int          pin_a, pin_b;

  assign first = busy && trial_done;
  assign pin_a = int'(head_a);
  assign pin_b = LANE_A + int'(head_b);
  assign active_a = window != 3'd0;
  assign active_b = window > 3'(LANE_A - LANE_B);
  assign next_a = update(ring_a[0], passed[pin_a], tested);
  assign next_b = update(ring_b[0], passed[pin_b], tested);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < LANE_A; i++) ring_a[i] <= '0;
      for (int i = 0; i < LANE_B; i++) ring_b[i] <= '0;
      head_a <= '0;
      head_b <= '0;
    end else begin
      for (int i = 0; i < LANE_A - 1; i++) ring_a[i] <= ring_a[i+1];
      for (int i = 0; i < LANE_B - 1; i++) ring_b[i] <= ring_b[i+1];
      ring_a[LANE_A-1] <= active_a ? next_a[11:0] : ring_a[0];
      ring_b[LANE_B-1] <= active_b ? next_b[11:0] : ring_b[0];
      head_a <= (head_a == HEAD_BITS'(LANE_A - 1)) ? '0 : head_a + 1'b1;
      head_b <= (head_b == HEAD_BITS'(LANE_B - 1)) ? '0 : head_b + 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      result <= {PINS{6'd32}};
    end else begin
      for (int p = 0; p < LANE_A; p++)
        if (active_a && next_a[18] && p == pin_a) result[p*6 +: 6] <= next_a[17:12];
      for (int p = LANE_A; p < PINS; p++)
        if (active_b && next_b[18] && p == pin_b) result[p*6 +: 6] <= next_b[17:12];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= '0;
      busy <= 1'b0;
      closing <= 1'b0;
      finished <= 1'b0;
      found <= 1'b0;
      tested <= '0;
      passed <= '0;
      seen <= '0;
      window <= '0;
    end else begin
      finished <= 1'b0;
      if (window != 3'd0) window <= window - 3'd1;
      if (start) begin
        code <= '0;
        busy <= 1'b1;
        closing <= 1'b0;
        found <= 1'b0;
        seen <= '0;
      end else if (first) begin
        tested <= code;
        passed <= pass;
        seen <= seen | pass;
        window <= 3'(LANE_A);
        if (code == 6'd63) begin
          busy <= 1'b0;
          closing <= 1'b1;
        end else begin
          code <= code + 6'd1;
        end
      end else if (closing && window == 3'd0) begin
        closing <= 1'b0;
        finished <= 1'b1;
        found <= &seen;
      end
    end
  end

endmodule
