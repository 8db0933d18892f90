// release: POR lags VDD, the collapse detector drains it, and a Schmitt with two trips releases the keeper
module fc_release_model #(parameter PARAMS = "") (
  output bit released,
  output real por
);
  fc_table #(.PARAMS(PARAMS), .NAME("collapse")) collapse ();

  real tau, resistance, capacitance, trip_rise, trip_fall;
  real delay_high, delay_low, supply_high, supply_low;
  real progress = 0.0;

  initial begin
    tau = fc_params::scalar(PARAMS, "por_tau");
    resistance = fc_params::scalar(PARAMS, "por_r");
    trip_rise = fc_params::scalar(PARAMS, "trip_rise");
    trip_fall = fc_params::scalar(PARAMS, "trip_fall");
    delay_high = fc_params::scalar(PARAMS, "switch_delay");
    delay_low = fc_params::scalar(PARAMS, "switch_delay_low");
    supply_high = fc_params::scalar(PARAMS, "switch_supply");
    supply_low = fc_params::scalar(PARAMS, "switch_supply_low");
    capacitance = tau / resistance;
    released = 0;
    por = 0.0;
  end

  task automatic advance(input real vdd, input real dt);
    // the collapse detector conducts once POR stands above VDD by about a threshold, and then drains
    // POR only as fast as its NMOS can, so a short dip of the rail leaves most of the charge
    por = por + (vdd - por) * (1.0 - $exp(-dt / tau)) - dt * collapse.value(vdd, por) / capacitance;

    // trips scale with the supply, as fitted at the corner's own supply; the output turns only after POR
    // has stood past the trip for the switching delay, which grows exponentially as the supply falls, so a
    // rail collapsing under an event does not release the keeper before its let-go voltage
    if (vdd > 0.0 && (released ? por < trip_fall * vdd : por > trip_rise * vdd)) begin
      progress = progress + dt / switch_delay(vdd);
      if (progress >= 1.0) begin
        released = !released;
        progress = 0.0;
      end
    end
    else
      progress = 0.0;
  endtask

  function automatic real switch_delay(input real vdd);
    return delay_high * $pow(delay_low / delay_high, (supply_high - vdd) / (supply_high - supply_low));
  endfunction
endmodule
