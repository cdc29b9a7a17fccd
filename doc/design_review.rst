Design review
=============

The plan was reviewed before design work, and a second review of the plan added three cases.
The first cut was then reviewed again, netlist by netlist and with its benches rerun, which
added findings 11 to 18. The plan of the second amplifier, which follows its load, and of the
0.9 V range was reviewed by reading and hand analysis before it was designed, which added
findings 19 to 23. The plan of
the output sink was reviewed the same way, which added findings 25 to 27, and finding 28 came
from a rerun of the signing run's worst light-load sample. Every case below was first an
estimate or a single run. The table gives
each failing case, its severity, the fix that is in the design, and the row or test that now
covers it. Rows are those of ``signoff/lias.toml`` and its included limits, and of the drawn
blocks' configurations, run with the reference, amplifier and divider extracted.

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
     - A slew boost sinks the gate while FB is below VREF and is off in regulation. In the
       second amplifier it is two comparators of FB against VREF, sized from the bias and
       tapered, see finding 21.
     - Rows wakeup, wakeup_light and wakeup_heavy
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
     - The gate is held at VIN until the amplifier's own bias is present. This does not close
       the case, and slower ramps fail too, through the divider's FB switch.
     - Row vout_peak_supply_ramp (refstart bench), pending. No bench ramps VIN more slowly.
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
     - The Verilog-A model saturates its transconductance at the measured slew currents and
       adds the adaptive bias, the two boost stages with their delay and the clamp, all fitted
       at the corner from the transistors' own amplifier and pass device decks.
     - Row model_agreement (model bench), and amplifier_unity on the same fit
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
     - In the second amplifier the boost's comparators compare FB with VREF and start some
       20 to 40 mV below it, beyond the loop's own static error under mismatch. The lift is
       gone, and the clamp conducts only below the pass current's floor.
     - Rows boost_settled and clamp_settled, on the 180 runs of output_mismatch
   * - 2
     - A PG output stuck high passes every row, since pg_min only reads a high PG.
     - Breaks power good
     - Rows now hold PG low before VOUT reaches 1.1 V, and place its rising and falling
       thresholds.
     - Rows pg_low_at_wakeup (wakeup bench), pg_rising_threshold and pg_falling_threshold
       (power_good bench)
   * - 3
     - Wake-up at 0.1 mA overshoots to about 1.4 V, because only the small tail can raise the
       gate once the boost releases.
     - Costs margin, with PG already high
     - The second amplifier tapers its boost and clamps the gate at a floor, which brings the
       peak to 1.3005 V at the fast corner with the drawn blocks extracted. The rows stand in
       the pending list, with the attempts in the design failure notes.
     - Rows vout_peak_wakeup_light (wakeup bench), vout_peak_wakeup_light_fast_temperature
       (peak bench) and vout_peak_supply_ramp, pending

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The divider's and the reference's res_high_po units were 1 um wide, which is not a width
       that the kit draws or characterises.
     - Blocks layout
     - Units are 1.41 um wide, with lengths of 51.22 um (divider) and 45.5 um (reference). The
       budget's divider line is 1.19 mV at that width.
     - LVS of the drawn divider and reference, ``lias/budget.py``, rows output_mismatch and
       divider_ratio (30 samples at each corner)
   * - 12
     - The CI corners pair cold with low supply and hot with high supply, and the slow process at
       85 C gives a larger undershoot than any of them.
     - Verification gap
     - ``make crossings`` runs the crossings and writes ``doc/crossings.rst``. Cases worse than
       the CI corners became rows at the slow corner and 85 C or the fast corner and 1.7 V. The
       passives crossings cannot become rows, because the corner file is locked, and are
       recorded there.
     - Rows undershoot_slow_hot, undershoot_fast_low_supply, boost_settled_slow_hot and
       wakeup_slow_hot, and the crossings record
   * - 13
     - The light-load wake-up peak is over 1.3 V at the fast corner.
     - Costs margin
     - The second amplifier tapers its boost by FB against VREF and clamps the gate at a floor
       of the pass current, so the gate no longer travels to VIN after the peak. An output sink
       with a proportional gate lift now takes the excess at the output, see findings 25 to 28.
       The supply ramp's peak and one light-load sample of 60 at the fast corner are still over
       1.3 V, see the design failure notes.
     - Rows vout_peak_wakeup_light and vout_low_after_wakeup_light;
       vout_peak_wakeup_light_fast_temperature and vout_peak_supply_ramp, pending
   * - 14
     - ``lias/kit.py`` repeated the corner table by hand.
     - Maintenance
     - ``lias/kit.py`` reads ``signoff/corners.toml``.
     - ``tests/test_kit.py``
   * - 15
     - ``make check`` went straight to signoff, so a stale or missing GDS would be signed off or
       fail late.
     - Verification gap
     - ``make check`` builds the GDS of every drawn block with ``make layout`` before signoff.
     - ``.ci/run`` on a clean clone
   * - 16
     - Wake-up at the slow corner spreads under mismatch toward 5 us, which no CI row saw. The m
       copies of the boost mirrors took one mismatch draw each.
     - Blocks wakeup in production
     - Every ratioed copy is a separate instance. The cause of the spread was the boost's size,
       set by short devices' thresholds, which moved the hand-over point. The large stage is now
       degenerated by matched resistors, see finding 26.
     - Row wakeup_mismatch (30 samples at the slow corner)
   * - 17
     - Power-good thresholds under mismatch came within 6 mV of their rows' edges.
     - Costs margin
     - The comparator's pair and loads have four times the area.
     - Rows pg_rising_threshold_mismatch and pg_falling_threshold_mismatch (30 samples at tt)
   * - 18
     - The measurement code's settling time, phase margin and worst-case pick are tested but no
       signed figure uses them.
     - Verification gap
     - The wakeup and loop benches write raw files, and ``lias/post.py`` takes t_wake_us and
       pm_deg from ``lias/measure.py``. The model bench takes both undershoots the same way,
       and the datasheet picks each worst corner with ``measure.worst``.
     - Rows wakeup, wakeup_mismatch, phase_margin and model_agreement, through the tests of
       ``tests/test_measure.py`` and ``tests/test_post.py``

