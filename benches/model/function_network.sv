`timescale 1ps / 1fs

// function deck's sequence on the model: unpowered 1 A stress, power-up, powered 1 A stress,
// sleep, a 2 kV zap on the floating rail and a wake; errors counts the deck's checks up to 53.6 us
module function_network #(parameter PARAMS = "", parameter int STEP_PS = 100, parameter real VDD = 1.2);
  localparam real DT = STEP_PS * 1e-12;
  localparam real R_SWITCH = 0.1;
  localparam real C_HBM = 100e-12, L_HBM = 7.5e-6, R_HBM = 1.5e3;
  localparam real STOP = 66e-6;

  real v_supply = 0.0, r_supply = 1e12, i_inject = 0.0, c_decouple = 1e-9;
  real vdd, i_vdd, gate;
  bit released, keeper_set;

  fatfet_clamp_model #(.PARAMS(PARAMS), .STEP_PS(STEP_PS)) dut (
    .v_supply(v_supply), .r_supply(r_supply), .i_inject(i_inject), .c_decouple(c_decouple),
    .vdd(vdd), .i_vdd(i_vdd), .gate(gate), .released(released), .keeper_set(keeper_set));

  real t, conductance, current;
  real v_charge = 2000.0, i_tester = 0.0;

  // sources of the deck, each behind its switch
  function automatic real stress(input real time_s);
    return (time_s < 10e-9) ? 52.6 * time_s / 10e-9 : 52.6;
  endfunction

  function automatic real supply(input real time_s);
    return (time_s < 5e-6) ? 0.0 : (time_s < 15e-6) ? VDD * (time_s - 5e-6) / 10e-6 : VDD;
  endfunction

  function automatic real powered(input real time_s);
    return (time_s < 42e-6) ? 0.0 : (time_s < 42.01e-6) ? 52.6 * (time_s - 42e-6) / 10e-9 : 52.6;
  endfunction

  // checks
  integer errors = 0;
  real vpeak = 0.0, vdd_1u5, iport_1u5, gate_1u5, gate_drop_1u5;
  bit keeper_1u5, release_early = 0, letgo_found = 0;
  real vdd_letgo = -1.0, ipowerup = 0.0, gate_40u, iport_40u;
  bit released_40u, keeper_40u;
  real vpeak_powered = 0.0, powered_sum = 0.0, gate_after, iport_after;
  integer powered_count = 0;
  real vpeak_floating = 0.0, vdd_sleep, gate_wake, iport_wake;
  bit keeper_sleep;
  real gate_previous = 0.0;

  task automatic sample();
    if (t < 5e-6 && vdd > vpeak) vpeak = vdd;
    if (t <= 1.5e-6) begin
      vdd_1u5 = vdd;
      iport_1u5 = i_vdd;
      gate_1u5 = gate;
      keeper_1u5 = keeper_set;
    end

    // the release must not act through the unpowered stress, nor while the rail is above the highest supply
    if (t > 10e-9 && t < 5e-6 && (t < 1.6e-6 || vdd > 1.45) && released) release_early = 1;

    if (!letgo_found && t > 1.6e-6 && t < 4.99e-6 && gate_previous >= 0.3 && gate < 0.3) begin
      letgo_found = 1;
      vdd_letgo = vdd;
    end
    gate_previous = gate;

    if (t >= 5e-6 && t <= 40e-6 && i_vdd > ipowerup) ipowerup = i_vdd;
    if (t <= 40e-6) begin
      gate_40u = gate;
      iport_40u = i_vdd;
      released_40u = released;
      keeper_40u = keeper_set;
    end

    if (t >= 42e-6 && t <= 43.6e-6 && vdd > vpeak_powered) vpeak_powered = vdd;
    if (t >= 42.5e-6 && t <= 43.5e-6) begin
      powered_sum = powered_sum + i_vdd;
      powered_count++;
    end
    if (t <= 53.6e-6) begin
      gate_after = gate;
      iport_after = i_vdd;
    end

    if (t >= 55e-6 && t <= 60e-6 && vdd > vpeak_floating) vpeak_floating = vdd;
    if (t <= 60e-6) begin
      vdd_sleep = vdd;
      keeper_sleep = keeper_set;
    end
    if (t <= 65.9e-6) begin
      gate_wake = gate;
      iport_wake = i_vdd;
    end
  endtask

  initial begin
    wait (dut.array.ready);
    #(STEP_PS / 2);
    t = 0.0;
    while (t < STOP) begin
      // Thevenin sum of the switched sources
      conductance = 0.0;
      current = 0.0;
      if (t < 1.6005e-6) begin
        conductance = conductance + 1.0 / (50.0 + R_SWITCH);
        current = current + stress(t) / (50.0 + R_SWITCH);
      end
      if (t >= 5.0005e-6 && !(t >= 54.0005e-6 && t < 61.0005e-6)) begin
        conductance = conductance + 1.0 / (1.0 + R_SWITCH);
        current = current + supply(t) / (1.0 + R_SWITCH);
      end
      if (t >= 42.0005e-6 && t < 43.6005e-6) begin
        conductance = conductance + 1.0 / (50.0 + R_SWITCH);
        current = current + powered(t) / (50.0 + R_SWITCH);
      end
      r_supply = (conductance > 0.0) ? 1.0 / conductance : 1e12;
      v_supply = (conductance > 0.0) ? current / conductance : 0.0;

      if (t >= 55.0005e-6) begin
        i_tester = i_tester + DT * (v_charge - (R_HBM + R_SWITCH) * i_tester - vdd) / L_HBM;
        v_charge = v_charge - DT * i_tester / C_HBM;
      end
      i_inject = i_tester;

      #(STEP_PS);
      t = t + DT;
      sample();
    end

    if (vpeak > 2.6) errors++;
    if (iport_1u5 < 0.9) errors++;
    gate_drop_1u5 = vdd_1u5 - gate_1u5;
    if (gate_drop_1u5 > 0.1) errors++;
    if (!keeper_1u5) errors++;
    if (release_early) errors++;
    if (!letgo_found) errors++;
    if (ipowerup > 20e-3) errors++;
    if (gate_40u > 0.02) errors++;
    if (iport_40u > 100e-6 || iport_40u < -100e-6) errors++;
    if (!released_40u) errors++;
    if (keeper_40u) errors++;
    if (gate_after > 0.02) errors++;
    if (iport_after > 100e-6 || iport_after < -100e-6) errors++;

    $display("vpeak = %.6g", vpeak);
    $display("vdd_1u5 = %.6g", vdd_1u5);
    $display("iport_1u5 = %.6g", iport_1u5);
    $display("gate_1u5 = %.6g", gate_1u5);
    $display("gate_drop_1u5 = %.6g", gate_drop_1u5);
    $display("vdd_letgo = %.6g", vdd_letgo);
    $display("ipowerup_ma = %.6g", ipowerup * 1e3);
    $display("gate_40u = %.6g", gate_40u);
    $display("iport_40u_ua = %.6g", iport_40u * 1e6);
    $display("vpeak_powered = %.6g", vpeak_powered);
    $display("ipowered_ma = %.6g", powered_sum / powered_count * 1e3);
    $display("gate_after = %.6g", gate_after);
    $display("iport_after_ua = %.6g", iport_after * 1e6);
    $display("errors = %0d", errors);

    // the sleeping-rail zap and the wake are figures of their own, not errors of the sequence
    $display("vpeak_floating = %.6g", vpeak_floating);
    $display("vdd_sleep = %.6g", vdd_sleep);
    $display("vdd_sleep_pct = %.6g", 100.0 * vdd_sleep / VDD);
    $display("keeper_sleep = %0d", keeper_sleep);
    $display("gate_wake = %.6g", gate_wake);
    $display("iport_wake_ua = %.6g", iport_wake * 1e6);
    $finish;
  end
endmodule
