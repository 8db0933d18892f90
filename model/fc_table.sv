// fitted table on a uniform grid, x a terminal voltage and y the controlling voltage; points beyond
// the edges extrapolate from the outer cells
module fc_table #(parameter PARAMS = "", parameter NAME = "", parameter bit LINEAR = 0) ();
  localparam int SIZE = 96;

  integer nx, ny;
  real x0, dx, y0, dy;
  real z [0:SIZE-1][0:SIZE-1];
  bit loaded = 0;

  initial begin : load
    integer fd, code, i, j;
    reg [8*64-1:0] word, key;
    real number;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "fatfet_clamp_model: cannot open parameter file %s", PARAMS);
    while (!loaded && !$feof(fd)) begin
      code = $fscanf(fd, "%s", word);
      if (code == 1 && word == "table") begin
        code = $fscanf(fd, "%s %d %f %f %d %f %f", key, nx, x0, dx, ny, y0, dy);
        if (code != 7) $fatal(1, "fatfet_clamp_model: bad table line in %s", PARAMS);
        if (key == NAME) begin
          if (nx < 1 || ny < 1 || nx > SIZE || ny > SIZE) $fatal(1, "fatfet_clamp_model: table %s is %0d x %0d", NAME, nx, ny);
          for (j = 0; j < ny; j++)
            for (i = 0; i < nx; i++) begin
              code = $fscanf(fd, "%f", number);
              if (code != 1) $fatal(1, "fatfet_clamp_model: table %s ends early", NAME);
              z[i][j] = number;
            end
          loaded = 1;
        end
      end
    end
    $fclose(fd);
    if (!loaded) $fatal(1, "fatfet_clamp_model: %s has no table %s", PARAMS, NAME);
  end

  // lower grid index of the cell holding v, kept inside the grid so that outside points extrapolate
  function integer grid_index(input real v, input real v0, input real dv, input integer n);
    real position;
    integer index;
    if (n < 2) return 0;
    position = (v - v0) / dv;
    index = int'(position);
    if (index > position) index = index - 1;
    if (index < 0) index = 0;
    if (index > n - 2) index = n - 2;
    return index;
  endfunction

  function real grid_fraction(input real v, input real v0, input real dv, input integer n, input integer index);
    return (n < 2) ? 0.0 : (v - v0) / dv - index;
  endfunction

  // linear along x; along y, the control voltage, geometric between points of one sign, since currents
  // there rise exponentially below threshold and linear interpolation overstates them many times;
  // a table of voltages is linear along both
  function real interpolate(input real z00, input real z10, input real z01, input real z11,
                            input real fx, input real fy);
    real low, high;
    low = (1 - fx) * z00 + fx * z10;
    high = (1 - fx) * z01 + fx * z11;
    if (LINEAR) return (1 - fy) * low + fy * high;
    if (fy >= 0.0 && fy <= 1.0 && low > 0.0 && high > 0.0)
      return $exp((1 - fy) * $ln(low) + fy * $ln(high));
    if (fy >= 0.0 && fy <= 1.0 && low < 0.0 && high < 0.0)
      return -$exp((1 - fy) * $ln(-low) + fy * $ln(-high));
    return (1 - fy) * low + fy * high;
  endfunction

  function real value(input real x, input real y);
    integer i, j, i1, j1;
    real fx, fy;
    i = grid_index(x, x0, dx, nx);
    j = grid_index(y, y0, dy, ny);
    fx = grid_fraction(x, x0, dx, nx, i);
    fy = grid_fraction(y, y0, dy, ny, j);
    i1 = (nx < 2) ? i : i + 1;
    j1 = (ny < 2) ? j : j + 1;
    return interpolate(z[i][j], z[i1][j], z[i][j1], z[i1][j1], fx, fy);
  endfunction
endmodule
