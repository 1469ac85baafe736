// Strobe delay line: far-end pad crossing to clk_e rising for each code
module dline_view (
  input  logic [6:0] code,
  output real        delay_ps
);

  real table_ps [0:127];
  int  loaded;

  function automatic bit take(input string name, input int count);
    if (name != "dline_ps") return 0;
    if (count != 128) $fatal(1, "dline_ps has %0d codes, not 128", count);
    return 1;
  endfunction

  task automatic store(input string name, input int index, input real value);
    table_ps[index] = value;
    loaded++;
  endtask

  `include "param_reader.svh"

  initial begin
    string path;
    loaded = 0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    read_parameter_file(path);
    if (loaded != 128) $fatal(1, "%s has no dline_ps entry", path);
  end

  assign delay_ps = table_ps[code];

endmodule
