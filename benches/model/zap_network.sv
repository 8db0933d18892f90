`timescale 1ps / 1fs

// hbm_powered deck's network on the model: supply ramped to vdd in 10 us through 1 Ohm and 5 nH,
// then 2 kV HBM at 40 us
module zap_network #(parameter PARAMS = "", parameter int STEP_PS = 100, parameter real VDD = 1.2);
  localparam real DT = STEP_PS * 1e-12;
  localparam real C_HBM = 100e-12, L_HBM = 7.5e-6, R_HBM = 1.5e3;
  localparam real L_SUPPLY = 5e-9, R_SUPPLY = 1.0;
  localparam real ZAP = 40e-6, STOP = 45.5e-6;

  real v_supply = 0.0, r_supply = 1e12, i_inject = 0.0, c_decouple = 0.0;
  real vdd, i_vdd, gate;
  bit released, keeper_set;

  fatfet_clamp_model #(.PARAMS(PARAMS), .STEP_PS(STEP_PS)) dut (
    .v_supply(v_supply), .r_supply(r_supply), .i_inject(i_inject), .c_decouple(c_decouple),
    .vdd(vdd), .i_vdd(i_vdd), .gate(gate), .released(released), .keeper_set(keeper_set));

  real t, source, i_line = 0.0, v_charge = 2000.0, i_tester = 0.0;
  real vpeak = 0.0, vdd_5us = 0.0, gate_5us = 0.0, iport_5us = 0.0;
  bit relb_zap = 0;

  // the supply line's inductor is carried here and given to the model as injected current
  initial begin
    wait (dut.array.ready);
    #(STEP_PS / 2);
    t = 0.0;
    while (t < STOP) begin
      source = (t < 10e-6) ? VDD * t / 10e-6 : VDD;
      i_line = i_line + DT * (source - R_SUPPLY * i_line - vdd) / L_SUPPLY;
      if (t >= ZAP) begin
        i_tester = i_tester + DT * (v_charge - R_HBM * i_tester - vdd) / L_HBM;
        v_charge = v_charge - DT * i_tester / C_HBM;
      end
      i_inject = i_line + i_tester;
      #(STEP_PS);
      t = t + DT;
      if (t >= ZAP && vdd > vpeak) vpeak = vdd;
      if (t < ZAP) relb_zap = !released;
      if (t <= 45e-6) begin
        vdd_5us = vdd;
        gate_5us = gate;
        iport_5us = i_vdd;
      end
    end
    $display("vpeak = %.6g", vpeak);
    $display("vdd_5us = %.6g", vdd_5us);
    $display("gate_5us = %.6g", gate_5us);
    $display("iport_5us_ma = %.6g", iport_5us * 1e3);
    $display("relb_zap = %.6g", relb_zap ? VDD : 0.0);
    $finish;
  end
endmodule
