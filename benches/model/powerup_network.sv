`timescale 1ps / 1fs

// powerup deck's network on the model: VDD ramped from 0 to 1.32 V through 1 Ohm
module powerup_network #(parameter PARAMS = "", parameter int STEP_PS = 100, parameter real RAMP_US = 10.0);
  localparam real DT = STEP_PS * 1e-12;
  localparam real RAMP = RAMP_US * 1e-6;
  localparam real STOP = RAMP + 20e-6;

  real v_supply = 0.0, r_supply = 1.0, i_inject = 0.0, c_decouple = 0.0;
  real vdd, i_vdd, gate;
  bit released, keeper_set;

  fatfet_clamp_model #(.PARAMS(PARAMS), .STEP_PS(STEP_PS)) dut (
    .v_supply(v_supply), .r_supply(r_supply), .i_inject(i_inject), .c_decouple(c_decouple),
    .vdd(vdd), .i_vdd(i_vdd), .gate(gate), .released(released), .keeper_set(keeper_set));

  real t, clamp, ipeak = 0.0, isettle = 0.0, mean_sum = 0.0, gate_max = 0.0, last_above = 0.0;
  integer mean_count = 0;

  initial begin
    wait (dut.array.ready);
    #(STEP_PS / 2);
    t = 0.0;
    while (t < STOP - 10e-9) begin
      v_supply = (t < RAMP) ? 1.32 * t / RAMP : 1.32;
      #(STEP_PS);
      t = t + DT;
      clamp = (i_vdd < 0.0) ? -i_vdd : i_vdd;
      if (clamp > ipeak) ipeak = clamp;
      if (t >= 0.9 * RAMP + 5e-6 && clamp > isettle) isettle = clamp;
      if (t >= 1e-6 && t <= 10e-6) begin
        mean_sum = mean_sum + clamp;
        mean_count++;
      end
      if (clamp > 100e-6) last_above = t;
      if (gate > gate_max) gate_max = gate;
    end
    $display("ipeak_ma = %.6g", ipeak * 1e3);
    $display("isettle_ua = %.6g", isettle * 1e6);
    $display("imean_ua = %.6g", mean_sum / mean_count * 1e6);
    $display("release_us = %.6g", (ipeak > 100e-6) ? last_above * 1e6 : 0.0);
    $display("gate_max = %.6g", gate_max);
    $finish;
  end
endmodule
