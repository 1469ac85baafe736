// Spodex byte logic on clk_word (125 MHz).
// It trains the strobe delay and every pin's Vref on PRBS7 after reset, then aligns the received
// words with a marker, and carries user words through DBI-AC to and from the nine pins. A word
// is 16 beats of 8 DQ bits; each pin carries 16 bits a word, bit 0 first, handed to the
// serializer as two bytes on clk_ser (250 MHz, rising edges aligned with clk_word).
module spodex_ctrl #(
  parameter int PINS = 9,
  parameter int HOLD_WORDS = 4
) (
  input  logic               clk_word,
  input  logic               clk_ser,
  input  logic               rst_n,

  input  logic [7:0]         reg_address,
  input  logic               reg_write,
  input  logic [31:0]        reg_write_data,
  output logic [31:0]        reg_read_data,

  input  logic [127:0]       tx_user,
  output logic [127:0]       rx_user,

  output logic [PINS*8-1:0]  tx_ser,
  input  logic [PINS*16-1:0] rx_word,
  output logic [6:0]         dly_code,
  output logic               dcc_hold,
  output logic [PINS*6-1:0]  vref_code
);

  localparam int DBI_PIN = 8;

  // registers
  logic start, dbi_en, prbs_en, force_codes, scan_en, retry_upper_first;
  logic [6:0] dly_override;
  logic [PINS*6-1:0] vref_override;
  logic scan_start;
  logic [6:0] scan_dly;
  logic [5:0] scan_vref;
  logic [3:0] scan_words_log2;
  logic done, fail, timeout, scan_done;
  logic [3:0] phase;
  logic [3:0] slip;
  logic [6:0] trained_dly;
  logic [PINS*6-1:0] trained_vref;
  logic [PINS*16-1:0] errors;

  regs #(.PINS(PINS)) registers (
    .clk(clk_word), .rst_n, .address(reg_address), .write(reg_write),
    .write_data(reg_write_data), .read_data(reg_read_data),
    .start, .dbi_en, .prbs_en, .force_codes, .scan_en, .retry_upper_first,
    .dly_override, .vref_override, .scan_start, .scan_dly, .scan_vref, .scan_words_log2,
    .done, .fail, .timeout, .phase, .slip, .scan_done, .trained_dly, .trained_vref, .errors
  );

  // checkers, one per sampler
  logic check_restart, check_count, check_counting, prbs_restart;
  logic [PINS-1:0] pin_pass;
  logic [PINS*7-1:0] even_states;

  for (genvar p = 0; p < PINS; p++) begin : pin
    logic [7:0] even_bits, odd_bits;
    logic [6:0] odd_state;
    logic [7:0] even_errors, odd_errors;

    always_comb
      for (int i = 0; i < 8; i++) begin
        even_bits[i] = rx_word[p*16 + 2*i];
        odd_bits[i] = rx_word[p*16 + 2*i + 1];
      end

    prbs_chk even_checker (
      .clk(clk_word), .rst_n, .restart(check_restart), .count_en(check_count),
      .counting(check_counting), .bits(even_bits), .history(even_states[p*7 +: 7]),
      .errors(even_errors)
    );

    prbs_chk odd_checker (
      .clk(clk_word), .rst_n, .restart(check_restart), .count_en(check_count),
      .counting(check_counting), .bits(odd_bits), .history(odd_state), .errors(odd_errors)
    );

    // an unlocked checker reads 255, and one locked to zeros keeps a zero history
    assign pin_pass[p] = even_errors == 8'd0 && odd_errors == 8'd0 && even_states[p*7 +: 7] != 7'd0
                         && odd_state != 7'd0;
    assign errors[p*16 +: 16] = {odd_errors, even_errors};
  end

  // sequencer and searches
  logic align_found, align_clear, align_search;
  logic [1:0] tx_source;
  logic [6:0] trial_dly;
  logic [PINS*6-1:0] trial_vref;

  seq #(.PINS(PINS)) sequencer (
    .clk(clk_word), .rst_n, .start, .retry_upper_first, .prbs_en, .scan_en, .scan_start,
    .scan_words_log2, .scan_dly, .scan_vref, .pin_pass, .states(even_states),
    .check_restart, .check_count, .check_counting, .prbs_restart,
    .align_found, .align_clear, .align_search, .tx_source,
    .dly_code(trial_dly), .vref_code(trial_vref), .trained_dly, .trained_vref,
    .done, .fail, .timeout, .phase, .scan_done
  );

  // dcc hold around delay-code changes
  // A code change can cut or stretch one sampler clock pulse, which dcc would take for a duty
  // error. dcc_hold rises one word before the new code reaches the delay line and falls
  // HOLD_WORDS words after the last change, so the loop never integrates that pulse.
  logic [6:0] next_dly;
  logic [3:0] hold_left;

  assign next_dly = force_codes ? dly_override : trial_dly;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      dly_code <= '0;
      dcc_hold <= 1'b1;
      hold_left <= 4'(HOLD_WORDS);
    end else if (next_dly != dly_code) begin
      dcc_hold <= 1'b1;
      hold_left <= 4'(HOLD_WORDS);
      if (dcc_hold) dly_code <= next_dly;
    end else if (hold_left != 4'd0) begin
      hold_left <= hold_left - 4'd1;
    end else begin
      dcc_hold <= 1'b0;
    end

  assign vref_code = force_codes ? vref_override : trial_vref;

  // transmit words
  logic [PINS*16-1:0] prbs_word;
  logic [127:0] tx_dq;
  logic [15:0] tx_dbi;
  logic [PINS*16-1:0] tx_word;

  prbs_gen #(.PINS(PINS)) generator (
    .clk(clk_word), .rst_n, .restart(prbs_restart), .word(prbs_word)
  );

  dbi_enc encoder (
    .clk(clk_word), .rst_n, .enable(dbi_en), .advance(tx_source == 2'd0),
    .data(tx_user), .dq(tx_dq), .dbi(tx_dbi)
  );

  // The alignment marker goes on DQ0 alone; the other pins carry PRBS meanwhile.
  always_comb begin
    if (tx_source == 2'd0) begin
      for (int j = 0; j < 8; j++)
        for (int k = 0; k < 16; k++)
          tx_word[j*16 + k] = tx_dq[8*k + j];
      tx_word[DBI_PIN*16 +: 16] = tx_dbi;
    end else begin
      tx_word = prbs_word;
      if (tx_source[1]) tx_word[15:0] = {16{tx_source[0]}};
    end
  end

  gearbox #(.PINS(PINS)) serializer_feed (
    .clk_word, .clk_ser, .rst_n, .word(tx_word), .ser(tx_ser)
  );

  // receive words, DBI-decoded and then aligned
  logic [127:0] rx_dq;
  logic [127:0] rx_data;
  logic [127:0] rx_plain;
  logic [127:0] rx_aligned;

  always_comb
    for (int j = 0; j < 8; j++)
      for (int k = 0; k < 16; k++)
        rx_dq[8*k + j] = rx_word[j*16 + k];

  dbi_dec decoder (
    .enable(dbi_en), .dq(rx_dq), .dbi(rx_word[DBI_PIN*16 +: 16]), .data(rx_data)
  );

  always_comb
    for (int j = 0; j < 8; j++)
      for (int k = 0; k < 16; k++)
        rx_plain[j*16 + k] = rx_data[8*k + j];

  word_align #(.PINS(8)) alignment (
    .clk(clk_word), .rst_n, .clear(align_clear), .search(align_search), .marker(rx_word[15:0]),
    .words(rx_plain), .found(align_found), .slip, .aligned(rx_aligned)
  );

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) rx_user <= '0;
    else
      for (int j = 0; j < 8; j++)
        for (int k = 0; k < 16; k++)
          rx_user[8*k + j] <= rx_aligned[j*16 + k];

endmodule
