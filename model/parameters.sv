// Reader for the model parameter folder named by +params=FOLDER, instantiated in each block model.
`timescale 1s/1fs

module model_parameters;

  function automatic string folder();
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: +params=FOLDER is missing");
    return path;
  endfunction

  // Text from a '#' to the end of the line is a comment.
  function automatic string strip(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") begin
        if (i == 0) return "";
        return line.substr(0, i - 1);
      end
    return line;
  endfunction

  function automatic int open(input string file);
    int fd;
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "model: cannot open %s", file);
    return fd;
  endfunction

  // NAME VALUE PAIRS
  function automatic real value(input string name);
    string file, line, key, extra;
    int    fd, fields, found;
    real   number;

    file  = {folder(), "/model_params.txt"};
    fd    = open(file);
    found = 0;
    value = 0.0;
    while ($fgets(line, fd)) begin
      line   = strip(line);
      fields = $sscanf(line, "%s %f %s", key, number, extra);
      if (fields > 0 && key == name) begin
        if (fields != 2)
          $fatal(1, "model: %s: the line for %s is not 'name value'", file, name);
        found++;
        value = number;
      end
    end
    $fclose(fd);
    if (found != 1)
      $fatal(1, "model: %s: %s appears %0d times, expected once", file, name, found);
    if (value != value)
      $fatal(1, "model: %s: %s is not a number", file, name);
  endfunction

  // TABLE FILES
  function automatic string table_file(input string name);
    string path;
    if ($value$plusargs({name, "=%s"}, path))
      return path;
    return {folder(), "/", name, ".txt"};
  endfunction

endmodule