Review of the second amplifier
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - A gate clamp at the pass device's threshold would leave it carrying 70 to 110 uA, more
       than the 0.1 mA load and the divider take, so VOUT would climb at light load.
     - Blocks output at 0.1 mA
     - A replica of four pass-device fingers compares the pass current with a floor set by a
       quarter of the bias, about 2 uA at typical and 4 uA at the fast corner. A switched mirror
       sinks the gate only while the pass current is below the floor, so the clamp takes
       nanoamperes from the gate in regulation.
     - Rows clamp_floor (amplifier bench at tt, slow and fast), clamp_floor_mismatch (30 samples
       at the fast corner), clamp_floor_dose (dose bench), clamp_settled (the mismatch runs of
       the regulation bench) and output_after_release (fast corner, 50 us after a 2 to 0.1 mA
       step)
   * - 20
     - A reference for power good in the 0.9 V range from a stack of long-channel devices would
       carry femtoamperes, less than its own wells leak at 85 C, while simulation would show the
       ideal ratio.
     - Blocks the 0.9 V power-good rows in silicon
     - A two-stage follower whose only input is a gate on VREF drives sixteen res_high_po units
       of 37.5 kOhm, about 1.5 uA, tapped at 15 of 16. It is on only while EN and VSEL are high
       and adds about 2 uA there. Its output pfets are cut at their source and their gate held at
       VSS while it is off, and its inner nodes are held at a rail. nfet_01v8_lvt switches give the comparator VREF or the tap.
     - Rows pg_rising_threshold_0v9 and pg_falling_threshold_0v9 at tt, slow and fast, with
       VREF stepped from 0 to 0.9 V after the start of the run, and their 30-sample rows at tt;
       the table of high-impedance nodes below
   * - 21
     - A boost that ramps VOUT at several volts a microsecond up to the hand-over leaves the
       pass device carrying milliamperes when the loop takes over, so the light-load output
       peaks well over 1.3 V.
     - Keeps the peak rows pending
     - Two comparators of FB against VREF set the boost. A degenerated pair tapers the large
       stage away over about 150 mV, ending near 150 mV below VREF, and a small stage of a
       tenth carries the ramp on until about 25 mV below. Both stages take their size from the
       bias.
     - Rows vout_peak_wakeup_light, vout_peak_wakeup_light_fast_temperature (fast process at
       -40 and 85 C, 30 samples) and vout_low_after_wakeup_light, and in the 0.9 V range
       vout_peak_wakeup_light_0v9 and the range-change rows range_raise, range_lower and
       range_change_peak (range_change bench at tt, slow and fast)
   * - 22
     - Wake-up at the slow corner with the bias-ready path and gate travel of the first
       amplifier would leave little margin at 0.1 mA under mismatch.
     - Costs margin
     - The boost's comparators are biased from a small mirror that settles within tens of
       nanoseconds of the bias, so the gate moves about 0.3 us after EN at typical where it
       took about 0.9 us. The clamp also sinks the gate from VIN until the pass device conducts.
     - Rows wakeup_light, wakeup_heavy, wakeup_mismatch and wakeup_light_mismatch (30 samples
       at the slow corner)
   * - 23
     - An adaptive share of the tail at 0.1 mA would raise crossover toward the light-load output
       pole at 85 C.
     - Costs margin on phase_margin
     - 0.5 uA is subtracted from the sense current before it is mirrored, so the tail stays at
       its fixed 1 uA below about 0.15 mA. A quarter of the excess enters the tail. The fixed
       tail is four units, and in the 0.9 V range a switch takes one out, so the crossover stays
       where it is in the 1.2 V range. Without the switch the 0.9 V range had 49.9 degrees at
       the fast corner and 0.1 mA, and with it 54.1 degrees (loop bench, schematic).
     - Rows phase_margin (0.1 and 2 mA), phase_margin_middle (0.5 and 1 mA) and
       phase_margin_slow_hot (slow process at 85 C and 1.7 V), the same three with _0v9 in the
       0.9 V range, and the bias loop record in doc/records.rst

