// parameter files of the model: "scalar NAME VALUE" and "table NAME NX X0 DX NY Y0 DY" lines, '#' comments
package fc_params;

  function automatic real scalar(input reg [8*256-1:0] file, input reg [8*64-1:0] name);
    integer fd, code;
    reg [8*64-1:0] word, key;
    real value;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "fatfet_clamp_model: cannot open parameter file %s", file);
    while (!$feof(fd)) begin
      code = $fscanf(fd, "%s", word);
      if (code == 1 && word == "scalar") begin
        code = $fscanf(fd, "%s %f", key, value);
        if (code == 2 && key == name) begin
          $fclose(fd);
          return value;
        end
      end
    end
    $fclose(fd);
    $fatal(1, "fatfet_clamp_model: %s has no scalar %s", file, name);
    return 0.0;
  endfunction

endpackage
