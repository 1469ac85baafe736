// Self-checking testbench of spodex_ctrl around the real-number views of the byte.
// One run is one case: the parameter file, the faults and the checks after training come from
// plusargs, and every figure goes to the +out file as "name value" lines.
`timescale 1ns/1ps
module tb_logic;

  localparam int PINS = 9;
  localparam logic [7:0] CTRL = 8'h00, STATUS = 8'h04, DLY = 8'h08, VREF0 = 8'h0C, ERR0 = 8'h30,
                         SCAN = 8'h54;
  localparam logic [3:0] PHASE_DELAY = 4'd2, PHASE_VREF = 4'd3, PHASE_DELAY2 = 4'd4;

  logic clk_word = 1'b0;
  logic clk_ser = 1'b0;
  logic rst_n = 1'b0;
  always #2 clk_ser = ~clk_ser;
  always #4 clk_word = ~clk_word;

  logic [7:0]  reg_address = '0;
  logic        reg_write = 1'b0;
  logic [31:0] reg_write_data = '0;
  logic [31:0] reg_read_data;
  logic [127:0] tx_user = '0;
  logic [127:0] rx_user;
  logic [PINS*8-1:0] tx_ser;
  logic [PINS*16-1:0] rx_word;
  logic [6:0] dly_code;
  logic dcc_hold;
  logic [PINS*6-1:0] vref_code;

  logic count_transitions = 1'b0;
  logic [PINS-1:0] stuck = '0;
  logic strobe_stopped = 1'b0;
  logic flip = 1'b0;
  int flip_pin = 0;
  int flip_bit = 0;
  longint transitions;

  spodex_ctrl dut (
    .clk_word, .clk_ser, .rst_n, .reg_address, .reg_write, .reg_write_data, .reg_read_data,
    .tx_user, .rx_user, .tx_ser, .rx_word, .dly_code, .dcc_hold, .vref_code
  );

  byte_view views (
    .clk_word, .clk_ser, .tx_ser, .dly_code, .vref_code, .count_transitions, .stuck,
    .strobe_stopped, .flip, .flip_pin, .flip_bit, .rx_word, .transitions
  );

  // output files
  int out;
  int trace;
  int failures = 0;

  task automatic figure(input string name, input real value);
    $fdisplay(out, "%s %0.6g", name, value);
  endtask

  task automatic check(input bit ok, input string what);
    $fdisplay(out, "check %s %s", ok ? "pass" : "fail", what);
    if (!ok) failures++;
  endtask

  // register port
  task automatic reg_set(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk_word);
    reg_address = address;
    reg_write_data = data;
    reg_write = 1'b1;
    @(negedge clk_word);
    reg_write = 1'b0;
  endtask

  task automatic reg_get(input logic [7:0] address, output logic [31:0] data);
    @(negedge clk_word);
    reg_address = address;
    @(negedge clk_word);
    data = reg_read_data;
  endtask

  // trace of trials: time, phase, codes, pins passed
  always @(posedge clk_word)
    if (trace != 0 && dut.sequencer.trial_done &&
        (dut.sequencer.phase == PHASE_DELAY || dut.sequencer.phase == PHASE_VREF ||
         dut.sequencer.phase == PHASE_DELAY2)) begin
      $fwrite(trace, "%0.3f %0d %0d", $realtime / 1000.0, dut.sequencer.phase, dly_code);
      for (int p = 0; p < PINS; p++) $fwrite(trace, " %0d", vref_code[p*6 +: 6]);
      $fwrite(trace, " %0d\n", dut.pin_pass);
    end

  // every delay-code change must come with dcc_hold high since the word before
  int code_changes = 0;
  int unheld_changes = 0;
  logic [6:0] last_code = '0;
  logic last_hold = 1'b0;
  always @(posedge clk_word) begin
    if (rst_n && dly_code != last_code) begin
      code_changes++;
      if (!last_hold || !dcc_hold) unheld_changes++;
    end
    last_code <= dly_code;
    last_hold <= dcc_hold;
  end

  // neighbouring passing taps whose words differ, met in the coarse pass
  int phase_breaks = 0;
  always @(posedge clk_word)
    if (dut.sequencer.delay_search.state == 2'd1 && dut.sequencer.trial_done && &dut.pin_pass &&
        dut.sequencer.delay_search.run_length != 0 &&
        dut.sequencer.snapshot != dut.sequencer.delay_search.run_snapshot)
      phase_breaks++;

  // user words: a 31-bit LFSR fills 128 bits a word
  logic [30:0] lfsr = 31'h2545F491;
  function automatic logic [127:0] next_user();
    logic [127:0] word;
    for (int i = 0; i < 128; i++) begin
      word[i] = lfsr[30] ^ lfsr[27];
      lfsr = {lfsr[29:0], word[i]};
    end
    return word;
  endfunction

  logic [127:0] sent [64];
  longint word_count = 0;
  always @(posedge clk_word) begin
    sent[word_count % 64] <= tx_user;
    word_count <= word_count + 1;
  end

  // user words for `words` words, compared at the latency found after 24 words
  task automatic user_words(input int words, input bit dbi, output int mismatches, output longint counted);
    int latency;
    longint start;
    reg_set(CTRL, {30'd0, dbi, 1'b0});
    latency = -1;
    mismatches = 0;
    for (int i = 0; i < 24; i++) begin
      @(negedge clk_word);
      tx_user = next_user();
    end
    for (int l = 1; l < 40 && latency < 0; l++)
      if (rx_user == sent[(word_count - l) % 64] && rx_user != '0) latency = l;
    figure(dbi ? "user_latency_dbi" : "user_latency", latency);
    start = transitions;
    count_transitions = 1'b1;
    for (int i = 0; i < words; i++) begin
      @(negedge clk_word);
      tx_user = next_user();
      if (latency < 0 || rx_user != sent[(word_count - latency) % 64]) mismatches++;
    end
    @(negedge clk_word);
    count_transitions = 1'b0;
    counted = transitions - start;
  endtask

  // one scan point: errors of every sampler at a delay and Vref code
  logic [31:0] errors [PINS];

  task automatic scan_point(input int dly, input int vref, input int words_log2);
    logic [31:0] status;
    int polls;
    reg_set(SCAN, {12'd0, 4'(words_log2), 2'd0, 6'(vref), 1'b0, 7'(dly)});
    // the point takes at least its own words, so reading STATUS starts after them
    repeat (8 + (1 << words_log2)) @(negedge clk_word);
    polls = 0;
    do begin
      reg_get(STATUS, status);
      polls++;
      if (polls > 64) $fatal(1, "scan point %0d %0d never finished", dly, vref);
    end while (!status[12]);
    for (int p = 0; p < PINS; p++) reg_get(ERR0 + 8'(4 * p), errors[p]);
  endtask

  // mission PRBS check, optionally with one flipped bit
  task automatic prbs_check(input int words, input bit inject, input int pin, input int bit_index);
    reg_set(CTRL, 32'h4);
    repeat (16) @(negedge clk_word);
    if (inject) begin
      flip_pin = pin;
      flip_bit = bit_index;
      flip = 1'b1;
      @(negedge clk_word);
      flip = 1'b0;
    end
    repeat (words) @(negedge clk_word);
    for (int p = 0; p < PINS; p++) reg_get(ERR0 + 8'(4 * p), errors[p]);
    reg_set(CTRL, 32'h0);
  endtask

  initial begin
    string path;
    string name;
    string expect_status;
    int stuck_pin;
    int number;
    int limit_us;
    real started;
    real train_us;
    logic [31:0] status, value;
    int trained_dly;
    int trained_vref [PINS];
    bit done, timed_out;

    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "cannot write %s", path);
    trace = 0;
    if ($value$plusargs("trace=%s", path)) trace = $fopen(path, "w");
    if (!$value$plusargs("case=%s", name)) name = "train";
    if (!$value$plusargs("expect=%s", expect_status)) expect_status = "done";
    if ($value$plusargs("stuck=%d", stuck_pin)) stuck[stuck_pin] = 1'b1;
    if ($test$plusargs("strobe_stopped")) strobe_stopped = 1'b1;
    if (!$value$plusargs("limit_us=%d", limit_us)) limit_us = 110;
    $fdisplay(out, "case %s", name);

    // training from reset, or restarted at once in the other retry order
    repeat (3) @(negedge clk_word);
    rst_n = 1'b1;
    started = $realtime;
    if ($test$plusargs("upper_first")) begin
      reg_set(CTRL, 32'h21);
      started = $realtime;
    end
    fork
      wait (dut.sequencer.done || dut.sequencer.timeout);
      #(limit_us * 1000.0);
    join_any
    disable fork;
    train_us = ($realtime - started) / 1000.0;
    done = dut.sequencer.done;
    timed_out = dut.sequencer.timeout;

    reg_get(STATUS, status);
    reg_get(DLY, value);
    trained_dly = value[6:0];
    for (int p = 0; p < PINS; p++) begin
      reg_get(VREF0 + 8'(4 * p), value);
      trained_vref[p] = value[5:0];
    end
    figure("train_time_us", train_us);
    figure("done", status[0]);
    figure("fail", status[1]);
    figure("timeout", status[2]);
    figure("slip", status[11:8]);
    figure("dly_code", trained_dly);
    for (int p = 0; p < PINS; p++) figure($sformatf("vref_code_%0d", p), trained_vref[p]);
    figure("phase_breaks", phase_breaks);

    figure("code_changes", code_changes);
    figure("unheld_code_changes", unheld_changes);
    check(code_changes > 0 && unheld_changes == 0, "dcc_hold high across every delay-code change");
    check(!dcc_hold, "dcc_hold released after training");

    if (expect_status == "timeout") begin
      check(status[2] && status[1] && !status[0], "ends in STATUS.timeout and STATUS.fail");
      check(train_us < 100.0, "time-out within 100 us");
      check(trained_dly == 64 && trained_vref[0] == 32, "codes left at their defaults");
    end else begin
      check(status[0] && !status[1], "ends in STATUS.done");
      check(train_us < 100.0, "done within 100 us");
    end

    // checks after training
    if ($test$plusargs("prbs")) begin
      bit clean;
      prbs_check(64, 0, 0, 0);
      clean = 1;
      for (int p = 0; p < PINS; p++) clean &= (errors[p] == 0);
      check(clean, "PRBS error-free on all 18 samplers at the trained codes");
    end

    if ($value$plusargs("flip=%d", number)) begin
      bit exact;
      int bit_index;
      if (!$value$plusargs("flip_bit=%d", bit_index)) bit_index = 5;
      prbs_check(64, 1, number, bit_index);
      exact = 1;
      for (int p = 0; p < PINS; p++) begin
        logic [31:0] wanted;
        wanted = (p == number) ? ((bit_index % 2) ? 32'h0001_0000 : 32'h0000_0001) : 32'h0;
        $fdisplay(out, "err_%0d %0d %0d", p, errors[p][15:0], errors[p][31:16]);
        exact &= (errors[p] == wanted);
      end
      check(exact, "one flipped bit raises exactly one count, on its own sampler");
    end

    if ($test$plusargs("user")) begin
      int mismatches;
      longint plain, inverted;
      user_words(256, 0, mismatches, plain);
      check(mismatches == 0, "user words end to end without DBI");
      user_words(256, 1, mismatches, inverted);
      check(mismatches == 0, "user words end to end with DBI-AC");
      figure("transitions_plain", plain);
      figure("transitions_dbi", inverted);
    end

    if ($value$plusargs("vref_below=%d", number)) begin
      bit below;
      below = 1;
      for (int p = 0; p < PINS; p++)
        if (p != number) below &= (trained_vref[number] + 10 < trained_vref[p]);
      check(below, "the off-centre pin keeps its own Vref code");
    end

    if ($value$plusargs("vref_above=%d", number)) begin
      bit above;
      above = 1;
      for (int p = 0; p < PINS; p++) above &= (trained_vref[p] > number);
      check(above, "every Vref code found above the mid code");
    end

    if ($value$plusargs("dly_min=%d", number)) check(trained_dly >= number, "trained delay in the eye at the top");

    if ($test$plusargs("phase_break")) check(phase_breaks > 0, "the coarse pass met neighbouring taps on different bits");

    // Delay scan at the trained Vref of DQ0. The window around the trained code ends where a code
    // fails or where the words received at the end of the point change, because a code on the
    // next bit passes just as well.
    if ($test$plusargs("dscan")) begin
      bit pass [128];
      logic [PINS*16-1:0] words [128];
      int low, high;
      reg_set(CTRL, 32'h10);
      for (int d = 0; d < 128; d++) begin
        scan_point(d, trained_vref[0], 3);
        pass[d] = 1;
        for (int p = 0; p < PINS; p++) pass[d] &= (errors[p] == 0);
        words[d] = dut.sequencer.snapshot;
      end
      reg_set(CTRL, 32'h0);
      low = trained_dly;
      high = trained_dly;
      if (pass[trained_dly]) begin
        while (low > 0 && pass[low - 1] && words[low - 1] == words[trained_dly]) low--;
        while (high < 127 && pass[high + 1] && words[high + 1] == words[trained_dly]) high++;
      end
      figure("scan_low", low);
      figure("scan_high", high);
      check(pass[trained_dly], "trained delay code passes in the scan");
      check(low > 0 && high < 127, "trained window lies inside the delay range");
      check(2 * trained_dly - (low + high) <= 4 && (low + high) - 2 * trained_dly <= 4 &&
            high - low >= 8, "trained delay code within two codes of its window's centre");
    end

    // error map: delay and Vref codes in steps, one line a point and pin
    if ($value$plusargs("map=%s", path)) begin
      int map;
      int dly_step, vref_step, dly_first, dly_last, vref_first, vref_last, words_log2, around;
      int edge_low, edge_high;
      map = $fopen(path, "w");
      if (!$value$plusargs("dly_step=%d", dly_step)) dly_step = 4;
      if (!$value$plusargs("vref_step=%d", vref_step)) vref_step = 4;
      if (!$value$plusargs("dly_first=%d", dly_first)) dly_first = 0;
      if (!$value$plusargs("dly_last=%d", dly_last)) dly_last = 127;
      if (!$value$plusargs("vref_first=%d", vref_first)) vref_first = 0;
      if (!$value$plusargs("vref_last=%d", vref_last)) vref_last = 63;
      if (!$value$plusargs("words_log2=%d", words_log2)) words_log2 = 4;
      if ($value$plusargs("dly_around=%d", around)) begin
        dly_first = (trained_dly > around) ? trained_dly - around : 0;
        dly_last = (trained_dly + around < 127) ? trained_dly + around : 127;
      end
      // rows either side of each edge that the last delay search found, where the pass region
      // in Vref is narrower than the Vref range
      if ($value$plusargs("dly_edges=%d", around)) begin
        edge_low = dut.sequencer.delay_search.low;
        edge_high = dut.sequencer.delay_search.high;
      end else begin
        around = -1;
      end
      reg_set(CTRL, 32'h10);
      for (int d = dly_first; d <= dly_last; d += dly_step)
        if (around < 0 || (d >= edge_low - around && d <= edge_low + around) ||
            (d >= edge_high - around && d <= edge_high + around))
          for (int v = vref_first; v <= vref_last; v += vref_step) begin
            scan_point(d, v, words_log2);
            for (int p = 0; p < PINS; p++)
              $fdisplay(map, "%0d %0d %0d %0d %0d", d, v, p, errors[p][15:0], errors[p][31:16]);
          end
      reg_set(CTRL, 32'h0);
      $fclose(map);
    end

    figure("failures", failures);
    $fdisplay(out, "end");
    $fclose(out);
    if (trace != 0) $fclose(trace);
    $finish;
  end

endmodule
