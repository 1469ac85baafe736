// Reader of the model's parameter file: a '#' title line, then entries of a name, a count and
// that many numbers, ending with "end 0". Each view keeps the entries it names and skips the rest.
// The functions at the end are the model's own rules for figures measured at Vref points.
//
// A view includes this file inside its module and provides
//   function automatic bit take(string name, int count) returning 1 where it wants the entry,
//   task store(string name, int index, real value).

  task automatic read_parameter_file(input string path);
    int    fd;
    int    count;
    int    got;
    string name;
    string title;
    real   value;
    bit    finished;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open parameter file %s", path);
    got = $fgets(title, fd);
    if (got == 0 || title.substr(0, 0) != "#") $fatal(1, "%s: first line is not a # title", path);
    finished = 0;
    while (!finished) begin
      got = $fscanf(fd, "%s %d", name, count);
      if (got != 2) $fatal(1, "%s: entry unreadable after %s", path, name);
      if (name == "end") begin
        finished = 1;
      end else begin
        bit keep;
        keep = take(name, count);
        for (int i = 0; i < count; i++) begin
          got = $fscanf(fd, "%f", value);
          if (got != 1) $fatal(1, "%s: entry %s has fewer than %0d numbers", path, name, count);
          if (keep) store(name, i, value);
        end
      end
    end
    $fclose(fd);
  endtask

  // A figure measured at three rising Vref points p0 to p2 (values v0 to v2), at vref: linear
  // between the points, flat outside. Icarus takes no array ports, so the points come one by one.
  function automatic real at_vref(input real p0, input real p1, input real p2,
                                  input real v0, input real v1, input real v2, input real vref);
    if (vref <= p0) return v0;
    if (vref <= p1) return v0 + (v1 - v0) * (vref - p0) / (p1 - p0);
    if (vref <= p2) return v1 + (v2 - v1) * (vref - p1) / (p2 - p1);
    return v2;
  endfunction

  // Half the hysteresis up after a 1 on the line and down after a 0, as spodex.linkmodel.threshold_shift.
  function automatic real threshold_shift(input logic previous, input real hysteresis);
    return (previous ? 0.5 : -0.5) * hysteresis;
  endfunction
