// Vref DAC of one pin: output voltage for each code
module vref_view (
  input  logic [5:0] code,
  output real        vref
);

  real table_v [0:63];
  int  loaded;

  function automatic bit take(input string name, input int count);
    if (name != "vref") return 0;
    if (count != 64) $fatal(1, "vref has %0d codes, not 64", count);
    return 1;
  endfunction

  task automatic store(input string name, input int index, input real value);
    table_v[index] = value;
    loaded++;
  endtask

  `include "param_reader.svh"

  initial begin
    string path;
    loaded = 0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    read_parameter_file(path);
    if (loaded != 64) $fatal(1, "%s has no vref entry", path);
  end

  assign vref = table_v[code];

endmodule
