// Checks one sampler's eight bits a word against PRBS7.
// While seeding, the history holds the last seven bits received, and at the first counted word
// the checker locks only if each of the last two words followed from the bits before it. From
// then on it runs free on its own predictions and counts the words with a wrong bit, so one wrong
// bit costs exactly one count, and an unlocked checker reads 255. A pass also needs a nonzero
// history, because a checker fed zeros locks to the all-zero state and counts nothing.
module prbs_chk (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       count_en,
  input  logic       counting,
  input  logic [7:0] bits,
  output logic [6:0] history,
  output logic [7:0] errors
);

  // good words in a row while seeding, up to two
  logic [1:0] held;

  // While seeding, a word whose eight bits all match the prediction from the history is exactly
  // a word whose every bit follows from the seven received before it.
  logic [6:0] predicted, received;
  logic       wrong;

  always_comb begin
    predicted = history;
    wrong = 1'b0;
    for (int i = 0; i < 8; i++) begin
      wrong |= bits[i] ^ predicted[5] ^ predicted[6];
      predicted = {predicted[5:0], predicted[5] ^ predicted[6]};
    end
    for (int j = 0; j < 7; j++) received[j] = bits[7 - j];
  end

  // the error count one higher, held at 255
  logic [7:0] counted;
  always_comb begin
    logic carry;
    carry = wrong && errors != 8'hFF;
    for (int i = 0; i < 8; i++) begin
      counted[i] = errors[i] ^ carry;
      carry &= errors[i];
    end
  end

  // A checker that starts counting unlocked holds 255 from then on, so it runs free as well.
  logic judged;
  assign judged = counting || (count_en && held[1]);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) history <= '0;
    else history <= judged ? predicted : received;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held <= '0;
      errors <= '0;
    end else if (restart) begin
      held <= '0;
      errors <= '0;
    end else begin
      if (wrong) held <= '0;
      else if (!held[1]) held <= held + 2'd1;

      // the count starts from the zero that the restart left
      if (count_en) errors <= judged ? counted : 8'hFF;
    end
  end

endmodule
