`timescale 1ps / 1fs

// zap_in_ramp deck's network on the model: supply ramped to 1.32 V in 10 us through a header that only
// sources, 5 nH and 1 nF, and a 2 kV HBM switched on at ZAP_US
module zap_in_ramp_network #(parameter PARAMS = "", parameter int STEP_PS = 100, parameter real ZAP_US = 2.0);
  localparam real DT = STEP_PS * 1e-12;
  localparam real C_HBM = 100e-12, L_HBM = 7.5e-6, R_HBM = 1.5e3, R_SWITCH = 0.1;
  localparam real L_SUPPLY = 5e-9, HEADER_V = 0.01;
  localparam real ZAP = ZAP_US * 1e-6, STOP = ZAP + 7e-6;
  localparam real I_OFF = 100e-6;

  real v_supply = 0.0, r_supply = 1e12, i_inject = 0.0, c_decouple = 1e-9;
  real vdd, i_vdd, gate;
  bit released, keeper_set;

  fatfet_clamp_model #(.PARAMS(PARAMS), .STEP_PS(STEP_PS)) dut (
    .v_supply(v_supply), .r_supply(r_supply), .i_inject(i_inject), .c_decouple(c_decouple),
    .vdd(vdd), .i_vdd(i_vdd), .gate(gate), .released(released), .keeper_set(keeper_set));

  // header current at a drop u, the deck's i = 0.01 ln(1 + exp(u / 0.01))
  function automatic real header(input real drop);
    real x;
    x = drop / HEADER_V;
    return (x > 30.0) ? drop + HEADER_V * $ln(1.0 + $exp(-x)) : HEADER_V * $ln(1.0 + $exp(x));
  endfunction

  // line current at the end of the step, backward Euler through the header and the package inductor;
  // the header's slope runs to hundreds of ohms at a few hundred microamps, too stiff for an explicit step,
  // so the drop is found by bisection, since L (i(u) - i) / dt + u rises with u
  function automatic real line_step(input real i_line, input real source, input real v_rail);
    real low, high, middle;
    integer count;
    low = -3.0;
    high = 3.0;
    for (count = 0; count < 60; count++) begin
      middle = 0.5 * (low + high);
      if (L_SUPPLY * (header(middle) - i_line) / DT + middle - source + v_rail > 0.0)
        high = middle;
      else
        low = middle;
    end
    return header(0.5 * (low + high));
  endfunction

  real t, source, i_line = 0.0, v_charge = 2000.0, i_tester = 0.0;
  real vpeak = 0.0, vdd_zap = 0.0, i_after = 0.0, charge = 0.0;
  real t_last = 0.0, i_last = 0.0, letgo = -1.0;
  real keeper_letgo = -1.0, vdd_keeper_letgo = 0.0;
  bit was_set = 0, released_zap = 0;

  initial begin
    wait (dut.array.ready);
    #(STEP_PS / 2);
    t = 0.0;
    while (t < STOP) begin
      source = (t < 10e-6) ? 1.32 * t / 10e-6 : 1.32;
      i_line = line_step(i_line, source, vdd);

      // the deck's switch closes halfway up its 10 ns control ramp
      if (t >= ZAP + 5e-9) begin
        i_tester = i_tester + DT * (v_charge - (R_HBM + R_SWITCH) * i_tester - vdd) / L_HBM;
        v_charge = v_charge - DT * i_tester / C_HBM;
      end
      i_inject = i_line + i_tester;

      #(STEP_PS);
      t = t + DT;
      if (t <= ZAP) vdd_zap = vdd;
      if (t >= ZAP) begin
        if (vdd > vpeak) vpeak = vdd;
        if (t <= ZAP + 6e-6) i_after = i_vdd;
        charge = charge + DT * i_vdd;

        // last fall of the clamp current through 100 uA, interpolated within the step
        if (i_last > I_OFF && i_vdd <= I_OFF) letgo = t_last + DT * (i_last - I_OFF) / (i_last - i_vdd);
        if (i_vdd > I_OFF) letgo = -1.0;
        if (was_set && !keeper_set && keeper_letgo < 0.0) begin
          keeper_letgo = t - ZAP;
          vdd_keeper_letgo = vdd;
        end
        if (released) released_zap = 1;
      end
      was_set = keeper_set;
      t_last = t;
      i_last = i_vdd;
    end

    // a clamp still on at the end reads the whole run after the zap, as in the deck
    if (letgo < 0.0) letgo = t;
    $display("vpeak = %.6g", vpeak);
    $display("vdd_zap = %.6g", vdd_zap);
    $display("i_after_ua = %.6g", i_after * 1e6);
    $display("held_us = %.6g", (letgo - ZAP) * 1e6);
    $display("keeper_letgo_us = %.6g", keeper_letgo * 1e6);
    $display("keeper_letgo_vdd = %.6g", vdd_keeper_letgo);
    $display("released = %0d", released_zap);
    $finish;
  end
endmodule
