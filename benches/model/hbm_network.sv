`timescale 1ps / 1fs

// hbm deck's network on the model: 100 pF at 2 kV through 7.5 uH and 1.5 kOhm, unpowered clamp
module hbm_network #(parameter PARAMS = "", parameter int STEP_PS = 20);
  localparam real DT = STEP_PS * 1e-12;
  localparam real C_HBM = 100e-12, L_HBM = 7.5e-6, R_HBM = 1.5e3;

  real v_supply = 0.0, r_supply = 1e12, i_inject = 0.0, c_decouple = 0.0;
  real vdd, i_vdd, gate;
  bit released, keeper_set;

  fatfet_clamp_model #(.PARAMS(PARAMS), .STEP_PS(STEP_PS)) dut (
    .v_supply(v_supply), .r_supply(r_supply), .i_inject(i_inject), .c_decouple(c_decouple),
    .vdd(vdd), .i_vdd(i_vdd), .gate(gate), .released(released), .keeper_set(keeper_set));

  real v_charge = 2000.0, i_tester = 0.0;
  real vpeak = 0.0, ipeak = 0.0, gate_peak = 0.0;

  // network advanced half a step away from the model
  initial begin
    wait (dut.array.ready);
    #(STEP_PS / 2);
    repeat (int'(400e-9 / DT)) begin
      i_tester = i_tester + DT * (v_charge - R_HBM * i_tester - vdd) / L_HBM;
      v_charge = v_charge - DT * i_tester / C_HBM;
      i_inject = i_tester;
      #(STEP_PS);
      if (vdd > vpeak) vpeak = vdd;
      if (i_vdd > ipeak) ipeak = i_vdd;
      if (gate > gate_peak) gate_peak = gate;
    end
    $display("vpeak = %.6g", vpeak);
    $display("ipeak = %.6g", ipeak);
    $display("gate_peak = %.6g", gate_peak);
    $finish;
  end
endmodule
