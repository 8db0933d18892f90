`timescale 1ps / 1fs

// a power-gated 1.2 V domain around the clamp model: woken through its switch at several ramp times,
// put to sleep between wakes, then zapped with 2 kV HBM while powered and while unpowered
module tb_power_gating #(parameter PARAMS = "model/params/tt.txt", parameter real VDD = 1.2,
                         parameter int STEP_PS = 200);
  localparam real DT = STEP_PS * 1e-12;
  localparam real R_SWITCH = 1.0, R_LOAD = 1e3, C_DOMAIN = 1e-9;
  localparam real C_HBM = 100e-12, L_HBM = 7.5e-6, R_HBM = 1.5e3;
  localparam real I_OFF = 100e-6, I_WAKE_MAX = 20e-3, V_HBM_MAX = 2.4;
  localparam real HOLD = 20e-6, SLEEP = 10e-6, AFTER_ZAP = 5e-6;
  localparam real ZAP_IN_RAMP = 2e-6, LETGO_ZAPPED = 5e-6;

  real v_supply = 0.0, r_supply = R_LOAD, i_inject = 0.0, c_decouple = C_DOMAIN;
  real vdd, i_vdd, gate;
  bit released, keeper_set;

  fatfet_clamp_model #(.PARAMS(PARAMS), .STEP_PS(STEP_PS)) dut (
    .v_supply(v_supply), .r_supply(r_supply), .i_inject(i_inject), .c_decouple(c_decouple),
    .vdd(vdd), .i_vdd(i_vdd), .gate(gate), .released(released), .keeper_set(keeper_set));

  real t = 0.0;
  integer errors = 0;
  bit switch_on = 0;
  real ramp_start = 0.0, ramp_time = 1.0;
  real v_charge = 0.0, i_tester = 0.0;

  // one step of the domain: switch and load as one Thevenin source, the tester as injected current
  task automatic tick();
    real target, conductance;
    target = switch_on ? ((t - ramp_start < ramp_time) ? VDD * (t - ramp_start) / ramp_time : VDD) : 0.0;
    conductance = 1.0 / R_LOAD + (switch_on ? 1.0 / R_SWITCH : 0.0);
    r_supply = 1.0 / conductance;
    v_supply = switch_on ? target / R_SWITCH / conductance : 0.0;
    if (v_charge > 0.0 || i_tester != 0.0) begin
      i_tester = i_tester + DT * (v_charge - R_HBM * i_tester - vdd) / L_HBM;
      v_charge = v_charge - DT * i_tester / C_HBM;
    end
    i_inject = i_tester;
    #(STEP_PS);
    t = t + DT;
    if (vdd != vdd || i_vdd != i_vdd || gate != gate || $isunknown(released) || $isunknown(keeper_set))
      $fatal(1, "tb_power_gating: unknown model output at %g us", t * 1e6);
  endtask

  task automatic fail(input string what);
    errors++;
    $display("error: %s", what);
  endtask

  // wake through the switch, then hold the domain powered
  task automatic wake(input real ramp, output real ipeak, output real held, output bit keeper_seen);
    real clamp, settle_start;
    switch_on = 1;
    ramp_start = t;
    ramp_time = ramp;
    ipeak = 0.0;
    held = 0.0;
    keeper_seen = 0;
    settle_start = t + 0.9 * ramp + 5e-6;
    while (t < ramp_start + ramp + HOLD) begin
      tick();
      clamp = (i_vdd < 0.0) ? -i_vdd : i_vdd;
      if (clamp > ipeak) ipeak = clamp;
      if (clamp > I_OFF) held = t - ramp_start;
      if (keeper_set) keeper_seen = 1;
    end
    if (clamp > I_OFF) fail($sformatf("clamp still on %g uA after the %g us wake", clamp * 1e6, ramp * 1e6));
    if (!released) fail($sformatf("release not done after the %g us wake", ramp * 1e6));
  endtask

  // switch off and let the domain load drain the rail
  task automatic sleep();
    switch_on = 0;
    repeat (int'(SLEEP / DT)) begin
      tick();
      if (keeper_set) begin
        fail($sformatf("keeper set while the domain sleeps, at %g us", t * 1e6));
        return;
      end
    end
  endtask

  task automatic zap(output real vpeak, output bit keeper_seen);
    real start;
    start = t;
    v_charge = 2000.0;
    i_tester = 0.0;
    vpeak = 0.0;
    keeper_seen = 0;
    while (t < start + AFTER_ZAP) begin
      tick();
      if (vdd > vpeak) vpeak = vdd;
      if (keeper_set) keeper_seen = 1;
    end
    v_charge = 0.0;
    i_tester = 0.0;
  endtask

  // 10 us wake with a 2 kV zap at zap_at into the ramp
  task automatic wake_zapped(input real zap_at, output real vpeak, output real letgo, output real vdd_letgo,
                             output bit keeper_seen, output bit by_release);
    real clamp;
    bit zapped, was_set;
    switch_on = 1;
    ramp_start = t;
    ramp_time = 10e-6;
    vpeak = 0.0;
    letgo = -1.0;
    vdd_letgo = 0.0;
    keeper_seen = 0;
    by_release = 0;
    zapped = 0;
    was_set = 0;
    while (t < ramp_start + ramp_time + HOLD) begin
      if (!zapped && t >= ramp_start + zap_at) begin
        zapped = 1;
        v_charge = 2000.0;
        i_tester = 0.0;
      end
      if (zapped && t >= ramp_start + zap_at + AFTER_ZAP) begin
        v_charge = 0.0;
        i_tester = 0.0;
      end
      tick();
      if (zapped && t < ramp_start + zap_at + AFTER_ZAP && vdd > vpeak) vpeak = vdd;
      if (keeper_set) keeper_seen = 1;

      // the release clears the keeper in the step it acts, so the cause is read at the let-go
      if (was_set && !keeper_set && letgo < 0.0) begin
        letgo = t - ramp_start - zap_at;
        vdd_letgo = vdd;
        by_release = released;
      end
      was_set = keeper_set;
    end
    clamp = (i_vdd < 0.0) ? -i_vdd : i_vdd;
    if (clamp > I_OFF) fail($sformatf("clamp still on %g uA after the zapped wake", clamp * 1e6));
    if (!released) fail("release not done after the zapped wake");
  endtask

  real ramps [0:2] = '{10e-6, 5e-6, 2e-6};
  real ipeak, held, vpeak, letgo, vdd_letgo;
  bit keeper_seen, by_release;
  integer k;

  initial begin
    wait (dut.array.ready);
    #(STEP_PS / 2);

    // wakes at and above the fastest safe ramp leave the clamp off within 5 us of 90% VDD
    for (k = 0; k < 3; k++) begin
      wake(ramps[k], ipeak, held, keeper_seen);
      $display("wake_%0dus_ipeak_ma = %.6g", int'(ramps[k] * 1e6), ipeak * 1e3);
      if (ipeak > I_WAKE_MAX) fail($sformatf("%g mA peak on the %g us wake", ipeak * 1e3, ramps[k] * 1e6));
      if (keeper_seen) fail($sformatf("keeper set by the %g us wake", ramps[k] * 1e6));
      if (held > 0.9 * ramps[k] + 5e-6)
        fail($sformatf("clamp on for %g us after the start of the %g us wake", held * 1e6, ramps[k] * 1e6));
      sleep();
    end

    // a wake faster than the safe ramp may set the keeper, which the release must clear
    wake(0.2e-6, ipeak, held, keeper_seen);
    $display("wake_fast_ipeak_ma = %.6g", ipeak * 1e3);
    $display("wake_fast_held_us = %.6g", held * 1e6);

    // powered zap, switch closed: clamped, and the released keeper stays clear
    zap(vpeak, keeper_seen);
    $display("zap_powered_vpeak = %.6g", vpeak);
    if (vpeak > V_HBM_MAX) fail($sformatf("powered zap peaks at %g V", vpeak));
    if (keeper_seen) fail("keeper set by the powered zap");
    if (i_vdd > I_OFF || i_vdd < -I_OFF) fail($sformatf("clamp on %g uA after the powered zap", i_vdd * 1e6));

    // unpowered zap: the keeper holds the clamp on and lets go once the rail is drained
    sleep();
    zap(vpeak, keeper_seen);
    $display("zap_unpowered_vpeak = %.6g", vpeak);
    if (vpeak > V_HBM_MAX) fail($sformatf("unpowered zap peaks at %g V", vpeak));
    if (!keeper_seen) fail("keeper never set by the unpowered zap");
    if (keeper_set) fail($sformatf("keeper still set with the rail at %g V after the unpowered zap", vdd));

    // a zap early in a power-up ramp sets the keeper, and its timer lets go before the release acts
    sleep();
    wake_zapped(ZAP_IN_RAMP, vpeak, letgo, vdd_letgo, keeper_seen, by_release);
    $display("zap_ramp_vpeak = %.6g", vpeak);
    $display("zap_ramp_letgo_us = %.6g", letgo * 1e6);
    $display("zap_ramp_letgo_vdd = %.6g", vdd_letgo);
    if (vpeak > V_HBM_MAX) fail($sformatf("zap in the ramp peaks at %g V", vpeak));
    if (!keeper_seen) fail("keeper never set by the zap in the ramp");
    else if (letgo < 0.0) fail("keeper still set at the end of the zapped wake");
    else if (by_release) fail("keeper set by the zap in the ramp held until the release acted");
    else if (letgo > LETGO_ZAPPED)
      fail($sformatf("keeper set by the zap in the ramp let go %g us after it", letgo * 1e6));

    $display("det_tau_us = %.6g", dut.detector.tau * 1e6);
    $display("errors = %0d", errors);
    $finish;
  end
endmodule
