// Strobe delay search.
// A coarse pass tries fine code 0 of each of the 32 taps and marks those that pass on all nine
// pins. Two passing taps belong to one run only where the received PRBS phase, as a signature of
// the checkers' states at the end of both trials, is the same: the transmitter restarts its PRBS
// at each trial, so a sampled bit that moved by one UI changes it, and a closed gap narrower than
// one tap cannot join two eyes. The run kept is the longest with both edges inside the range, else
// the longest; a fine pass over four codes either side of each of its edges then finds the edges,
// and the centre is the result.
module dly_search #(
  parameter int PINS = 9
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            start,
  input  logic            trial_done,
  input  logic [PINS-1:0] pass,
  input  logic [15:0]     snapshot,
  output logic [6:0]      code,
  output logic            finished,
  output logic            found,
  output logic [6:0]      result
);

  typedef enum logic [1:0] {IDLE, COARSE, FINE_LOW, FINE_HIGH} state_t;
  state_t state;

  logic [4:0] tap;
  logic [2:0] step;

  // run being followed in the coarse pass
  logic [5:0]  run_length;
  logic [4:0]  run_first;
  logic [15:0] run_snapshot;

  // run kept
  logic [5:0]  best_length;
  logic        best_complete;
  logic [4:0]  best_first;
  logic [15:0] best_snapshot;

  // Fine edges: codes passed in a row from the tap either side, outwards. The low edge is
  // low_steps below fine code 0 of the tap after the first, and the high edge high_steps above
  // fine code 0 of the tap before the last.
  logic [3:0] low_steps;
  logic [3:0] high_steps;
  logic       contiguous;

  // the fine edges as codes, for the testbench
  logic [7:0] low;
  logic [7:0] high;

  logic all_pass;
  assign all_pass = &pass;

  logic [4:0] best_last;
  assign best_last = best_first + 5'(best_length - 6'd1);

  assign low = {1'b0, best_first, 2'b00} + 8'd4 - 8'(low_steps);
  assign high = {1'b0, best_last, 2'b00} - 8'd4 + 8'(high_steps);

  // fine code of this step, and whether it lies inside the range
  logic [6:0] fine_code;
  logic       fine_valid;
  always_comb begin
    if (state == FINE_LOW) begin
      fine_code = {best_first, 2'b11} - 7'(step);
      fine_valid = !(best_first == 5'd0 && step[2]);
    end else begin
      fine_code = {best_last, 2'b00} - 7'd3 + 7'(step);
      fine_valid = !(best_last == 5'd0 && step < 3'd3) && !(best_last == 5'd31 && step == 3'd7);
    end
  end

  always_comb begin
    case (state)
      COARSE:              code = {tap, 2'b00};
      FINE_LOW, FINE_HIGH: code = fine_valid ? fine_code : 7'd0;
      default:             code = result;
    endcase
  end

  // Coarse step. A run that ended on the tap before is a candidate, complete unless it began at
  // tap 0; at tap 31 the run through it is one too, clipped by the end of the range. Both cannot
  // win at once, because a run that ended leaves the kept run at least as long as a new one.
  logic        continues, ended, candidate, better;
  logic [5:0]  candidate_length;
  logic        candidate_complete;

  assign continues = all_pass && run_length != 0 && snapshot == run_snapshot;
  assign ended = run_length != 0 && !continues;
  assign candidate = ended || (tap == 5'd31 && all_pass);
  assign candidate_length = run_length + 6'(!ended && all_pass);
  assign candidate_complete = ended && run_first != 5'd0;
  assign better = candidate && {candidate_complete, candidate_length} > {best_complete, best_length};

  // fine step: a code moves the edge out while the run stays contiguous on the same bit
  logic widens;
  assign widens = contiguous && fine_valid && all_pass && snapshot == best_snapshot;

  // Centre of the fine edges where they meet, else of the coarse run. The edges meet where
  // 4 (best_length - 1) + low_steps + high_steps >= 8, and their centre is the run's centre
  // moved by half the difference of the steps.
  logic [3:0]        last_high_steps;
  logic [4:0]        steps;
  logic signed [4:0] shift;
  logic [5:0]        ends;
  logic              edges_meet;

  assign last_high_steps = high_steps + 4'(widens);
  assign steps = 5'(low_steps) + 5'(last_high_steps);
  assign shift = 5'(last_high_steps) - 5'(low_steps);
  assign ends = 6'(best_first) + 6'(best_last);
  assign edges_meet = best_length > 6'd2 || (best_length == 6'd2 && steps >= 5'd4) || steps >= 5'd8;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      tap <= '0;
      step <= '0;
      run_length <= '0;
      run_first <= '0;
      run_snapshot <= '0;
      best_length <= '0;
      best_complete <= 1'b0;
      best_first <= '0;
      best_snapshot <= '0;
      low_steps <= '0;
      high_steps <= '0;
      contiguous <= 1'b0;
      finished <= 1'b0;
      found <= 1'b0;
      result <= 7'd64;
    end else begin
      finished <= 1'b0;
      if (start) begin
        state <= COARSE;
        tap <= '0;
        run_length <= '0;
        best_length <= '0;
        best_complete <= 1'b0;
        found <= 1'b0;
      end else case (state)
        IDLE: ;

        COARSE:
          if (trial_done) begin
            if (better) begin
              best_length <= candidate_length;
              best_complete <= candidate_complete;
              best_first <= (run_length != 0) ? run_first : tap;
              best_snapshot <= (run_length != 0) ? run_snapshot : snapshot;
            end
            if (continues) begin
              run_length <= run_length + 6'd1;
            end else begin
              run_length <= 6'(all_pass);
              run_first <= tap;
              run_snapshot <= snapshot;
            end

            if (tap == 5'd31) begin
              state <= FINE_LOW;
              step <= '0;
              contiguous <= 1'b1;
              low_steps <= '0;
            end
            tap <= tap + 5'd1;
          end

        FINE_LOW:
          if (best_length == 0) begin
            state <= IDLE;
            finished <= 1'b1;
          end else if (trial_done) begin
            if (widens) low_steps <= low_steps + 4'd1;
            else contiguous <= 1'b0;
            if (step == 3'd7) begin
              state <= FINE_HIGH;
              contiguous <= 1'b1;
              high_steps <= '0;
            end
            step <= step + 3'd1;
          end

        FINE_HIGH:
          if (trial_done) begin
            if (widens) high_steps <= last_high_steps;
            else contiguous <= 1'b0;
            if (step == 3'd7) begin
              state <= IDLE;
              finished <= 1'b1;
              found <= 1'b1;
              result <= edges_meet ? {ends, 1'b0} + 7'(shift >>> 1) : {ends, 1'b0};
            end
            step <= step + 3'd1;
          end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
