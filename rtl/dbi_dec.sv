// DBI-AC decoder: beat k is inverted back where the DBI pin carries a 1
module dbi_dec (
  input  logic         enable,
  input  logic [127:0] dq,
  input  logic [15:0]  dbi,
  output logic [127:0] data
);

  always_comb
    for (int k = 0; k < 16; k++)
      data[8*k +: 8] = dq[8*k +: 8] ^ {8{enable && dbi[k]}};

endmodule
