// Vref search at the trained delay: all 64 codes are stepped on every pin at once, each pin keeps
// its own longest passing run, and its centre becomes that pin's code.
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

  logic busy;

  logic [6:0] run_length  [PINS];
  logic [5:0] run_first   [PINS];
  logic [6:0] best_length [PINS];
  logic [5:0] best_first  [PINS];

  // each pin's run after this code's result
  logic [6:0] next_length [PINS];
  logic [5:0] next_first  [PINS];
  logic [6:0] kept_length [PINS];
  logic [5:0] kept_first  [PINS];
  logic [PINS-1:0] pin_found;

  always_comb
    for (int p = 0; p < PINS; p++) begin
      next_length[p] = run_length[p];
      next_first[p] = run_first[p];
      kept_length[p] = best_length[p];
      kept_first[p] = best_first[p];
      if (pass[p]) begin
        if (next_length[p] == 0) next_first[p] = code;
        next_length[p] = next_length[p] + 7'd1;
      end
      if ((!pass[p] || code == 6'd63) && next_length[p] > kept_length[p]) begin
        kept_length[p] = next_length[p];
        kept_first[p] = next_first[p];
      end
      if (!pass[p]) next_length[p] = '0;
      pin_found[p] = (kept_length[p] != 0);
    end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= '0;
      busy <= 1'b0;
      finished <= 1'b0;
      found <= 1'b0;
      result <= {PINS{6'd32}};
      for (int p = 0; p < PINS; p++) begin
        run_length[p] <= '0;
        run_first[p] <= '0;
        best_length[p] <= '0;
        best_first[p] <= '0;
      end
    end else begin
      finished <= 1'b0;
      if (start) begin
        code <= '0;
        busy <= 1'b1;
        found <= 1'b0;
        for (int p = 0; p < PINS; p++) begin
          run_length[p] <= '0;
          best_length[p] <= '0;
        end
      end else if (busy && trial_done) begin
        for (int p = 0; p < PINS; p++) begin
          run_length[p] <= next_length[p];
          run_first[p] <= next_first[p];
          best_length[p] <= kept_length[p];
          best_first[p] <= kept_first[p];
          result[p*6 +: 6] <= 6'(kept_first[p] + 6'((kept_length[p] - 7'd1) >> 1));
        end
        if (code == 6'd63) begin
          busy <= 1'b0;
          finished <= 1'b1;
          found <= &pin_found;
        end else begin
          code <= code + 6'd1;
        end
      end
    end
  end

endmodule
