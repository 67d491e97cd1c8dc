// Parameter file reader shared by the model's blocks.
`timescale 1ns / 1fs

package model_params;

  // One "name value" pair a line; lines starting with # are comments.
  function automatic real get(input string name);
    string path, key, line;
    real value, found_value;
    integer fd, found;

    found = 0;
    found_value = 0.0;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model: cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) > 0 && line.len() > 0 && line.substr(0, 0) != "#") begin
        if ($sscanf(line, "%s %f", key, value) == 2 && key == name) begin
          found = found + 1;
          found_value = value;
        end
      end
    end
    $fclose(fd);
    if (found == 0)
      $fatal(1, "model: parameter %s missing from %s", name, path);
    if (found > 1)
      $fatal(1, "model: parameter %s given %0d times in %s", name, found, path);
    return found_value;
  endfunction

  function automatic int get_count(input string name);
    real value;
    value = get(name);
    if (value != $floor(value) || value < 1)
      $fatal(1, "model: parameter %s must be a positive whole number, got %g", name, value);
    return int'(value);
  endfunction

endpackage
