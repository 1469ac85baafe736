// Strobe delay search.
// A coarse pass tries fine code 0 of each of the 32 taps and marks those that pass on all nine
// pins. Two passing taps belong to one run only where every pin received the same words at the
// end of both trials: the transmitter restarts its PRBS at each trial, so a sampled bit that moved
// by one UI shows up as a changed word, and a closed gap narrower than one tap cannot join two eyes.
// The run kept is the longest with both edges inside the range, else the longest; a fine pass over
// four codes either side of each of its edges then finds the edges, and the centre is the result.
module dly_search #(
  parameter int PINS = 9
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               trial_done,
  input  logic [PINS-1:0]    pass,
  input  logic [PINS*16-1:0] snapshot,
  output logic [6:0]         code,
  output logic               finished,
  output logic               found,
  output logic [6:0]         result
);

  typedef enum logic [1:0] {IDLE, COARSE, FINE_LOW, FINE_HIGH} state_t;
  state_t state;

  logic [4:0] tap;
  logic [2:0] step;

  // run being followed in the coarse pass
  logic [5:0] run_length;
  logic [4:0] run_first;
  logic [PINS*16-1:0] run_snapshot;

  // run kept
  logic [5:0] best_length;
  logic       best_complete;
  logic [4:0] best_first;
  logic [PINS*16-1:0] best_snapshot;

  // fine edges
  logic [7:0] low;
  logic [7:0] high;
  logic       contiguous;

  logic all_pass;
  assign all_pass = &pass;

  logic [4:0] best_last;
  assign best_last = best_first + 5'(best_length - 6'd1);

  logic signed [8:0] fine_code;
  always_comb begin
    case (state)
      FINE_LOW:  fine_code = 9'sd4 * $signed({4'd0, best_first}) + 9'sd3 - $signed({6'd0, step});
      FINE_HIGH: fine_code = 9'sd4 * $signed({4'd0, best_last}) - 9'sd3 + $signed({6'd0, step});
      default:   fine_code = '0;
    endcase
  end

  logic fine_valid;
  assign fine_valid = (fine_code >= 0) && (fine_code <= 127);

  always_comb begin
    case (state)
      COARSE:              code = {tap, 2'b00};
      FINE_LOW, FINE_HIGH: code = fine_valid ? fine_code[6:0] : {tap, 2'b00};
      default:             code = result;
    endcase
  end

  // coarse step: the run followed and the run kept after this tap's result
  logic       continues;
  logic [5:0] length;
  logic [4:0] first;
  logic [PINS*16-1:0] reference;
  logic [5:0] kept_length;
  logic       kept_complete;
  logic [4:0] kept_first;
  logic [PINS*16-1:0] kept_snapshot;

  always_comb begin
    kept_length = best_length;
    kept_complete = best_complete;
    kept_first = best_first;
    kept_snapshot = best_snapshot;
    length = run_length;
    first = run_first;
    reference = run_snapshot;
    continues = all_pass && length != 0 && snapshot == reference;

    // a run that ended on the tap before; it is complete unless it began at tap 0
    if (length != 0 && !continues) begin
      if ({first != 5'd0, length} > {kept_complete, kept_length}) begin
        kept_length = length;
        kept_complete = (first != 5'd0);
        kept_first = first;
        kept_snapshot = reference;
      end
      length = '0;
    end

    if (all_pass) begin
      if (length == 0) begin
        first = tap;
        reference = snapshot;
      end
      length = length + 6'd1;
    end

    // the end of the range clips the last run
    if (tap == 5'd31 && length != 0 && {1'b0, length} > {kept_complete, kept_length}) begin
      kept_length = length;
      kept_complete = 1'b0;
      kept_first = first;
      kept_snapshot = reference;
    end
  end

  // fine step: a code moves the edge out while the run stays contiguous on the same bit
  logic widens;
  assign widens = contiguous && fine_valid && all_pass && snapshot == best_snapshot;

  logic [7:0] last_high;
  assign last_high = widens ? 8'(fine_code) : high;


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
      low <= '0;
      high <= '0;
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
            best_length <= kept_length;
            best_complete <= kept_complete;
            best_first <= kept_first;
            best_snapshot <= kept_snapshot;
            run_length <= length;
            run_first <= first;
            run_snapshot <= reference;

            if (tap == 5'd31) begin
              state <= FINE_LOW;
              step <= '0;
              contiguous <= 1'b1;
            end
            tap <= tap + 5'd1;
          end

        FINE_LOW: begin
          if (best_length == 0) begin
            state <= IDLE;
            finished <= 1'b1;
          end else if (step == 0 && !trial_done) begin
            low <= {1'b0, best_first, 2'b00} + 8'd4;
          end
          if (best_length != 0 && trial_done) begin
            if (widens) low <= 8'(fine_code);
            else contiguous <= 1'b0;
            if (step == 3'd7) begin
              state <= FINE_HIGH;
              step <= '0;
              contiguous <= 1'b1;
              high <= {1'b0, best_last, 2'b00} - 8'd4;
            end else begin
              step <= step + 3'd1;
            end
          end
        end

        FINE_HIGH:
          if (trial_done) begin
            if (widens) high <= 8'(fine_code);
            else contiguous <= 1'b0;
            if (step == 3'd7) begin
              state <= IDLE;
              finished <= 1'b1;
              found <= 1'b1;
              if (low <= last_high)
                result <= 7'((low + last_high) >> 1);
              else
                result <= 7'(({1'b0, best_first, 2'b00} + {1'b0, best_last, 2'b00}) >> 1);
            end else begin
              step <= step + 3'd1;
            end
          end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