ngspice simulates the drain and source junctions with the kit's own junction parameters, which
leak 17 to 200 times more than the n-well figures on reverse-biased junctions at 85 C, so the
currents below already include that leakage. It models no n-well diode, and every pfet's n-well in
LIAS is tied to VIN, so that leakage reaches no signal net.

.. begin leakage

The table gives every net with a junction that carries less than 1 uA in either range, the worst
first, with the largest channel current on it and its junction leakage at 85 C. The leakage comes
from the ad, as, pd and ps of the devices on the net and the n-wells of pfets whose body it is,
with the n-well diode figures of the Tool and kit notes (Leakage that simulation hides). The ratio
must be at least 100. A net that falls short of it but is held through a closed switch or a
resistor, such as FB, gives instead the resistance that holds it and the error that its leakage
makes across it, which must stay under 0.3 mV. A net whose devices are meant to be off in a range,
such as a boost diode in regulation, is marked off and is not held to the ratio, because its
leakage only holds those devices further off. The table was written by ``python3 -m lias.leakage``
from a schematic run at the fast corner (85 C, 1.95 V), enabled at 0.1 mA and settled for 4 ms in
each range.

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 16 12 16 12

   * - Cell
     - Net
     - Leakage at 85 C
     - Current, 1.2 V range
     - Ratio, 1.2 V range
     - Current, 0.9 V range
     - Ratio, 0.9 V range
   * - lias_amplifier
     - BOOSTLARGE
     - 98 fA
     - 1.4 pA
     - 14, off
     - 1.4 pA
     - 14, off
   * - lias_amplifier
     - BOOSTSMALL
     - 51 fA
     - 2.4 pA
     - 46, off
     - 2.4 pA
     - 46, off
   * - lias_amplifier
     - CLAMP
     - 37 fA
     - 3.4 pA
     - 91, off
     - 3.3 pA
     - 91, off
   * - lias_power_good
     - FOLLOWTAIL
     - 270 fA
     - 28 pA
     - 104
     - 340 nA
     - 1.3 M
   * - lias_amplifier
     - ADAPT
     - 130 fA
     - 21 pA
     - 163
     - 14 pA
     - 109
   * - lias_power_good
     - FOLLOWMIRROR
     - 190 fA
     - 28 pA
     - 145
     - 340 nA
     - 1.8 M
   * - lias_reference
     - SENSE
     - 85 fA
     - 13 pA
     - 150
     - 13 pA
     - 150
   * - lias_amplifier
     - TAILSWITCHED
     - 37 fA
     - 360 nA
     - 9.7 M
     - 8.4 pA
     - 225
   * - lias_amplifier
     - HOLDB
     - 28 fA
     - 8.8 pA
     - 311
     - 8.8 pA
     - 311
   * - lias_power_good
     - FOLLOWOFF
     - 30 fA
     - 13 pA
     - 434
     - 3.6 nA
     - 120 k
   * - lias_power_good
     - FOLLOWNAND
     - 20 fA
     - 13 pA
     - 652
     - held by 850 Ohm
     - 17 pV error
   * - lias_amplifier
     - RANGEHIGH
     - 20 fA
     - 13 pA
     - 652
     - 3.6 nA
     - 180 k
   * - lias_divider
     - RANGEHIGH
     - 20 fA
     - 13 pA
     - 652
     - 3.6 nA
     - 180 k
   * - lias_divider
     - RANGELOW
     - 20 fA
     - 3.6 nA
     - 180 k
     - 13 pA
     - 652
   * - lias_power_good
     - FOLLOWON
     - 20 fA
     - 3.6 nA
     - 180 k
     - 13 pA
     - 652
   * - lias_reference
     - HOLD1
     - 20 fA
     - 13 pA
     - 652
     - 13 pA
     - 652
   * - lias_reference
     - ENA
     - 20 fA
     - 13 pA
     - 652
     - 13 pA
     - 652
   * - lias_amplifier
     - LIFTSINK
     - 54 fA
     - 44 pA
     - 821
     - 44 pA
     - 821
   * - lias_amplifier
     - BOOSTSOURCE
     - 290 fA
     - 540 pA
     - 1.8 k
     - 550 pA
     - 1.9 k
   * - lias_power_good
     - REFERENCE
     - 37 fA
     - 120 pA
     - 3.4 k
     - held by 32 kOhm
     - 1.2 nV error
   * - lias_power_good
     - TAP
     - 18 fA
     - 140 pA
     - 7.5 k
     - 1.7 uA
     - 92 M
   * - lias_reference
     - KICK
     - 30 fA
     - 2.7 nA
     - 90 k
     - 2.7 nA
     - 90 k
   * - lias_power_good
     - CHARGE
     - 130 fA
     - 14 nA
     - 110 k
     - 14 nA
     - 110 k
   * - lias_reference
     - KN
     - 20 fA
     - 2.7 nA
     - 140 k
     - 2.7 nA
     - 140 k
   * - lias_power_good
     - DISABLE
     - 20 fA
     - 3.6 nA
     - 180 k
     - 3.6 nA
     - 180 k
   * - lias_reference
     - ENB
     - 20 fA
     - 3.6 nA
     - 180 k
     - 3.6 nA
     - 180 k
   * - lias_power_good
     - BAD
     - 20 fA
     - 3.8 nA
     - 190 k
     - 3.8 nA
     - 190 k
   * - lias_power_good
     - FOLLOWOUT
     - 250 fA
     - held by 520 kOhm
     - 130 nV error
     - 1.7 uA
     - 6.8 M
   * - lias_power_good
     - TIMER
     - 140 fA
     - 81 nA
     - 580 k
     - 81 nA
     - 580 k
   * - lias_amplifier
     - REPLICA
     - 320 fA
     - 280 nA
     - 860 k
     - 280 nA
     - 860 k
   * - lias_amplifier
     - TAIL
     - 360 fA
     - 370 nA
     - 1.0 M
     - 360 nA
     - 1.0 M
   * - lias_reference
     - PG
     - 570 fA
     - 690 nA
     - 1.2 M
     - 690 nA
     - 1.2 M
   * - lias_amplifier
     - SENSE
     - 230 fA
     - 380 nA
     - 1.7 M
     - 320 nA
     - 1.4 M
   * - lias_reference
     - HOLD2
     - 20 fA
     - held by 1.0 MOhm
     - 21 nV error
     - held by 1.0 MOhm
     - 21 nV error
   * - lias_amplifier
     - LIFTMIRROR
     - 260 fA
     - 440 nA
     - 1.7 M
     - 450 nA
     - 1.7 M
   * - lias_reference
     - HOLD3
     - 20 fA
     - held by 890 kOhm
     - 18 nV error
     - held by 890 kOhm
     - 18 nV error
   * - lias_power_good
     - FOLLOWGATE
     - 190 fA
     - held by 1.2 kOhm
     - 240 pV error
     - 340 nA
     - 1.8 M
   * - lias_amplifier
     - SENSESTACK3
     - 150 fA
     - 380 nA
     - 2.5 M
     - 320 nA
     - 2.1 M
   * - lias_amplifier
     - SENSESTACK2
     - 150 fA
     - 380 nA
     - 2.5 M
     - 320 nA
     - 2.1 M
   * - lias_amplifier
     - SENSESTACK1
     - 150 fA
     - 380 nA
     - 2.5 M
     - 320 nA
     - 2.1 M
   * - lias_reference
     - HOLD4
     - 20 fA
     - held by 750 kOhm
     - 15 nV error
     - held by 750 kOhm
     - 15 nV error
   * - lias_power_good
     - FIRST
     - 200 fA
     - 450 nA
     - 2.2 M
     - 450 nA
     - 2.2 M
   * - lias_power_good
     - MIRROR
     - 180 fA
     - 450 nA
     - 2.5 M
     - 450 nA
     - 2.5 M
   * - lias_power_good
     - TAIL
     - 260 fA
     - 680 nA
     - 2.6 M
     - 680 nA
     - 2.6 M
   * - lias_reference
     - HOLD5
     - 20 fA
     - held by 600 kOhm
     - 12 nV error
     - held by 600 kOhm
     - 12 nV error
   * - lias_amplifier
     - SENSESOURCE
     - 96 fA
     - 380 nA
     - 4.0 M
     - 320 nA
     - 3.3 M
   * - lias_reference
     - HOLD6
     - 20 fA
     - held by 450 kOhm
     - 8.8 nV error
     - held by 450 kOhm
     - 8.8 nV error
   * - lias_power_good
     - SECOND
     - 93 fA
     - 400 nA
     - 4.3 M
     - 400 nA
     - 4.3 M
   * - lias_amplifier
     - CLAMPSOURCE
     - 51 fA
     - held by 120 kOhm
     - 6.2 nV error
     - held by 120 kOhm
     - 6.2 nV error
   * - lias_reference
     - HOLD7
     - 20 fA
     - held by 300 kOhm
     - 5.9 nV error
     - held by 300 kOhm
     - 5.9 nV error
   * - lias_amplifier
     - FOLDSMALL
     - 130 fA
     - 700 nA
     - 5.3 M
     - 700 nA
     - 5.3 M
   * - lias_power_good
     - FOLLOWSUPPLY
     - 290 fA
     - held by 1.7 kOhm
     - 490 pV error
     - 1.7 uA
     - 5.8 M
   * - lias_power_good
     - FOLLOWTAILDRAIN
     - 37 fA
     - held by 140 kOhm
     - 5.0 nV error
     - 680 nA
     - 19 M
   * - lias_amplifier
     - LIFTDIODE
     - 61 fA
     - 390 nA
     - 6.4 M
     - 410 nA
     - 6.6 M
   * - lias_power_good
     - UNBIASED
     - 28 fA
     - 200 nA
     - 7.0 M
     - 200 nA
     - 7.0 M
   * - lias_amplifier
     - FLOOR3
     - 37 fA
     - 280 nA
     - 7.7 M
     - 280 nA
     - 7.7 M
   * - lias_amplifier
     - FLOOR2
     - 37 fA
     - 280 nA
     - 7.7 M
     - 280 nA
     - 7.7 M
   * - lias_amplifier
     - FLOOR1
     - 37 fA
     - 280 nA
     - 7.7 M
     - 280 nA
     - 7.7 M
   * - lias_amplifier
     - SINKGATE
     - 520 fA
     - held by 7.4 kOhm
     - 3.9 nV error
     - held by 7.4 kOhm
     - 3.9 nV error
   * - lias_amplifier
     - SUBTRACT1
     - 37 fA
     - 380 nA
     - 11 M
     - 320 nA
     - 8.7 M
   * - lias_amplifier
     - READY
     - 43 fA
     - 400 nA
     - 9.4 M
     - 400 nA
     - 9.4 M
   * - lias_power_good
     - CHARGEBIAS
     - 39 fA
     - 390 nA
     - 9.9 M
     - 390 nA
     - 9.9 M
   * - lias_power_good
     - STACK0
     - 20 fA
     - 200 nA
     - 10 M
     - 200 nA
     - 10 M
   * - lias_power_good
     - STACK1
     - 20 fA
     - 200 nA
     - 10 M
     - 200 nA
     - 10 M
   * - lias_power_good
     - STACK2
     - 20 fA
     - 200 nA
     - 10 M
     - 200 nA
     - 10 M
   * - lias_power_good
     - STACK3
     - 20 fA
     - 200 nA
     - 10 M
     - 200 nA
     - 10 M
   * - lias_reference
     - HOLD8
     - 20 fA
     - held by 150 kOhm
     - 2.9 nV error
     - held by 150 kOhm
     - 2.9 nV error
   * - lias
     - IBPG
     - 61 fA
     - 690 nA
     - 11 M
     - 690 nA
     - 11 M
   * - lias_amplifier
     - BOOSTDIODE
     - 37 fA
     - held by 74 kOhm
     - 2.7 nV error
     - held by 74 kOhm
     - 2.7 nV error
   * - lias_power_good
     - HOLD
     - 20 fA
     - 230 nA
     - 12 M
     - 230 nA
     - 11 M
   * - lias
     - FB
     - 66 fA
     - held by 40 kOhm
     - 2.6 nV error
     - held by 820 Ohm
     - 54 pV error
   * - lias
     - PGS
     - 66 fA
     - held by 34 kOhm
     - 2.2 nV error
     - held by 820 Ohm
     - 54 pV error
   * - lias_amplifier
     - WEAK
     - 20 fA
     - 400 nA
     - 20 M
     - 400 nA
     - 20 M
   * - lias_power_good
     - EXPIRED
     - 20 fA
     - held by 10 kOhm
     - 200 pV error
     - held by 10 kOhm
     - 200 pV error

