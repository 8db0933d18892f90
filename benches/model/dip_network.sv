`timescale 1ps / 1fs

// dip deck's network on the model: the released rail pulled to about 0.1 V for 40 ns, then let go
module dip_network #(parameter PARAMS = "", parameter int STEP_PS = 100, parameter real VDD = 1.2);
  localparam real DT = STEP_PS * 1e-12;
  localparam real R_SUPPLY = 1.0, R_SWITCH = 0.1;
  localparam real DIP = 40e-6, DIP_END = 40.04e-6, STOP = 50e-6;

  real v_supply = 0.0, r_supply = R_SUPPLY, i_inject = 0.0, c_decouple = 1e-9;
  real vdd, i_vdd, gate;
  bit released, keeper_set;

  fatfet_clamp_model #(.PARAMS(PARAMS), .STEP_PS(STEP_PS)) dut (
    .v_supply(v_supply), .r_supply(r_supply), .i_inject(i_inject), .c_decouple(c_decouple),
    .vdd(vdd), .i_vdd(i_vdd), .gate(gate), .released(released), .keeper_set(keeper_set));

  real t, source;
  real vdd_dip, por_before, por_after, gate_peak = 0.0, gate_9us, iport_9us;
  bit released_before, released_1us, released_9us;

  initial begin
    wait (dut.array.ready);
    #(STEP_PS / 2);
    t = 0.0;
    while (t < STOP) begin
      // supply, and the switch to VSS in parallel with it during the dip
      source = (t < 10e-6) ? VDD * t / 10e-6 : VDD;
      if (t >= DIP && t < DIP_END) begin
        r_supply = R_SUPPLY * R_SWITCH / (R_SUPPLY + R_SWITCH);
        v_supply = source * R_SWITCH / (R_SUPPLY + R_SWITCH);
      end
      else begin
        r_supply = R_SUPPLY;
        v_supply = source;
      end

      #(STEP_PS);
      t = t + DT;
      if (t <= 40.03e-6) vdd_dip = vdd;
      if (t <= 39.99e-6) begin
        por_before = dut.por;
        released_before = released;
      end
      if (t <= 40.05e-6) por_after = dut.por;
      if (t <= 41.04e-6) released_1us = released;
      if (t >= 40.2e-6 && t <= 45e-6 && gate > gate_peak) gate_peak = gate;
      if (t <= 49.04e-6) begin
        released_9us = released;
        gate_9us = gate;
        iport_9us = i_vdd;
      end
    end
    $display("vdd_dip = %.6g", vdd_dip);
    $display("por_before = %.6g", por_before);
    $display("por_after = %.6g", por_after);
    $display("released_before = %0d", released_before);
    $display("released_1us = %0d", released_1us);
    $display("released_9us = %0d", released_9us);
    $display("gate_peak = %.6g", gate_peak);
    $display("gate_9us = %.6g", gate_9us);
    $display("iport_9us_ua = %.6g", iport_9us * 1e6);
    $finish;
  end
endmodule
