// gate driver: the keeper as a set-clear state, the fast-edge hold, and the currents they steer out of GATE
module fc_gate_driver_model #(parameter PARAMS = "") (
  output bit keeper_set
);
  fc_table #(.PARAMS(PARAMS), .NAME("pulldown")) pull_down ();
  fc_table #(.PARAMS(PARAMS), .NAME("feedback")) feedback ();
  fc_table #(.PARAMS(PARAMS), .NAME("keeper")) keeper ();
  fc_table #(.PARAMS(PARAMS), .NAME("arm_trip")) arm_trip ();
  fc_table #(.PARAMS(PARAMS), .NAME("sense")) sense_pmos ();
  fc_table #(.PARAMS(PARAMS), .NAME("hold_drain")) hold_drain ();
  fc_table #(.PARAMS(PARAMS), .NAME("hold_armed")) hold_armed ();
  fc_table #(.PARAMS(PARAMS), .NAME("nor"), .LINEAR(1)) nor_gate ();
  fc_table #(.PARAMS(PARAMS), .NAME("timer_trip"), .LINEAR(1)) timer_trip ();

  localparam real KB_LIFTED = 0.01;

  real bleed_r, letgo, kb_c, kb_coupling, kb_recovery, sense_tau, sense_coupling, hold_c, hold_vdd_c;
  real timer_tau, timer_clear;
  real kb_drop = 0.0, kb = 0.0, sense = 0.0, hold = 0.0, pd = 0.0, vdd_last = 0.0;
  real timer = 0.0, clearing = -1.0;

  initial begin
    bleed_r = fc_params::scalar(PARAMS, "bleed_r");
    letgo = fc_params::scalar(PARAMS, "letgo");
    kb_c = fc_params::scalar(PARAMS, "kb_c");
    kb_coupling = fc_params::scalar(PARAMS, "kb_coupling");
    kb_recovery = fc_params::scalar(PARAMS, "kb_recovery");
    sense_tau = fc_params::scalar(PARAMS, "sense_tau");
    sense_coupling = fc_params::scalar(PARAMS, "sense_coupling");
    hold_c = fc_params::scalar(PARAMS, "hold_c");
    hold_vdd_c = fc_params::scalar(PARAMS, "hold_vdd_c");
    timer_tau = fc_params::scalar(PARAMS, "timer_tau");
    timer_clear = fc_params::scalar(PARAMS, "timer_clear");
    keeper_set = 0;
  end

  // current drawn out of GATE: the bleed, and the feedback PMOS while set or the pull-down on PD while clear
  function automatic real sink(input real vdd, input real gate);
    if (keeper_set)
      return gate / bleed_r - feedback_current(vdd, gate);
    return gate / bleed_r + pull_down.value(gate, pd);
  endfunction

  function automatic real supply_current(input real vdd, input real gate);
    return keeper_set ? feedback_current(vdd, gate) : 0.0;
  endfunction

  // the feedback PMOS was fitted with KB at VSS; its source and well sit on VDD, so a KB below VSS
  // reads as a higher supply with GATE raised by the same amount
  function automatic real feedback_current(input real vdd, input real gate);
    return feedback.value(gate - kb, vdd - kb);
  endfunction

  task automatic advance(input real vdd, input real det, input real gate, input bit released, input real dt);
    real current, trip_level;
    bit armed;
    armed = det < arm_trip.value(0.0, vdd);
    trip_level = timer_trip.value(0.0, vdd) * vdd;

    // once TIMER passes its trip, M24 lifts KB, and the keeper lets go after the fitted clearing time;
    // a falling rail pushes KB below VSS, and M24, weak at the low VDD of a drained rail, has to lift it
    // back first, so the clear starts again while KB stands more than KB_LIFTED below VSS
    if (keeper_set && clearing < 0.0 && timer > trip_level) clearing = 0.0;
    if (clearing >= 0.0) clearing = (kb < -KB_LIFTED) ? 0.0 : clearing + dt;

    // keeper: cleared by the release, a drained rail or the timer; while clear, the inverter's net current at
    // half the supply discharges KB while the set path is armed, and the latch sets once KB has fallen by
    // half the supply; disarmed, KB can only recover
    if (released || vdd < letgo || clearing >= timer_clear) begin
      keeper_set = 0;
      kb_drop = 0.0;
      clearing = -1.0;
    end
    else if (!keeper_set) begin
      current = keeper.value(gate, vdd);
      if (!armed && current > 0.0) current = 0.0;
      kb_drop = kb_drop + dt * current / kb_c;
      if (kb_drop < 0.0) kb_drop = 0.0;

      // M24 holds KB up while TIMER stands above the trip, so the keeper cannot set again
      if (timer > trip_level) kb_drop = 0.0;
      if (kb_drop > 0.5 * vdd) keeper_set = 1;
    end

    // TIMER follows KBN through R3
    timer = timer + ((keeper_set ? vdd : 0.0) - timer) * (1.0 - $exp(-dt / timer_tau));

    // set KB after the steps of VDD through its capacitor
    if (keeper_set)
      kb = (kb + kb_coupling * (vdd - vdd_last)) * $exp(-dt / kb_recovery);
    else
      kb = 0.0;

    // fast-edge sense and hold; M21 empties HOLD as well while the set path is armed
    sense = sense + (vdd - sense) * (1.0 - $exp(-dt / sense_tau)) + sense_coupling * (vdd - vdd_last);
    current = armed ? hold_armed.value(hold, vdd) : hold_drain.value(hold, vdd);
    hold = hold + (dt * (sense_pmos.value(vdd - hold, vdd - sense) - current) + hold_vdd_c * (vdd - vdd_last)) / hold_c;

    // the junctions of the sense PMOS and of the NMOS drains keep HOLD between the rails
    if (hold > vdd) hold = vdd;
    if (hold < 0.0) hold = 0.0;

    // PD is the NOR of HOLD and KBN
    pd = keeper_set ? 0.0 : nor_gate.value(hold, vdd);
    vdd_last = vdd;
  endtask
endmodule
