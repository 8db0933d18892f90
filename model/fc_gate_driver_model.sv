// gate driver: the keeper as a set-clear state, and the currents it steers out of GATE
module fc_gate_driver_model #(parameter PARAMS = "") (
  output bit keeper_set
);
  fc_table #(.PARAMS(PARAMS), .NAME("pulldown")) pull_down ();
  fc_table #(.PARAMS(PARAMS), .NAME("stack")) stack ();
  fc_table #(.PARAMS(PARAMS), .NAME("feedback")) feedback ();
  fc_table #(.PARAMS(PARAMS), .NAME("keeper_trip")) keeper_trip ();

  real bleed_r, letgo, kb_coupling, kb_recovery;
  real kb = 0.0, vdd_last = 0.0;

  initial begin
    bleed_r = fc_params::scalar(PARAMS, "bleed_r");
    letgo = fc_params::scalar(PARAMS, "letgo");
    kb_coupling = fc_params::scalar(PARAMS, "kb_coupling");
    kb_recovery = fc_params::scalar(PARAMS, "kb_recovery");
    keeper_set = 0;
  end

  // current drawn out of GATE
  // set: KB is low, so the feedback PMOS pulls GATE up and the pull-downs are off
  // clear: KB is high, so the standing pull-down conducts, with the stack until the release acts
  function automatic real sink(input real vdd, input real gate, input bit released);
    real total;
    total = gate / bleed_r;
    if (keeper_set)
      total = total - feedback_current(vdd, gate);
    else begin
      total = total + pull_down.value(gate, vdd);
      if (!released) total = total + stack.value(gate, vdd);
    end
    return total;
  endfunction

  function automatic real supply_current(input real vdd, input real gate);
    return keeper_set ? feedback_current(vdd, gate) : 0.0;
  endfunction

  // the feedback PMOS was fitted with KB at VSS; its source and well sit on VDD, so a KB below VSS
  // reads as a higher supply with GATE raised by the same amount
  function automatic real feedback_current(input real vdd, input real gate);
    return feedback.value(gate - kb, vdd - kb);
  endfunction

  // set by GATE above the keeper inverter's trip, cleared by the release or by a supply under the let-go voltage
  // while set, KB follows VDD's steps through its capacitor and recovers towards VSS
  task automatic advance(input real vdd, input real gate, input bit released, input real dt);
    if (released || vdd < letgo)
      keeper_set = 0;
    else if (gate > keeper_trip.value(0.0, vdd))
      keeper_set = 1;

    if (keeper_set)
      kb = (kb + kb_coupling * (vdd - vdd_last)) * $exp(-dt / kb_recovery);
    else
      kb = 0.0;
    vdd_last = vdd;
  endtask
endmodule
