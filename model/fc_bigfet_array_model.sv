// BigFET array as its fitted I-V, seen through the strap and rail resistance from the pins
module fc_bigfet_array_model #(parameter PARAMS = "") ();
  fc_table #(.PARAMS(PARAMS), .NAME("array")) devices ();

  localparam int SIZE = 64;
  localparam int SOLVE_STEPS = 60;

  real r_vdd, r_vss;
  real pins [0:SIZE-1][0:SIZE-1];
  bit ready = 0;

  // drain current with the drop across both rails taken off its drain-source and the VSS drop off its gate
  function automatic real at_pins(input real vds, input real vgs);
    real low, high, middle, drop;
    integer count;
    drop = devices.value(vds, vgs);
    low = (drop < 0.0) ? drop : 0.0;
    high = (drop > 0.0) ? drop : 0.0;
    for (count = 0; count < SOLVE_STEPS; count++) begin
      middle = 0.5 * (low + high);
      if (middle - devices.value(vds - middle * (r_vdd + r_vss), vgs - middle * r_vss) > 0.0)
        high = middle;
      else
        low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  initial begin : pin_table
    integer i, j;
    r_vdd = fc_params::scalar(PARAMS, "rail_vdd_r");
    r_vss = fc_params::scalar(PARAMS, "rail_vss_r");
    wait (devices.loaded);
    for (j = 0; j < devices.ny; j++)
      for (i = 0; i < devices.nx; i++)
        pins[i][j] = at_pins(devices.x0 + i * devices.dx, devices.y0 + j * devices.dy);
    ready = 1;
  end

  // the pin table, on the devices' own grid
  function real current(input real gate, input real vdd);
    integer i, j;
    real fx, fy;
    i = devices.grid_index(vdd, devices.x0, devices.dx, devices.nx);
    j = devices.grid_index(gate, devices.y0, devices.dy, devices.ny);
    fx = devices.grid_fraction(vdd, devices.x0, devices.dx, devices.nx, i);
    fy = devices.grid_fraction(gate, devices.y0, devices.dy, devices.ny, j);
    return devices.interpolate(pins[i][j], pins[i + 1][j], pins[i][j + 1], pins[i + 1][j + 1], fx, fy);
  endfunction
endmodule
