`timescale 1ps / 1fs

// Corner parameters of the block models, read by name from the file given as +model_params=FILE.
// Each line of the file holds one name and one number in SI units.
package model_params;

  function automatic real get(input string name);
    string  path;
    string  key;
    real    value;
    integer file;
    integer count;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "model: no +model_params=FILE on the command line");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open %s", path);

    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", key, value);
      if (count != 2) begin
        if (!$feof(file))
          $fatal(1, "model: unreadable line in %s", path);
      end else if (key == name) begin
        $fclose(file);
        return value;
      end
    end
    $fclose(file);
    $fatal(1, "model: %s holds no %s", path, name);
    return 0.0;
  endfunction

  // an entry that may be left out of the file
  function automatic real get_or(input string name, input real fallback);
    string  path;
    string  key;
    real    value;
    integer file;
    integer count;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "model: no +model_params=FILE on the command line");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open %s", path);

    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", key, value);
      if (count == 2 && key == name) begin
        $fclose(file);
        return value;
      end
    end
    $fclose(file);
    return fallback;
  endfunction

  function automatic integer get_int(input string name);
    real value;
    value = get(name);
    if (value != $floor(value))
      $fatal(1, "model: %s = %g is not a whole number", name, value);
    return $rtoi(value);
  endfunction

endpackage
