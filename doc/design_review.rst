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
     - hbm_peak after layout; LVS and extraction of fc_bigfet_array (not built yet)
   * - The rail estimate left out the temperature coefficient and the via stacks. Both
       rails drop 90 mV at 1.33 A and 125 C, not 70 mV, and the via cuts add about
       40 mOhm more.
     - medium
     - 30 mOhm a rail at 25 C with 3500 ppm/K, to be recomputed from the drawn squares
       and cut counts. The BigFET is held to 2.25 V at 1.33 A.
     - hbm_peak and tlp_mean at ss_hot
   * - At ss_cold the release is slowest and a minimum-length Schmitt draws about 100 uA
       of crowbar current inside the power-up settle window.
     - medium
     - fc_release is held to 10 uA at any POR voltage, with stacks of L 1 um or more.
     - powerup_settle at ss_cold; the fc_release supply-current run (design description,
       Block figures from design runs)
   * - The model's GATE has no feedback PMOS. After the 1.6 us stress the bleed empties
       the modelled GATE and the rail climbs, or, read as a held state, the keeper clears
       only at the release, so a wake after an ESD event and sleep shows the BigFET on.
       The HBM agreement row cannot see either, because the peak comes before the keeper
       matters.
     - high
     - The model must carry the feedback PMOS on GATE and clear the keeper below its
       drop-out voltage, and be compared with the transistors through the function
       sequence on GATE and port current.
     - not built yet; listed under the model in the pending list
