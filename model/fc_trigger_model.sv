// trigger PMOS from VDD into GATE, its gate on DET and its well on VDD
module fc_trigger_model #(parameter PARAMS = "") ();
  fc_table #(.PARAMS(PARAMS), .NAME("trigger")) iv ();

  function real current(input real vdd, input real det, input real gate);
    return iv.value(vdd - gate, vdd - det);
  endfunction
endmodule
