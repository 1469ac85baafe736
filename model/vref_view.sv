// Vref DAC of one pin. The output follows the code's voltage through a first-order lag with the
// DAC's measured time constant (vref_tau_ns). The lag is solved in closed form once a word, for the
// code held over that word, so vref is the value at the last word edge; a time constant of zero
// gives the code's voltage at once.
module vref_view #(
  parameter real WORD_NS = 8.0
) (
  input  logic       clk,
  input  logic [5:0] code,
  output real        vref
);

  real table_v [0:63];
  real tau_ns;
  real decay;
  int  loaded;
  int  tau_loaded;

  function automatic bit take(input string name, input int count);
    if (name == "vref_tau_ns") begin
      if (count != 1) $fatal(1, "vref_tau_ns has %0d values, not 1", count);
      return 1;
    end
    if (name != "vref") return 0;
    if (count != 64) $fatal(1, "vref has %0d codes, not 64", count);
    return 1;
  endfunction

  task automatic store(input string name, input int index, input real value);
    if (name == "vref_tau_ns") begin
      tau_ns = value;
      tau_loaded++;
    end else begin
      table_v[index] = value;
      loaded++;
    end
  endtask

  `include "param_reader.svh"

  initial begin
    string path;
    loaded = 0;
    tau_loaded = 0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    read_parameter_file(path);
    if (loaded != 64) $fatal(1, "%s has no vref entry", path);
    if (tau_loaded != 1) $fatal(1, "%s has no vref_tau_ns entry", path);
    if (tau_ns < 0.0) $fatal(1, "%s: vref_tau_ns %f is negative", path, tau_ns);
    decay = (tau_ns > 0.0) ? $exp(-WORD_NS / tau_ns) : 0.0;
  end

  // v(t + T) = v_code + (v(t) - v_code) exp(-T / tau)
  real lagged;
  bit  started = 1'b0;
  always @(posedge clk) begin
    if (!started) lagged <= table_v[code];
    else lagged <= table_v[code] + (lagged - table_v[code]) * decay;
    started <= 1'b1;
  end

  assign vref = (tau_ns > 0.0) ? lagged : table_v[code];

endmodule
