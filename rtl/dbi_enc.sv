// DBI-AC encoder for one word of 16 beats of 8 DQ bits.
// A beat is sent inverted when more than four of its eight bits would otherwise toggle against
// the beat sent before it. Against the raw previous beat, the count for an inverted predecessor
// is 8 minus the raw count, so each beat's choice is one of two bits picked by the previous choice.
// Those picks are composed as a parallel prefix in four levels rather than a 16-stage chain,
// because the encoder sits between the tx_user port and the transmit register.
module dbi_enc (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic         advance,
  input  logic [127:0] data,
  output logic [127:0] dq,
  output logic [15:0]  dbi
);

  logic [7:0]  last_raw;
  logic        last_invert;
  logic [15:0] invert;

  // Whether more than four, or fewer than four, of eight bits are set. Each half is counted to
  // 0..4 by a full and a half adder; a half at four has its two low bits clear.
  function automatic logic [1:0] beyond4(input logic [7:0] x);
    logic [2:0] low, high;
    logic       more, fewer;
    low = count4(x[3:0]);
    high = count4(x[7:4]);
    more = (low[2] && high != 3'd0) || (high[2] && low != 3'd0) ||
           (low[1] && high[1] && (low[0] || high[0]));
    fewer = !low[2] && !high[2] && !(low[1] && high[1]) &&
            !((low[1] ^ high[1]) && low[0] && high[0]);
    return {more, fewer};
  endfunction

  function automatic logic [2:0] count4(input logic [3:0] x);
    logic sum, carry, second;
    sum = x[0] ^ x[1] ^ x[2];
    carry = (x[0] & x[1]) | (x[2] & (x[0] ^ x[1]));
    second = sum & x[3];
    return {carry & second, carry ^ second, sum ^ x[3]};
  endfunction

  // each beat's choice after a plain and after an inverted predecessor
  logic [15:0] after_plain, after_inverted;

  always_comb begin
    logic [7:0] previous;
    logic [1:0] toggles;
    previous = last_raw;
    for (int k = 0; k < 16; k++) begin
      toggles = beyond4(data[8*k +: 8] ^ previous);
      after_plain[k] = toggles[1];
      after_inverted[k] = toggles[0];
      previous = data[8*k +: 8];
    end
  end

  // beats 0..k composed, for each value of the last word's final choice
  logic [15:0] from_plain, from_inverted;

  always_comb begin
    int j;
    logic plain, inverted;
    from_plain = after_plain;
    from_inverted = after_inverted;
    for (int level = 0; level < 4; level++)
      for (int k = 0; k < 16; k++)
        if (((k >> level) & 1) != 0) begin
          j = ((k >> level) << level) - 1;
          plain = from_plain[k];
          inverted = from_inverted[k];
          from_plain[k] = from_plain[j] ? inverted : plain;
          from_inverted[k] = from_inverted[j] ? inverted : plain;
        end
  end

  always_comb begin
    for (int k = 0; k < 16; k++) begin
      invert[k] = enable && (last_invert ? from_inverted[k] : from_plain[k]);
      dq[8*k +: 8] = data[8*k +: 8] ^ {8{invert[k]}};
    end
    dbi = invert;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_raw <= '0;
      last_invert <= 1'b0;
    end else if (advance) begin
      last_raw <= data[127:120];
      last_invert <= invert[15];
    end
  end

endmodule
