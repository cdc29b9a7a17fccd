LIAS datasheet
==============

LIAS is a capless low-dropout regulator on SKY130. It makes a 1.2 V always-on supply from a 1.7
to 1.95 V rail, drives 0.1 to 2 mA into 1 nF of downstream decoupling, and wakes from shutdown
in a few microseconds. It keeps regulating at the dose corner, where every pfet's threshold
magnitude has risen by 175 mV and its mobility has fallen by a quarter. It has no logic and no
trim.

Design
------

A folded-cascode error amplifier with an nfet_01v8_lvt input pair compares the fed-back output
with VREF and drives the gate of a common-source pfet_01v8 pass device, 300 um wide. A 9.9 pF
MIM capacitor from VOUT to the gate splits the poles, so the loop needs no output capacitor of
its own beyond the 1 nF that the load brings. A res_high_po divider feeds 0.75 of VOUT back
and 0.8 of it to the power-good comparator. A beta-multiplier reference with a start-up branch
biases the amplifier with 1 uA and the comparator with 0.5 uA.

The amplifier's tail is only 1 uA, for stability at light load, so a slew boost sinks the gate
once FB is more than about 25 mV below VREF and grows to about 50 uA some 0.1 V below it (model
fit at tt on the schematic). A steering pair tapers the boost away as VOUT approaches its level. A lift of about 9 uA raises the gate while FB is more than
about 40 mV above VREF. The gate is held at VIN while EN is low and until the amplifier's own
bias is present, so neither a supply ramp nor enable can turn the pass device on early.

::

  VIN ──────────────┬─────────────────────┬──────────────────┐
                    │                     │                  │
  EN ───────► lias_reference       lias_amplifier        lias_pass
               IBAMP ─────────────► IB                       │
               IBPG ──┐   VREF ───► INP      GATE ──────────►│
                      │   FB ─────► INN      Cc to VOUT      │
                      ▼                                      ▼
  VREF ──► lias_power_good ◄── PGS ◄── lias_divider ◄─── VOUT ──► 1 nF and load
                 │                          │
                 └──► PG                    └──► FB

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Function
   * - VIN
     - supply
     - Input rail, 1.7 to 1.95 V
   * - VSS
     - supply
     - Ground
   * - EN
     - input
     - Enable, active high at VIN levels. Low holds the pass gate at VIN and stops the bias.
   * - VREF
     - input
     - Reference of 0.9 V. The benches feed it through 10 kOhm, and it draws no dc current.
   * - VOUT
     - output
     - Regulated 1.2 V, 0.1 to 2 mA, with 1 nF of decoupling at the load
   * - PG
     - output
     - Power good, high at VIN levels once VOUT has risen above about 1.13 V, low again below
       about 1.08 V, and low while EN is low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Greatest
     - Unit
   * - Input voltage VIN
     - 1.7
     - 1.95
     - V
   * - Load current
     - 0.1
     - 2
     - mA
   * - Load capacitance
     - 1
     - 1
     - nF
   * - Load current edge (0.1 to 2 mA)
     - 2
     -
     - us
   * - Junction temperature
     - -40
     - 85
     - C
   * - VREF
     - 0.9
     - 0.9
     - V

You should keep at least 0.1 mA on VOUT, since the loop is stabilised for loads from 0.1 mA up.
The figures below hold at the corners of signoff/corners.toml. The typical corner is tt at 1.8 V
and 27 C, the slow corner ss at 1.7 V and -40 C with high resistors and capacitors, the fast
corner ff at 1.95 V and 85 C with low resistors and capacitors, and the dose corner the slow
process at 1.7 V and 27 C with every pfet's threshold magnitude raised by 175 mV and its mobility
scaled by 0.75. Rows that name a supply or temperature of their own run there as well.

Electrical characteristics
--------------------------

Each figure is the worst over its corners, supplies, loads and mismatch samples, picked with the
worst-case function of ``lias/measure.py``. "Extracted" means the reference, the amplifier and
the divider were simulated from their extracted layouts, with the pass device and the power-good
comparator as schematics with estimated wire capacitance. Sign-off prints such mixed runs as
figures on the schematic. "Schematic" means every block was a schematic. Stretch rows are
targets beyond the specification and gate nothing.

.. begin characteristics

Written by ``python3 -m lias.datasheet`` from the clean-clone CI run of commit b53b24a.

