// ==============================================================================
// model_params.sv   Parameter file reader for the loop model
// ==============================================================================
`timescale 1ps/1fs

package model_params;

  function automatic string path();
    string name;
    if (!$value$plusargs("params=%s", name))
      $fatal(1, "model: no +params=FILE given");
    return name;
  endfunction

  function automatic int open();
    int fd;
    fd = $fopen(path(), "r");
    if (fd == 0)
      $fatal(1, "model: cannot open %s", path());
    return fd;
  endfunction

  // One named value of a file, the first line that holds it
  function automatic real value_in(string file, string name);
    int fd, items, status;
    string line, key;
    real number;
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "model: cannot open %s", file);
    while (!$feof(fd)) begin
      line = "";
      status = $fgets(line, fd);
      items = $sscanf(line, "%s %f", key, number);
      if (items == 2 && key == name) begin
        $fclose(fd);
        return number;
      end
    end
    $fclose(fd);
    $fatal(1, "model: %s has no value for %s", file, name);
    return 0.0;
  endfunction

  function automatic real value(string name);
    return value_in(path(), name);
  endfunction

endpackage
