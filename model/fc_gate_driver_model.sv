// gate driver: the keeper as a set-clear state, its timer, the fast-edge hold, and the currents they steer out of GATE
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
  fc_table #(.PARAMS(PARAMS), .NAME("nor_trip"), .LINEAR(1)) nor_trip ();
  fc_table #(.PARAMS(PARAMS), .NAME("pd_rise")) pd_rise ();
  fc_table #(.PARAMS(PARAMS), .NAME("kb_hold")) kb_hold ();
  fc_table #(.PARAMS(PARAMS), .NAME("kb_hold_low")) kb_hold_low ();
  fc_table #(.PARAMS(PARAMS), .NAME("clear")) clear_pmos ();
  fc_table #(.PARAMS(PARAMS), .NAME("keeper_nmos")) keeper_nmos ();
  fc_table #(.PARAMS(PARAMS), .NAME("keeper_pmos")) keeper_pmos ();
  fc_table #(.PARAMS(PARAMS), .NAME("timer_nmos")) timer_nmos ();
  fc_table #(.PARAMS(PARAMS), .NAME("timer_pmos")) timer_pmos ();

  localparam real GATE_LOW = 0.1;
  localparam real SLOPE_STEP = 1e-4;

  real bleed_r, letgo, kb_c, kb_coupling, sense_tau, sense_coupling, hold_c, hold_vdd_c;
  real timer_r, timer_c, kbn_c, timerb_c, timerb_vdd_c, pd_c;
  real kb_drop = 0.0, kb = 0.0, kbn = 0.0, sense = 0.0, hold = 0.0, pd = 0.0, vdd_last = 0.0;
  real timer = 0.0, timerb = 0.0;
  bit pd_rising = 0;

  initial begin
    bleed_r = fc_params::scalar(PARAMS, "bleed_r");
    letgo = fc_params::scalar(PARAMS, "letgo");
    kb_c = fc_params::scalar(PARAMS, "kb_c");
    kb_coupling = fc_params::scalar(PARAMS, "kb_coupling");
    sense_tau = fc_params::scalar(PARAMS, "sense_tau");
    sense_coupling = fc_params::scalar(PARAMS, "sense_coupling");
    hold_c = fc_params::scalar(PARAMS, "hold_c");
    hold_vdd_c = fc_params::scalar(PARAMS, "hold_vdd_c");
    timer_r = fc_params::scalar(PARAMS, "timer_r");
    timer_c = fc_params::scalar(PARAMS, "timer_tau") / timer_r;
    kbn_c = fc_params::scalar(PARAMS, "kbn_c");
    timerb_c = fc_params::scalar(PARAMS, "timerb_c");
    timerb_vdd_c = fc_params::scalar(PARAMS, "timerb_vdd_c");
    pd_c = fc_params::scalar(PARAMS, "pd_c");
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

  // the feedback PMOS over its vsd and vsg; it was fitted with KB at VSS, and its source and well sit on VDD
  function automatic real feedback_current(input real vdd, input real gate);
    return feedback.value(vdd - gate, vdd - kb);
  endfunction

  // net current into KB of a set keeper: M24 lifts it, and the keeper's NMOS holds it down with a strength
  // that falls steeply as GATE drops below VDD, taken between the two fitted GATE levels
  function automatic real kb_current(input real level, input real vdd, input real gate);
    real high, low, share;
    high = kb_hold.value(level, vdd);
    low = kb_hold_low.value(level, vdd);
    share = (vdd - gate) / GATE_LOW;
    if (share < 0.0) share = 0.0;
    if (share > 2.0) share = 2.0;
    if (high > 0.0 && low > 0.0)
      return clear_pmos.value(vdd - level, vdd - timerb) - high * $pow(low / high, share);
    return clear_pmos.value(vdd - level, vdd - timerb) - (high + share * (low - high));
  endfunction

  function automatic real timerb_current(input real level, input real vdd);
    return timer_pmos.value(vdd - level, vdd - timer) - timer_nmos.value(level, timer);
  endfunction

  // current into KBN of a set keeper: M10 less M11, and R3 into TIMER
  function automatic real kbn_current(input real level, input real vdd);
    return keeper_pmos.value(vdd - level, vdd - kb) - keeper_nmos.value(level, kb) - (level - timer) / timer_r;
  endfunction

  // one step of a node of capacitance c under a current f(v), linearised about v, so that a stiff node
  // settles rather than rings
  function automatic real settle(input real level, input real current, input real slope, input real c,
                                 input real dt);
    return level + dt * current / (c - dt * ((slope < 0.0) ? slope : 0.0));
  endfunction

  task automatic advance(input real vdd, input real det, input real gate, input bit released, input real dt);
    real current, slope, target;
    bit armed;
    armed = det < arm_trip.value(0.0, vdd);

    // TIMERB: the timer inverter on its own node, slow at a low supply where both devices are in weak inversion
    timerb = timerb + timerb_vdd_c * (vdd - vdd_last) / timerb_c;
    current = timerb_current(timerb, vdd);
    slope = (timerb_current(timerb + SLOPE_STEP, vdd) - current) / SLOPE_STEP;
    timerb = settle(timerb, current, slope, timerb_c, dt);
    if (timerb > vdd) timerb = vdd;
    if (timerb < 0.0) timerb = 0.0;

    // set KB: coupled to VDD through its capacitor, lifted by M24 and held by the keeper's NMOS; KBN follows it
    // through M10 and M11 and carries R3, so it sags at a low supply where M10 is weak
    if (keeper_set) begin
      kb = kb + kb_coupling * (vdd - vdd_last);
      current = kb_current(kb, vdd, gate);
      slope = (kb_current(kb + SLOPE_STEP, vdd, gate) - current) / SLOPE_STEP;
      kb = settle(kb, current, slope, kb_c, dt);
      current = kbn_current(kbn, vdd);
      slope = (kbn_current(kbn + SLOPE_STEP, vdd) - current) / SLOPE_STEP;
      kbn = settle(kbn, current, slope, kbn_c, dt);
      if (kbn > vdd) kbn = vdd;
      if (kbn < 0.0) kbn = 0.0;
    end

    // keeper: cleared by the release, a drained rail or M24 once KBN has fallen through the NOR's trip, so
    // that PD turns the pull-down on; while clear, the inverter's net current at half the supply discharges
    // KB while the set path is armed, against M24, and the latch sets once KB has fallen by half the supply;
    // disarmed, KB can only recover
    if (released || vdd < letgo || (keeper_set && kbn < nor_trip.value(0.0, vdd))) begin
      pd_rising = keeper_set;
      keeper_set = 0;
      kb_drop = 0.0;
      kb = 0.0;
      kbn = 0.0;
    end
    else if (!keeper_set) begin
      current = keeper.value(gate, vdd) - clear_pmos.value(0.5 * vdd, vdd - timerb);
      if (!armed && current > 0.0) current = 0.0;
      kb_drop = kb_drop + dt * current / kb_c;
      if (kb_drop < 0.0) kb_drop = 0.0;
      if (kb_drop > 0.5 * vdd) begin
        keeper_set = 1;
        kb = 0.0;
        kbn = vdd;
      end
    end

    // TIMER follows KBN through R3
    timer = timer + dt * (kbn - timer) / (timer_r * timer_c);

    // fast-edge sense and hold; M21 empties HOLD as well while the set path is armed
    sense = sense + (vdd - sense) * (1.0 - $exp(-dt / sense_tau)) + sense_coupling * (vdd - vdd_last);
    current = armed ? hold_armed.value(hold, vdd) : hold_drain.value(hold, vdd);
    hold = hold + (dt * (sense_pmos.value(vdd - hold, vdd - sense) - current) + hold_vdd_c * (vdd - vdd_last)) / hold_c;

    // the junctions of the sense PMOS and of the NMOS drains keep HOLD between the rails
    if (hold > vdd) hold = vdd;
    if (hold < 0.0) hold = 0.0;

    // PD is the NOR of HOLD and KBN; once the keeper lets go, PD rises from VSS only as fast as the NOR's two
    // PMOS in series can charge it, which takes tens of nanoseconds at half a volt
    target = keeper_set ? 0.0 : nor_gate.value(hold, vdd);
    if (pd_rising && target > pd)
      pd = pd + dt * pd_rise.value(pd, vdd) / pd_c;
    if (!pd_rising || pd >= target) begin
      pd = target;
      pd_rising = 0;
    end
    vdd_last = vdd;
  endtask
endmodule