.. list-table::
   :header-rows: 1
   :widths: 40 16 10 8 18 12 10

   * - Parameter
     - Limit
     - Worst
     - Unit
     - Worst corner
     - Source
     - Status
   * - Output at 0.1 and 2 mA, typical corner alone
     - at least 1.15, at most 1.25
     - 1.2004
     - V
     - tt
     - extracted
     - met
   * - Output at 0.1 and 2 mA, supply 1.7 and 1.95 V
     - at least 1.15, at most 1.25
     - 1.2014
     - V
     - fast vdd=1.95
     - extracted
     - met
   * - Output under mismatch, untrimmed, 0.1 and 2 mA, supply 1.7 and 1.95 V
     - at least 1.15, at most 1.25
     - 1.2082
     - V
     - fast vdd=1.95 sample 12
     - extracted
     - met
   * - Start-up from enable, then output at 2 mA, dose corner
     - at least 1.15, at most 1.25
     - 1.1956
     - V
     - dose
     - extracted
     - met
   * - Enable to within 2% of final, 1 mA, 1 nF
     - at most 5
     - 3.7279
     - us
     - slow
     - extracted
     - met
   * - Enable to within 2% of final, 1 mA, 1 nF
     - at most 1
     - 3.7279
     - us
     - slow
     - extracted
     - missed (stretch)
   * - Undershoot for a 0.1 to 2 mA step with 2 us edges, 1 nF
     - at most 200
     - 124.58
     - mV
     - fast
     - extracted
     - met
   * - Loop phase margin at 0.1 and 2 mA, 1 nF
     - at least 45
     - 55.77
     - deg
     - fast
     - extracted
     - met
   * - Current reference start-up, from enable and from a supply ramp
     - at most 5
     - 0.47534
     - us
     - slow
     - extracted
     - met
   * - Input current less load current, enabled, 0.1 and 2 mA
     - at most 50
     - 18.21
     - uA
     - tt
     - extracted
     - met
   * - Input current in shutdown, 85 C, 1.95 V
     - at most 1
     - 0.034224
     - uA
     - fast temp=85 vdd=1.95
     - extracted
     - met
   * - Supply rejection at 10 kHz, 1 mA
     - at least 40
     - 18.964
     - dB
     - slow
     - extracted
     - missed (stretch)
   * - Model against transistors, load-step undershoot
     - at most 20
     - 8.5671
     - mV
     - fast
     - extracted
     - met
   * - Lowest PG through the 0.1 to 2 mA load step and its release
     - at least 0.975
     - 1.6851
     - V
     - slow
     - extracted
     - met
   * - Highest VOUT on a 2 us supply ramp with EN tied high, 0.1 mA
     - at most 1.3
     - 1.3858
     - V
     - fast
     - extracted
     - missed
   * - Highest VOUT after enable at 0.1 mA
     - at most 1.3
     - 1.413
     - V
     - fast
     - extracted
     - missed
   * - Slew boost current with the input pair switched, typical
     - at least 40
     - 49.774
     - uA
     - tt
     - extracted
     - met
   * - Slew boost current with the input pair switched, slow corner
     - at least 28
     - 38.32
     - uA
     - slow
     - extracted
     - met
   * - Input pair tail-node voltage, slow corner
     - at least 0.15
     - 0.34902
     - V
     - slow
     - extracted
     - met
   * - Boost current available once settled, 0.1 and 2 mA, under mismatch
     - at most 1
     - 0.018663
     - uA
     - slow vdd=1.95 sample 7
     - extracted
     - met
   * - Gate lift current available once settled, 0.1 and 2 mA, under mismatch
     - at most 1
     - 0.0058955
     - uA
     - fast vdd=1.95 sample 24
     - extracted
     - met
   * - Highest PG after enable until VOUT reaches 1.1 V
     - at most 0.2
     - 0.0016749
     - V
     - fast
     - extracted
     - met
   * - VOUT at which PG rises, forced VOUT rising at 2 mV/us
     - at least 1.1, at most 1.15
     - 1.1274
     - V
     - slow
     - extracted
     - met
   * - VOUT at which PG falls, forced VOUT falling at 2 mV/us
     - at least 1.05, at most 1.1
     - 1.0837
     - V
     - slow
     - extracted
     - met
   * - Enable to within 2% of final, 1 mA, 1 nF, under mismatch
     - at most 5
     - 5.5957
     - us
     - slow sample 25
     - extracted
     - missed
   * - VOUT at which PG rises, forced VOUT rising at 2 mV/us, under mismatch
     - at least 1.1, at most 1.15
     - 1.1346
     - V
     - tt sample 25
     - extracted
     - met
   * - VOUT at which PG falls, forced VOUT falling at 2 mV/us, under mismatch
     - at least 1.05, at most 1.1
     - 1.0904
     - V
     - tt sample 25
     - extracted
     - met
   * - Amplifier unity-gain frequency into its Miller capacitor and the pass gate, from the model fit
     - at most 300
     - 211.29
     - kHz
     - fast
     - extracted
     - met
   * - Undershoot for a 0.1 to 2 mA step with 2 us edges, 1 nF, slow process at 85 C and 1.7 V
     - at most 200
     - 144.55
     - mV
     - slow temp=85
     - extracted
     - met
   * - Enable to within 2% of final, 1 mA, 1 nF, slow process at 85 C and 1.7 V
     - at most 5
     - 3.1103
     - us
     - slow temp=85
     - extracted
     - met
   * - Undershoot for a 0.1 to 2 mA step with 2 us edges, 1 nF, fast process at 85 C and 1.7 V
     - at most 200
     - 125.49
     - mV
     - fast vdd=1.7
     - extracted
     - met
   * - Boost current available once settled, 0.1 and 2 mA, slow process at 85 C and 1.7 V
     - at most 1
     - 0.013974
     - uA
     - slow temp=85
     - extracted
     - met
   * - Bias current into the amplifier at IBAMP, settled after enable
     - at least 0.7, at most 1.4
     - 1.3795
     - uA
     - fast
     - extracted
     - met
   * - Open-loop gain from INN to GATE at 1 Hz, gate held near 0.85 V, pass gate as load
     - at least 40
     - 50.236
     - dB
     - fast
     - extracted
     - met
   * - Output error that the FB tap's ratio error makes, VOUT at 1.2 V
     - at least -3, at most 3
     - 1.3049
     - mV
     - slow sample 10
     - extracted
     - met

