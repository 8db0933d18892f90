// DET follows VDD as a first-order lag; the resistor draws its current from VDD
module fc_rc_detector_model #(parameter PARAMS = "") (
  output real det,
  output real i_supply
);
  real tau, resistance;

  initial begin
    tau = fc_params::scalar(PARAMS, "det_tau");
    resistance = fc_params::scalar(PARAMS, "det_r");
    det = 0.0;
    i_supply = 0.0;
  end

  task automatic advance(input real vdd, input real dt);
    i_supply = (vdd - det) / resistance;
    det = det + (vdd - det) * (1.0 - $exp(-dt / tau));
  endtask
endmodule
