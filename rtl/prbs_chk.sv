// Checks one sampler's eight bits a word against PRBS7.
// While seeding, the checker predicts each bit from the last seven it received and counts the run
// of correct predictions. When counting starts it locks only if that run reached 16 bits; from
// then on it runs free on its own predictions, so one wrong bit costs exactly one count. A
// pass also needs a transition in every counted word, because a checker fed a constant predicts
// it and counts no errors.
module prbs_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        count_en,
  input  logic        word_valid,
  input  logic [7:0]  bits,
  output logic        locked,
  output logic        all_words_toggled,
  output logic [15:0] errors
);

  localparam int LOCK_RUN = 16;

  logic [6:0] history;
  logic [4:0] run;
  logic       counting;

  // one word through the checker: history, run and errors after its eight bits
  function automatic logic [15:0] check_word(input logic [6:0] history_in, input logic [4:0] run_in,
                                             input logic free, input logic [7:0] word);
    logic [6:0] h;
    logic [4:0] r;
    logic [3:0] e;
    logic       predicted;
    h = history_in;
    r = run_in;
    e = '0;
    for (int i = 0; i < 8; i++) begin
      predicted = h[5] ^ h[6];
      if (free) begin
        if (word[i] != predicted) e = e + 4'd1;
        h = {h[5:0], predicted};
      end else begin
        if (word[i] == predicted) r = (r == 5'd31) ? r : r + 5'd1;
        else r = '0;
        h = {h[5:0], word[i]};
      end
    end
    return {h, r, e};
  endfunction

  logic [15:0] seeding, running;
  assign seeding = check_word(history, run, 1'b0, bits);
  assign running = check_word(history, run, 1'b1, bits);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      run <= '0;
      counting <= 1'b0;
      locked <= 1'b0;
      all_words_toggled <= 1'b0;
      errors <= '0;
    end else if (restart) begin
      run <= '0;
      counting <= 1'b0;
      locked <= 1'b0;
      all_words_toggled <= 1'b1;
      errors <= '0;
    end else if (word_valid) begin
      // lock decision at the first counted word, before its bits are judged
      if (count_en && !counting) begin
        counting <= 1'b1;
        locked <= (run >= 5'(LOCK_RUN));
        if (run >= 5'(LOCK_RUN)) begin
          history <= running[15:9];
          errors <= 16'(running[3:0]);
        end else begin
          errors <= 16'hFFFF;
        end
        if (bits == 8'h00 || bits == 8'hFF) all_words_toggled <= 1'b0;
      end else begin
        if (counting && locked) begin
          history <= running[15:9];
          if (count_en)
            errors <= (errors > 16'hFFFF - 16'(running[3:0])) ? 16'hFFFF : errors + 16'(running[3:0]);
        end else begin
          history <= seeding[15:9];
          run <= seeding[8:4];
        end
        if (counting && count_en && (bits == 8'h00 || bits == 8'hFF)) all_words_toggled <= 1'b0;
      end
    end
  end

endmodule