.. end characteristics

The figures below come from the model alone, because only the model can afford their length. The
model was fitted at each corner on the schematic and run by ``make records`` from commit b397687.
The full tables are in doc/records.rst.

.. list-table::
   :header-rows: 1
   :widths: 40 30 10 10 10

   * - Parameter
     - Conditions
     - Worst
     - Unit
     - Worst corner
   * - Supply rejection at 10 Hz
     - 0.1, 1 and 2 mA
     - 48.0
     - dB
     - slow
   * - Supply rejection at 1 kHz
     - 0.1, 1 and 2 mA
     - 38.8
     - dB
     - slow
   * - Supply rejection, lowest from 10 Hz to 10 MHz
     - 0.1, 1 and 2 mA, near 0.2 to 0.6 MHz
     - -0.06
     - dB
     - slow
   * - Undershoot over a train of 200 load steps
     - 0.1 to 2 mA, 2 us edges, holds of 3 to 30 us, seed 130
     - 120.4
     - mV
     - fast
   * - Overshoot over the same train
     - 2 to 0.1 mA
     - 117.5
     - mV
     - fast

Near the loop's crossover the output follows the supply. The model rejects less than 10 dB from
about 50 kHz to several megahertz, so you should keep ripple on VIN in that band small, or filter
it ahead of LIAS.

Area
----

.. begin areas

Written by ``python3 -m lias.datasheet`` from the clean-clone CI run of commit b53b24a.

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - Block
     - Area (um2)
     - Source
   * - Reference
     - 3193
     - drawn, lias_reference.area_um2 of the sign-off run
   * - Amplifier
     - 9557
     - drawn, lias_amplifier.area_um2 of the sign-off run
   * - Divider
     - 2791
     - drawn, lias_divider.area_um2 of the sign-off run
   * - Pass device
     - 566
     - estimated, device footprint times 2.74, the mean ratio of the drawn blocks
   * - Power-good comparator
     - 848
     - estimated, device footprint times 2.74, the mean ratio of the drawn blocks
   * - LIAS
     - 16955
     - sum of the blocks, without the wiring between them

.. end areas

Typical curves
--------------

The curves below are from the schematic at the typical corner unless their titles say otherwise.
``python3 -m lias.plots`` draws them, and ``python3 -m lias.records`` draws the supply rejection.

.. image:: wakeup.png
   :alt: Wake-up at 0.1, 1 and 2 mA

.. image:: loadstep.png
   :alt: Load step from 0.1 to 2 mA and back

.. image:: loop.png
   :alt: Loop gain and phase at 0.1 and 2 mA

.. image:: psrr.png
   :alt: Supply rejection against frequency

.. image:: dose.png
   :alt: Output at 2 mA against the pfet threshold shift

Drawn blocks
------------

.. image:: layout_lias_reference.png
   :alt: Reference layout

.. image:: layout_lias_amplifier.png
   :alt: Amplifier layout

.. image:: layout_lias_divider.png
   :alt: Divider layout

Behavioural model
-----------------

model/lias.va is a Verilog-A model of the regulator between VIN, VSS, EN, VREF and VOUT, without
power good. ``make model`` compiles it with OpenVAF into build/model/lias.osdi. It is written from
continuous elements only. The divider is its ratio and resistance. The amplifier is a
transconductance that saturates by tanh at its two slew currents, with an output conductance,
an offset and a second pole. The boost and the lift are branches that rise from their
thresholds, lag through their detector, and the boost is steered away by VOUT. The pass device
is an EKV current of its source-gate and source-drain voltages. The Miller capacitor and the pass
gate's capacitances load the gate, and enable acts through a lag that stands for the reference's
start.

``python3 -m lias.model --corner tt`` fits every parameter at a corner from two transistor decks,
tb/model_gain.sp and tb/model_drive.sp, and then runs the 0.1 to 2 mA load step on the model and
on the transistors. In sign-off the model bench does the same on the extracted blocks at tt, slow
and fast, and row model_agreement holds the two undershoots within 20 mV of each other.
