// Reader of the model's parameter file: a '#' title line, then entries of a name, a count and
// that many numbers, ending with "end 0". Each view keeps the entries it names and skips the rest.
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