.. end leakage

Review of the output sink
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - A supply ramp of 1 V/us with EN tied high at the fast corner and 0.1 mA needs about 11 uA
       into the gate. A lift of 1/100 of the sink would ask the sink for 1 mA, and a sink sized
       for 3 mA at 1.28 V would cross over within a factor of two of FB's own pole and ring.
     - Fails the supply-ramp peak row, or makes the sink ring
     - The sink is 34 units of its diode, about 40 mS from FB and degenerated by the comparator's
       resistor, and takes 0.88 to 1.41 mA at 1.28 V over the corners on the schematic. A copy
       of about 1/57 of its current lifts the gate. The local loop rings when current is pushed
       into VOUT, which the output sink loop record's voltage ratio hides. The supply-ramp peak
       stays over 1.3 V for another reason, see the design failure notes.
     - Rows sink_capacity, sink_capacity_mismatch (30 samples at tt) and vout_peak_supply_ramp,
       pending. No bench pushes current into VOUT in a transient.
   * - 26
     - Wake-up at the slow corner under mismatch. The boost's size was the diode's threshold
       mismatch times its gm over current, so larger diodes only halved the spread.
     - Keeps wakeup_mismatch pending
     - The large stage's diode and its sixteen outputs are degenerated by matched res_high_po
       units, eight under the diode's 2 uA and one under the outputs, about 0.17 V each, so the
       ratio is the resistors'. The large stage's fold doubled to 2 uA, so it ends nearer VREF.
       The small stage stays at about 2 uA and 20 to 40 mV below VREF.
     - Rows wakeup_mismatch and wakeup_light_mismatch (30 samples at the slow corner, and at the
       fast corner for the light load)
   * - 27
     - A sink's 100 uA point at the lower end of 1.22 to 1.26 V would conduct in regulation for
       a sample whose onset is 3 sigma low, and an onset made as n Ut ln of a ratio drifts by a
       fifth from 27 to -40 C.
     - Passes a sink that fights the pass device
     - The onset is a difference of bias currents at the lift's pfet diode, which the warm fold
       and diode feed, so it follows the corners alike. The 100 uA point is 1.245 to 1.247 V at
       tt, slow and fast on the schematic, and the lift starts 19 to 23 mV of FB above VREF.
     - Rows sink_onset (1.24 to 1.27 V), sink_settled and lift_settled (the 180 mismatch runs of
       the regulation bench)
   * - 28
     - The fast corner's worst light-load sample at 85 C. The large boost stage drives the gate
       to 0.88 V, VOUT ramps at about 4 V/us with about 4 mA, and peaks at 1.507 V.
     - Keeps the light-load peak rows pending even with the sink
     - The degeneration of finding 26 also removes the short mirror's excess at the fast corner,
       so the large stage gives 12.6, 19 and 27.8 uA at slow, tt and fast (amplifier bench,
       schematic), against about 15, 23 and 38 uA before. A current of VREF over a res_high_po
       was not built, because an nfet follower or an nfet pair with a pfet load has no headroom
       under a pfet diode at the dose corner. The sink takes what the boost leaves.
     - Rows vout_peak_wakeup_light_fast_temperature (60 samples), vout_peak_wakeup_mismatch (30
       samples at the fast corner) and sink_capacity
