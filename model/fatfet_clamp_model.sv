`timescale 1ps / 1fs

// fatfet_clamp as a real-number model at a fixed time step
// VDD is solved implicitly each step against the supply network, the injected current and the array,
// because the array's on-conductance of about 1 S on a few picofarads is far too stiff for an explicit step
module fatfet_clamp_model #(
  parameter PARAMS = "model/params/tt.txt",
  parameter int STEP_PS = 20
) (
  input  real v_supply,
  input  real r_supply,
  input  real i_inject,
  input  real c_decouple,
  output real vdd,
  output real i_vdd,
  output real gate,
  output bit  released,
  output bit  keeper_set
);
  localparam real DT = STEP_PS * 1e-12;
  localparam int SOLVE_STEPS = 60;
  localparam int NEWTON_STEPS = 8;

  real det, det_current, por;
  real c_rail, c_gate_vdd, c_gate_vss, share, c_series;

  fc_rc_detector_model #(.PARAMS(PARAMS)) detector (.det(det), .i_supply(det_current));
  fc_trigger_model #(.PARAMS(PARAMS)) trigger ();
  fc_gate_driver_model #(.PARAMS(PARAMS)) driver (.keeper_set(keeper_set));
  fc_release_model #(.PARAMS(PARAMS)) release_stage (.released(released), .por(por));
  fc_bigfet_array_model #(.PARAMS(PARAMS)) array ();

  initial begin
    c_rail = fc_params::scalar(PARAMS, "rail_c");
    c_gate_vdd = fc_params::scalar(PARAMS, "gate_vdd_c");
    c_gate_vss = fc_params::scalar(PARAMS, "gate_vss_c");

    // GATE couples to VDD through the trigger's capacitor and the array's overlap
    share = c_gate_vdd / (c_gate_vdd + c_gate_vss);
    c_series = c_gate_vdd * c_gate_vss / (c_gate_vdd + c_gate_vss);

    vdd = 0.0;
    gate = 0.0;
    i_vdd = 0.0;
    wait (array.ready);
    forever begin
      #(STEP_PS);
      advance();
    end
  end

  // GATE at the end of the step: device charge, and the coupling to VDD's step
  function automatic real gate_after(input real v, input real v_old, input real i_gate);
    return gate + (DT * i_gate + c_gate_vdd * (v - v_old)) / (c_gate_vdd + c_gate_vss);
  endfunction

  // rail current balance, zero at the new VDD; GATE moves with VDD inside the step, since the array's
  // transconductance would otherwise turn that coupling into a step-to-step oscillation
  function automatic real balance(input real v, input real v_old, input real i_gate, input real c_total,
                                  input real i_fixed);
    return c_total * (v - v_old) / DT + (v - v_supply) / r_supply + array.current(gate_after(v, v_old, i_gate), v)
         + i_fixed - i_inject;
  endfunction

  // Newton on a rising function of v, with bisection when it does not settle
  function automatic real solve_rail(input real v_old, input real i_gate, input real c_total, input real i_fixed);
    real v, f, slope, change, low, high, middle;
    integer count;
    v = v_old;
    for (count = 0; count < NEWTON_STEPS; count++) begin
      f = balance(v, v_old, i_gate, c_total, i_fixed);
      slope = (balance(v + 1e-6, v_old, i_gate, c_total, i_fixed) - f) / 1e-6;
      if (!(slope > 0.0)) break;
      change = f / slope;
      if (change > 0.2) change = 0.2;
      if (change < -0.2) change = -0.2;
      v = v - change;
      if (change < 1e-7 && change > -1e-7) return v;
    end

    low = v_old - 0.25;
    high = v_old + 0.25;
    for (count = 0; count < SOLVE_STEPS && balance(low, v_old, i_gate, c_total, i_fixed) > 0.0; count++)
      low = low - 2.0 * (high - low);
    for (count = 0; count < SOLVE_STEPS && balance(high, v_old, i_gate, c_total, i_fixed) < 0.0; count++)
      high = high + 2.0 * (high - low);
    for (count = 0; count < SOLVE_STEPS && high - low > 1e-7; count++) begin
      middle = 0.5 * (low + high);
      if (balance(middle, v_old, i_gate, c_total, i_fixed) > 0.0)
        high = middle;
      else
        low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  task automatic advance();
    real v_old, i_trigger, i_gate, i_fixed;
    if (!(r_supply > 0.0)) $fatal(1, "fatfet_clamp_model: r_supply must be positive, not %g", r_supply);
    v_old = vdd;

    // GATE charge from the devices, with their supply currents taken from VDD
    i_trigger = trigger.current(vdd, det, gate);
    i_gate = i_trigger - driver.sink(vdd, gate);
    detector.advance(vdd, DT);

    i_fixed = i_trigger + driver.supply_current(vdd, gate) + det_current - share * i_gate;

    vdd = solve_rail(v_old, i_gate, c_decouple + c_rail + c_series, i_fixed);
    gate = gate_after(vdd, v_old, i_gate);
    i_vdd = (c_rail + c_series) * (vdd - v_old) / DT + array.current(gate, vdd) + i_fixed;

    release_stage.advance(vdd, DT);
    driver.advance(vdd, det, gate, released, DT);
  endtask
endmodule
