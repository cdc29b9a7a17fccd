Design review
=============

The plan was reviewed before design work, and a second review of the plan added three cases.
Both reviews worked by reading, so every case below was first an estimate. The table gives
each failing case, its severity, the fix that is in the design, and the row or test that now
covers it. Rows are those of ``signoff/lias.toml`` and its included limits, run on the
schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Wake-up at the slow corner with 1 mA. A tail small enough for light-load stability
       slews the gate at about 0.4 V/us, and the steps add to 5.5 to 6.4 us.
     - Blocks wakeup
     - A slew boost of at least 40 uA at typical sinks the gate while FB is well below VREF,
       and is off in regulation. A steering pair compares VOUT with VREF and tapers the boost
       away as VOUT nears 1.18 V, so the ramp slows before the loop takes over.
     - Rows wakeup, boost_current_typical and boost_current_slow (amplifier bench)
   * - 2
     - An adaptive tail from a pass-device replica starves the folding branches above about
       1.3 mA at the slow corner.
     - Blocks output and phase_margin at 2 mA
     - No adaptive tail. The boost covers wake-up and large load steps.
     - Rows output, phase_margin and quiescent at 0.1 and 2 mA
   * - 3
     - Offset of a low-gm input pair, where the folded-cascode loads dominate.
     - Blocks output_mismatch
     - Each device group has its own line in ``lias/budget.py`` with its gm ratio. The
       folding pfets are still over their 6 mV line (8.5 mV), inside the 50 mV sum.
     - Row output_mismatch (180 runs) and the error budget script
   * - 4
     - Divider units 0.35 um wide give a ratio error of 5.4 mV against a 3 mV line.
     - Costs margin
     - Units are 1 um wide and the head term is in the budget (1.7 mV).
     - Row output_mismatch and the error budget script
   * - 5
     - refstart as a plain deck starts the reference at the dose corner with healthy pfets.
     - Verification gap
     - refstart and dose are command benches through ``lias.dose``, which prints the altered
       count and fails on a shortfall. Its known-answer test runs one pfet at ss.
     - Row reference_startup at the dose corner, ``tests/test_dose.py``
   * - 6
     - Supply ramp with EN tied high lets VOUT follow VIN through the unbiased gate.
     - Costs margin
     - The gate is held at VIN until the amplifier's own bias is present.
     - Row vout_peak_supply_ramp (refstart bench)
   * - 7
     - A planned 120 mV undershoot crosses the 1.09 V falling threshold of PG.
     - Breaks power good
     - PG has a falling-edge deglitch near 5 us built from transistors.
     - Row pg_through_loadstep (loadstep bench)
   * - 8
     - Input pair headroom at the slow corner leaves the tail node near 0.1 V.
     - Costs margin
     - The pair runs in weak inversion (gm/ID near 25), and the bench prints the tail node.
     - Row tail_headroom_slow (amplifier bench)
   * - 9
     - A linear model reads too little undershoot, because the amplifier slews.
     - Verification gap
     - The model will saturate at the measured slew current, with the boost.
     - Pending, with the model
   * - 10
     - Shutdown leakage of a pass device sized for the dose corner was not known.
     - Open
     - The shutdown bench was run at the fast corner, 85 C and 1.95 V before the pass length
       was fixed. L = 0.18 um gives about 8 nA per 100 um there.
     - Row shutdown

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Under mismatch the static FB error reaches the boost threshold, so the boost conducts
       in regulation and its gm spoils the phase margin.
     - Blocks phase_margin under mismatch
     - The boost detector watches the amplifier's own left branch, which the loop balances,
       so the static output error does not move its thresholds. They sit 0.25 uA either
       side of the branch's balance current.
     - Rows boost_settled and lift_settled, on the 180 runs of output_mismatch
   * - 2
     - A PG output stuck high passes every row, since pg_min only reads a high PG.
     - Breaks power good
     - Rows now hold PG low before VOUT reaches 1.1 V, and place its rising and falling
       thresholds.
     - Rows pg_low_at_wakeup, pg_rising_threshold and pg_falling_threshold (power_good bench)
   * - 3
     - Wake-up at 0.1 mA overshoots to about 1.4 V, because only the small tail can raise the
       gate once the boost releases.
     - Costs margin, with PG already high
     - Still open. The steering taper brings the peak to 1.31 V at typical and 1.22 V at the
       slow corner, but 1.42 V at the fast corner. Three attempts are recorded in the design
       failure notes, and the rows stand in the pending list.
     - Rows vout_peak_wakeup_light (wakeup bench) and vout_peak_supply_ramp, both pending
