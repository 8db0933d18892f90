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
     - function_typ; powerup_fast_release and its fault driver_clear_disabled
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

Review of the drawn core and of the plan for powered states
------------------------------------------------------------

The clamp with its array, trigger and gate driver drawn was cloned, run and read, and
the plan for powered states and for the whole macro was read against it before work on
them. The cases below were simulated on the extracted core or worked by hand from the
recorded runs.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - On a machine where matplotlib was never installed by hand, a clean clone stops
       in the script tests.
     - high
     - .ci/run installs every Python package that scripts/ and tests/ import, pinned,
       into a virtual environment that it puts first on PATH.
     - a clean clone run of .ci/run with a Python that has only what .ci/run installs
   * - The main function rows left the gate, because the function sequence also counted
       its zap on a sleeping rail, the case of an out-of-reach row.
     - high
     - function.errors counts the locked sequence and the powered stress with the
       clear. The sleeping-rail zap and the wake after it print their figures and are
       judged by rows of their own.
     - function_typ, function; function_floating_peak, function_sleep_rail,
       function_sleep_keeper, function_wake_gate, function_wake
   * - Before the release RELB and KB follow VDD, so the pull-down stack is fully on
       and the macro carries 0.28 A of a 1.26 A zap. After it, the coupling from RELB to
       VDD turns the stack on again with each step.
     - high
     - One pull-down on PD, a NOR of KBN and HOLD. A 30 ns edge sense fills HOLD on every
       fast edge and holds the pull-down off for about a microsecond, in every state.
       No pull-down gate follows VDD through a capacitor.
     - hbm_powering_early, vftlp_powering_peak; the powered_edge deck (make blocks,
       Block figures) in three states
   * - The powered benches took the zap in their own supply, so they could not see a
       weak clamp.
     - high
     - hbm_floating, hbm_powering and vftlp_powered feed the rail from a supply that can
       only source, through 5 nH, with 1 nF on the rail, and judge the first 200 ns
       apart from the late climb. hbm_powered keeps its stiff supply.
     - hbm_floating_early, hbm_powering_early, vftlp_powered_peak, vftlp_powering_peak;
       hbm_floating_peak and hbm_floating_recovery for the climb
   * - Sub-nanosecond edges and a second zap soon after a first lost 0.2 to 0.45 V of
       margin, most of it on the narrower trigger.
     - medium
     - Trigger back at 48/0.13 um with 2 pF to VDD. A VF-TLP rise sweep and a row at
       100 ps.
     - vftlp_fast_peak; the VF-TLP rise sweep (make sweeps)
   * - The cut resistance of every corner was the typical one, and the pins and feeds of
       the array's rails were optimistic.
     - medium
     - The top level takes the maximum cut resistance at every corner but tt (corner
       parameter wire). The pin, band and ring repairs belong to the drawing of the
       whole macro.
     - hbm_peak and tlp_mean at ss_hot with wire = 1; the layout repairs are open in the
       pending list
   * - The model empties POR on any dip of the rail, where the transistors drain it
       slowly.
     - medium
     - POR falls no faster than the collapse detector drains it, and the model bench
       compares model and transistors on a short dip.
     - the model bench (fatfet-clamp model, section Agreement)
   * - The HBM network delivers 1.22 A into 1 Ohm, the low end of what testers deliver.
     - low
     - The datasheet quotes the network's current beside each HBM peak and gives the
       2 ns network's figure.
     - fatfet-clamp datasheet
   * - A supply that cannot sink turns every powered zap into a floating one, so one
       peak mixes the turn-on with the late climb.
     - medium
     - Powered benches judge the first 200 ns apart from the late climb.
     - the early rows above; hbm_powered for the stiff supply
   * - A level sensor for the floating rail must trip between 1.45 V at ff_hot and
       1.9 V at ss_cold, narrower than any threshold reference spreads.
     - medium
     - A temperature-compensated reference was studied at block level.
     - the record of the fourth floating-rail attempt
   * - A zap at 12 us is already after the release at ss_hot.
     - medium
     - The powering moment comes 1 us after a 2 us ramp, and the bench counts an error
       if RELB is not high just before the zap.
     - hbm_powering_unreleased, vftlp_powering_unreleased
   * - Without a pull-down on fast edges the specification's disturbance before the
       release would set the keeper and hold the rail for microseconds.
     - high
     - The keeper's set path is armed only while DET is below an NMOS threshold, and an
       inverter on KB holds a set latch once DET has recovered.
     - dist_pos_powering_rail, dist_pos_powering_current, dist_pos_powering_kb and the
       same for dist_neg; function_hold for the hold without the arm
   * - The assembly's LVS netlist and the faults of blocks that are drawn later.
     - medium
     - The LVS netlist shorts the wire resistors, and each circuit fault patches the
       block's layout script too.
     - open in the pending list until the whole macro is drawn

Review of the edge-sensed driver
--------------------------------

The clamp with the pull-down on PD, the edge sense on HOLD and the keeper armed only while
DET is low was cloned and run with decks outside the project on the extracted array,
trigger and driver, with the detector and release as schematics.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - HOLD keeps its charge once an unpowered zap has collapsed the rail, because both
       of its drains need the supply. A 2 us ramp closed 3 us after the zap finds the
       pull-down off and draws 24 mA at ff_hot.
     - high
     - M21 empties HOLD whenever the keeper's set path is armed, which is during an
       unpowered event and at the start of every ramp. A resistor that needs no supply
       was tried and dropped, because one fast enough to empty HOLD within 3 us also
       cut the hold after a powered zap short (Design failures, Edge hold kept its
       charge on a collapsed rail).
     - zap_then_ramp_peak and zap_then_ramp_late (ramp through 1 Ohm, switched in 3 and
       10 us after the zap) and zap_then_ramp_header (through a switch that only
       sources) at every corner
   * - A zap early in a power-up ramp, while the set path is armed, sets the keeper, and
       only the release clears it, so the clamp holds the supply for 8.5 to 10 us.
     - high
     - A timer on the keeper (R3 to R22, C4, M22 to M24) clears it 2.1 to 4.6 us after
       it sets, longer than the 1.6 us unpowered stress and short of the release; the
       margin at ss_hot is open (keeper_latch_time). The clear PMOS
       on RELB stays, and is tested on the driver alone, because the timer now clears
       every keeper set by a fast power-up before the release does.
     - zap_in_ramp_early, zap_in_ramp_mid and zap_in_ramp_peak; powerup_fast_release;
       function_hold for the lower bound; driver_clear and its fault
       driver_clear_disabled; model_latch for the model
   * - A supply step of 0.5 V in 2 ns on the released rail fires the clamp at ff_hot
       (0.3 A for 0.77 us), while 0.3 V leaves it off. The datasheet gave no limit.
     - medium
     - A limit of use, not a fault. The largest step that leaves the clamp off is swept
       at every corner for the datasheet.
     - supply_step_0v3; the supply-step sweep of make sweeps, whose largest quiet step
       at each corner stands in fatfet-clamp design, section Supply steps
   * - hbm_powering_early keeps only 10 mV of margin at ss_cold, and 16 fixed-seed
       mismatch samples reach 2.390 to 2.405 V against 2.4 V.
     - medium
     - The kick (C5, M25, R23) turns the pull-down off within the first volt of a fast
       edge. The row now reads at most 2.32 V over the corners, and 16 fixed-seed
       mismatch samples at ss_cold 2.294 to 2.306 V (fatfet-clamp design, section
       Results). The 0.1 V of margin aimed at is not reached.
     - hbm_powering_early and vftlp_powered_peak at every corner; the mismatch samples
       were run outside CI
