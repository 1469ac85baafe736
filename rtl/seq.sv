// Training sequencer.
// After reset (or CTRL.start) every pin's Vref goes to mid code and settles for 2 us, then come a
// delay search, a Vref search at the trained delay, a second delay search at the trained Vrefs and
// the word alignment. Where a step finds nothing, the whole sequence starts again with every Vref
// at the lower and then the upper quarter point (or the reverse order), round and round, until the
// watchdog ends training at 96 us with STATUS.timeout and STATUS.fail set and the codes at their
// defaults. Every tried code is one trial of 8 words to settle and 16 checked, and a 16-bit
// signature of the even checkers' states at its end tells the delay search which bits were taken.
// Where Vref jumps by more than a code (into the Vref search, into the second delay search and
// into a scan point) the trial starts VREF_HOLDOFF words late, so that the DAC has settled.
module seq #(
  parameter int PINS = 9,
  parameter int SETTLE_WORDS = 250,
  parameter int WATCHDOG_WORDS = 12000,
  parameter int TRIAL_SETTLE = 8,
  parameter int TRIAL_CHECK = 16,
  parameter int VREF_HOLDOFF = 24,
  parameter int MARKER_WORDS = 16,
  parameter int ALIGN_WORDS = 96
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               retry_upper_first,
  input  logic               prbs_en,
  input  logic               scan_en,
  input  logic               scan_start,
  input  logic [3:0]         scan_words_log2,
  input  logic [6:0]         scan_dly,
  input  logic [5:0]         scan_vref,

  // checkers
  input  logic [PINS-1:0]    pin_pass,
  input  logic [PINS*7-1:0]  states,
  output logic               check_restart,
  output logic               check_count,
  output logic               check_counting,
  output logic               prbs_restart,

  // word alignment
  input  logic               align_found,
  output logic               align_clear,
  output logic               align_search,

  // transmit source: 0 user data, 1 PRBS, 2 zeros on DQ0, 3 ones on DQ0
  output logic [1:0]         tx_source,

  output logic [6:0]         dly_code,
  output logic [PINS*6-1:0]  vref_code,
  output logic [6:0]         trained_dly,
  output logic [PINS*6-1:0]  trained_vref,
  output logic               done,
  output logic               fail,
  output logic               timeout,
  output logic [3:0]         phase,
  output logic               scan_done
);

  localparam logic [3:0] IDLE = 4'd0, SETTLE = 4'd1, DELAY = 4'd2, VREF = 4'd3, DELAY2 = 4'd4,
                         ALIGN = 4'd5, DONE = 4'd6, TIMEOUT = 4'd7, SCAN = 4'd8;
  localparam logic [5:0] VREF_MID = 6'd32, VREF_LOW = 6'd16, VREF_HIGH = 6'd48;
  localparam logic [6:0] DLY_DEFAULT = 7'd64;

  localparam int WAIT_BITS = $clog2(SETTLE_WORDS > ALIGN_WORDS ? SETTLE_WORDS : ALIGN_WORDS);
  localparam logic [WAIT_BITS-1:0] HOLDOFF_LAST = WAIT_BITS'(VREF_HOLDOFF - 1);
  localparam int WATCHDOG_BITS = $clog2(WATCHDOG_WORDS);

  logic [1:0]  attempt;
  logic [WATCHDOG_BITS-1:0] watchdog;
  logic [WAIT_BITS-1:0] wait_count;
  logic [5:0]  vref_common;
  logic        holdoff;

  // trial timer
  logic        trial_stop;
  logic        trial_active;
  logic        trial_seen;
  logic [15:0] trial_word;
  logic [15:0] trial_last;
  logic        trial_begin;
  logic        trial_done;
  logic [15:0] snapshot;

  // Signature of the received PRBS phase: each pin's even checker state, rotated by seven bits a
  // pin and folded by XOR into 16 bits. The checkers run free on what they locked to, so the
  // state at the end of a passing trial says which bits the samplers took.
  logic [15:0] signature;
  always_comb begin
    signature = '0;
    for (int p = 0; p < PINS; p++)
      for (int j = 0; j < 7; j++)
        signature[(7 * p + j) % 16] ^= states[p*7 + j];
  end

  // mission PRBS check
  logic prbs_en_seen;
  logic mission_begin;
  logic mission_count;
  logic [3:0] mission_settle;

  assign trial_done = trial_active && trial_seen && trial_word == 0;
  // a scan point ends after one trial, and its counts must stay readable
  assign check_restart = (trial_active && trial_word == 0 && !(phase == SCAN && trial_seen))
                         || mission_begin;
  assign prbs_restart = check_restart;
  assign check_count = (trial_active && trial_word >= 16'(TRIAL_SETTLE)) || mission_count;

  // counted words since the checkers' restart
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) check_counting <= 1'b0;
    else if (check_restart) check_counting <= 1'b0;
    else if (check_count) check_counting <= 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial_active <= 1'b0;
      trial_seen <= 1'b0;
      trial_word <= '0;
      snapshot <= '0;
    end else if (trial_stop) begin
      trial_active <= 1'b0;
      trial_seen <= 1'b0;
      trial_word <= '0;
    end else if (trial_begin) begin
      trial_active <= 1'b1;
      trial_seen <= 1'b0;
      trial_word <= '0;
    end else if (trial_active) begin
      if (trial_word == trial_last) begin
        trial_word <= '0;
        trial_seen <= 1'b1;
        snapshot <= signature;
      end else begin
        trial_word <= trial_word + 16'd1;
      end
    end
  end

  assign mission_begin = (phase == DONE) && prbs_en && !prbs_en_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prbs_en_seen <= 1'b0;
      mission_settle <= '0;
      mission_count <= 1'b0;
    end else begin
      prbs_en_seen <= (phase == DONE) && prbs_en;
      if (mission_begin) begin
        mission_settle <= '0;
        mission_count <= 1'b0;
      end else if (phase == DONE && prbs_en) begin
        if (mission_settle == 4'(TRIAL_SETTLE - 1)) mission_count <= 1'b1;
        else mission_settle <= mission_settle + 4'd1;
      end else begin
        mission_count <= 1'b0;
      end
    end
  end

  // searches
  logic       dly_start, dly_finished, dly_found;
  logic [6:0] dly_trial_code, dly_result;
  logic       vref_start, vref_finished, vref_found_all;
  logic [5:0] vref_trial_code;
  logic [PINS*6-1:0] vref_result;

  dly_search #(.PINS(PINS)) delay_search (
    .clk, .rst_n, .start(dly_start), .trial_done, .pass(pin_pass), .snapshot,
    .code(dly_trial_code), .finished(dly_finished), .found(dly_found),
    .result(dly_result)
  );

  vref_search #(.PINS(PINS)) reference_search (
    .clk, .rst_n, .start(vref_start), .trial_done, .pass(pin_pass),
    .code(vref_trial_code), .finished(vref_finished), .found(vref_found_all),
    .result(vref_result)
  );

  // next quarter point after a failed attempt
  function automatic logic [5:0] attempt_vref(input logic [1:0] n, input logic upper_first);
    case (n)
      2'd1:    return upper_first ? VREF_HIGH : VREF_LOW;
      2'd2:    return upper_first ? VREF_LOW : VREF_HIGH;
      default: return VREF_MID;
    endcase
  endfunction

  logic training;
  assign training = (phase >= SETTLE) && (phase <= ALIGN);

  // a step that found nothing starts the sequence again at the next quarter point
  logic retry;
  always_comb
    case (phase)
      DELAY, DELAY2: retry = dly_finished && !dly_found;
      VREF:          retry = vref_finished && !vref_found_all;
      ALIGN:         retry = !align_found && wait_count == WAIT_BITS'(ALIGN_WORDS - 1);
      default:       retry = 1'b0;
    endcase

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= SETTLE;
      attempt <= '0;
      watchdog <= '0;
      wait_count <= '0;
      vref_common <= VREF_MID;
      done <= 1'b0;
      fail <= 1'b0;
      timeout <= 1'b0;
      scan_done <= 1'b0;
      trial_begin <= 1'b0;
      trial_stop <= 1'b0;
      trial_last <= 16'(TRIAL_SETTLE + TRIAL_CHECK - 1);
      dly_start <= 1'b0;
      vref_start <= 1'b0;
      align_clear <= 1'b1;
      holdoff <= 1'b0;
    end else begin
      trial_begin <= 1'b0;
      trial_stop <= 1'b0;
      dly_start <= 1'b0;
      vref_start <= 1'b0;
      align_clear <= 1'b0;
      if (training) watchdog <= watchdog + 1'b1;

      if (start) begin
        phase <= SETTLE;
        attempt <= '0;
        watchdog <= '0;
        wait_count <= '0;
        vref_common <= VREF_MID;
        done <= 1'b0;
        fail <= 1'b0;
        timeout <= 1'b0;
        trial_stop <= 1'b1;
        align_clear <= 1'b1;
        holdoff <= 1'b0;
      end else if (training && watchdog == WATCHDOG_BITS'(WATCHDOG_WORDS - 1)) begin
        phase <= TIMEOUT;
        timeout <= 1'b1;
        fail <= 1'b1;
        trial_stop <= 1'b1;
        holdoff <= 1'b0;
      end else begin
        // the trial after a Vref jump begins at the end of its holdoff
        if (holdoff) begin
          wait_count <= wait_count + 1'b1;
          if (wait_count == HOLDOFF_LAST) begin
            holdoff <= 1'b0;
            trial_begin <= 1'b1;
          end
        end

        case (phase)
          SETTLE:
            if (wait_count == WAIT_BITS'(SETTLE_WORDS - 1)) begin
              wait_count <= '0;
              phase <= DELAY;
              dly_start <= 1'b1;
              trial_begin <= 1'b1;
              trial_last <= 16'(TRIAL_SETTLE + TRIAL_CHECK - 1);
            end else begin
              wait_count <= wait_count + 1'b1;
            end

          DELAY:
            if (dly_finished && dly_found) begin
              phase <= VREF;
              vref_start <= 1'b1;
              trial_stop <= 1'b1;
              holdoff <= 1'b1;
              wait_count <= '0;
            end

          VREF:
            if (vref_finished && vref_found_all) begin
              phase <= DELAY2;
              dly_start <= 1'b1;
              trial_stop <= 1'b1;
              holdoff <= 1'b1;
              wait_count <= '0;
            end

          DELAY2:
            if (dly_finished && dly_found) begin
              phase <= ALIGN;
              wait_count <= '0;
              trial_stop <= 1'b1;
              align_clear <= 1'b1;
            end

          ALIGN:
            if (align_found) begin
              phase <= DONE;
              done <= 1'b1;
            end else if (wait_count != WAIT_BITS'(ALIGN_WORDS - 1)) begin
              wait_count <= wait_count + 1'b1;
            end

          IDLE, DONE, TIMEOUT:
            if (scan_en && scan_start) begin
              phase <= SCAN;
              scan_done <= 1'b0;
              holdoff <= 1'b1;
              wait_count <= '0;
              trial_last <= 16'(TRIAL_SETTLE - 1) + (16'd1 << scan_words_log2);
            end

          SCAN:
            if (trial_done) begin
              trial_stop <= 1'b1;
              scan_done <= 1'b1;
              phase <= done ? DONE : (timeout ? TIMEOUT : IDLE);
            end

          default: phase <= IDLE;
        endcase

        // start again at the next quarter point
        if (retry) begin
          attempt <= (attempt == 2'd2) ? 2'd0 : attempt + 2'd1;
          vref_common <= attempt_vref((attempt == 2'd2) ? 2'd0 : attempt + 2'd1, retry_upper_first);
          phase <= SETTLE;
          wait_count <= '0;
          trial_stop <= 1'b1;
          holdoff <= 1'b0;
        end
      end
    end
  end

  // The trained codes are the searches' results once training is done, else the defaults.
  assign trained_dly = done ? dly_result : DLY_DEFAULT;
  assign trained_vref = done ? vref_result : {PINS{VREF_MID}};

  // Codes to the views: searches while training, the scan point, else the trained codes. The
  // delay search is idle outside its own steps, and its code is then its last result.
  logic       use_results;
  logic [5:0] vref_all;

  assign use_results = phase == DELAY2 || phase == ALIGN || phase == DONE;

  always_comb begin
    case (phase)
      SETTLE, DELAY: vref_all = vref_common;
      VREF:          vref_all = vref_trial_code;
      SCAN:          vref_all = scan_vref;
      default:       vref_all = VREF_MID;
    endcase
    vref_code = use_results ? vref_result : {PINS{vref_all}};

    if (phase == SCAN) dly_code = scan_dly;
    else if (phase >= DELAY && phase <= DONE) dly_code = dly_trial_code;
    else dly_code = DLY_DEFAULT;
  end

  // transmit source
  always_comb begin
    if (phase == ALIGN) tx_source = ((wait_count & WAIT_BITS'(MARKER_WORDS)) != 0) ? 2'd3 : 2'd2;
    else if (training || phase == SCAN || (phase == DONE && prbs_en)) tx_source = 2'd1;
    else tx_source = 2'd0;
  end

  assign align_search = (phase == ALIGN);

endmodule
