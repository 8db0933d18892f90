// release: POR lags VDD, and a Schmitt with two trips releases the keeper once POR is up
module fc_release_model #(parameter PARAMS = "") (
  output bit released,
  output real por
);
  real tau, trip_rise, trip_fall, loss_offset;
  real delay_high, delay_low, supply_high, supply_low;
  real progress = 0.0;

  initial begin
    tau = fc_params::scalar(PARAMS, "por_tau");
    trip_rise = fc_params::scalar(PARAMS, "trip_rise");
    trip_fall = fc_params::scalar(PARAMS, "trip_fall");
    loss_offset = fc_params::scalar(PARAMS, "loss_offset");
    delay_high = fc_params::scalar(PARAMS, "switch_delay");
    delay_low = fc_params::scalar(PARAMS, "switch_delay_low");
    supply_high = fc_params::scalar(PARAMS, "switch_supply");
    supply_low = fc_params::scalar(PARAMS, "switch_supply_low");
    released = 0;
    por = 0.0;
  end

  task automatic advance(input real vdd, input real dt);
    por = por + (vdd - por) * (1.0 - $exp(-dt / tau));

    // collapse detector empties POR once it stands above the supply by its offset
    if (por > vdd + loss_offset) por = vdd + loss_offset;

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
