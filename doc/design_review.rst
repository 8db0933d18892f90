Design review
=============

The plan of the clamp was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below is a failing case they worked by hand
from the process specification and the kit's corner files. The plan was changed for
every finding, and no limit of the specification was changed. A second reading of the
plan added the model case at the end of the table.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The 2.4 mm array leaks an estimated 70 to 300 uA at ff_hot and 1.32 V, above the
       100 uA settle limits of the power-up and disturbance rows.
     - high
     - Off-current budget of 50 uA for the array at ff_hot. The unit is sized from a DC
       run of one 60 um device over L at ss_hot and ff_hot.
     - powerup_settle, disturb_pos_current and disturb_neg_current at ff_hot; the unit_dc
       bench (BigFET array sizing, Unit figures)
   * - At ff_hot the trigger leaks 1 to 3 uA with the detector lag of a 10 us ramp. Below
       the pull-down threshold nothing sinks it, GATE follows VDD, the keeper sets and the
       array draws tens of mA until the release fires.
     - high
     - A 30 kOhm bleed from GATE to VSS, which needs no threshold. ff_hot carries wcs
       passives, the longest detector lag.
     - powerup_peak at ff_hot and on 16 mismatch samples; function at ff_hot
   * - The function sequence could not fail. The grounded supply held VDD near 1 V, the
       stress source loaded the rail afterwards, and a 100 ns stress ended before the
       detector recovered, so the keeper was never needed.
     - high
     - Bench switches on both sources, a 1.6 us stress that outlasts the detector, and
       checks of GATE and KB at 1.5 us, of RELB during the stress and of the idle state
       at 40 us.
     - function_typ, function
   * - The detector and release times were measured by no bench. A 50 ns detector or a
       1 us release passed every row.
     - medium
     - Detector bench with its own row. The release is bounded below by the function
       stress, in which it must not act, and above by the checks at 40 us.
     - detector_tau; function; faults detector_rppd_2meg and release_rhigh_200k
   * - Faults planted in blocks that get drawn stop moving any figure once the benches
       simulate the extraction.
     - medium
     - Circuit faults sit in the two blocks that stay schematic. A fault in a drawn block
       patches its layout script too.
     - faults detector_rppd_2meg and release_rhigh_200k
   * - With the unit as a cell inside the array, the array's straps and gate bus would be
       in no simulated netlist.
     - medium
     - fc_bigfet_array is the leaf cell with its devices repeated in the schematic. The
       unit exists only as a layout subcell.
     - hbm_peak on the extracted array; LVS and extraction of fc_bigfet_array
   * - The rail estimate left out the temperature coefficient and the via stacks. Both
       rails drop 90 mV at 1.33 A and 125 C, not 70 mV, and the via cuts add about
       40 mOhm more.
     - medium
     - 30 mOhm a rail at 25 C with 3500 ppm/K, recomputed from the drawn squares and
       cut counts as 35 and 37 mOhm (fatfet-clamp layout, Strap and rail resistance). The
       BigFET is held to 2.25 V at 1.33 A.
     - hbm_peak and tlp_mean at ss_hot
   * - At ss_cold the release is slowest and a minimum-length Schmitt draws about 100 uA
       of crowbar current inside the power-up settle window.
     - medium
     - fc_release is held to 10 uA at any POR voltage, with stacks of L 1 um or more.
     - powerup_settle at ss_cold; the release_current deck (make blocks, Block figures)
   * - The model's GATE has no feedback PMOS. After the 1.6 us stress the bleed empties
       the modelled GATE and the rail climbs, or, read as a held state, the keeper clears
       only at the release, so a wake after an ESD event and sleep shows the BigFET on.
       The HBM agreement row cannot see either, because the peak comes before the keeper
       matters.
     - high
     - The model must carry the feedback PMOS on GATE and clear the keeper below its
       drop-out voltage, and be compared with the transistors through the function
       sequence on GATE and port current.
     - the bench model through the function sequence (rows model_function_gate,
       model_function_current, model_function_letgo and model_function_states), a 0.2 us
       wake that sets the keeper (model_wake_held, model_wake_current) and the
       power-gating testbench (model_testbench); fatfet-clamp model, section Agreement

Review of the first clamp
-------------------------

The first whole clamp was read and rerun at every corner before its core was drawn.
The cases below were simulated on its schematic netlists with its own benches or short
variants of them. The last two rows were found afterwards, in runs of the repaired
clamp through a sleep and a wake of its rail.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A 7 us power-up ramp at ff_hot sets the keeper (434 mA until the release clears
       it), and a 1 us ramp does at the other corners. DET lags by tau times dV/dt, and
       the trigger's subthreshold current at that lag outruns the bleed.
     - high
     - Trigger 24/0.18 um, keeper skewed so that it sets only with GATE near VDD, and an
       NMOS stack gated by RELB and KB that sinks the lag current until the release.
     - powerup_2us at every corner; the ramp map (make ramps, Power-up ramp map)
   * - The function bench drains the rail through its own stress source, so vdd_letgo
       reads charge flowing back from the detector and release capacitors.
     - medium
     - The stress switch opens with the source high, 1 nF of decoupling is on VDD, and
       the let-go voltage is read where GATE falls through 0.3 V.
     - function_typ, function
   * - The block figures of the design description come from decks that are not in the
       project.
     - low
     - The decks are in benches/blocks/ and `make blocks` regenerates the table.
     - make blocks (Block figures)
   * - The clear PMOS is never exercised. With its gate on VDD every bench still passes,
       and a 2 kV zap on a rail fed through 1 Ohm and 5 nH leaves the clamp latched.
     - high
     - The function bench adds a 1 A stress on the powered rail, and a sleep, a 2 kV zap
       and a wake of the rail on its decoupling, with checks of GATE and clamp current
       afterwards.
     - function_typ; fault driver_clear_disabled
   * - Zaps on a powered rail. Through 1 Ohm and 5 nH the peak is 2.1 to 2.3 V. On a rail
       floating on 1 nF the clamp lets go while the discharge flows, and the rail stays
       at 2.0 to 2.74 V 5 us later.
     - high
     - hbm_powered and hbm_floating benches with rows of the project's own. 1 pF from
       VDD to GATE lifts GATE in the first nanosecond. Three powered paths were tried
       for the floating rail and dropped (Design failures, Powered path against wake
       and supply recovery).
     - hbm_powered_peak (met); hbm_floating_peak, hbm_floating_recovery and the
       sleeping-rail zap of the function bench (open, pending list)
   * - An unpowered negative zap drives much of its current through the array's drain
       junctions into the substrate, which simulation does not resolve.
     - medium
     - VSS taps in every array unit and a ptap ring round the array, an n-well ring
       between the array and the other blocks, and the trigger PMOS in its own ring.
     - DRC and LVS of fc_bigfet_array and fc_trigger; the negative sweep waits for the
       datasheet (pending list)
   * - The collapse detector, referenced to DET, misses a rail that decays over
       microseconds. POR keeps 0.8 V through a 3 us sleep, and the next wake starts
       with the release read as done.
     - medium
     - The collapse detector is referenced to POR itself.
     - sleep_wake bench (outside CI, fatfet-clamp design, Sleep and wake)
   * - A powered path with a slow rail memory conducts whenever the supply comes back
       within a few microseconds: up to 410 mA through a 2 us wake at ff_hot after a
       partial sag.
     - high
     - The path was removed.
     - sleep_wake bench (outside CI, fatfet-clamp design, Sleep and wake)
