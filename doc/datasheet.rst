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

The amplifier's fixed tail is only 1 uA, for stability at light load. A pfet sense stack that
shares the pass device's gate and source carries a small fraction of the pass current. Above
about 0.15 mA of load, a quarter of its excess over 0.5 uA joins the tail, and as much joins
each folding source, so the amplifier speeds up as the output pole rises with the load. Two
comparators of FB against VREF set a tapered slew boost whose size comes from the bias. The
large stage, about 22 uA at typical, sinks the gate while FB is more than about 400 mV below
VREF and tapers away until about 200 mV below it. The small stage, about 2 uA, carries the ramp
on until FB is some 20 to 40 mV below VREF, so the pass device carries little more than the load when the loop takes over. A
replica of four pass-device fingers clamps the gate where the pass current falls to a floor of
a few microamperes, so after an overshoot the gate is a short step from its operating point.
A third comparator of FB against VREF drives an output sink of 30 nfet units from VOUT to VSS
and a lift that raises the pass gate. Both act only while VOUT stands above 1.2 V, and together
they catch the light-load peak after wake-up at the fast corner.
The gate is held at VIN while EN is low and until the amplifier's own bias is present, so
neither a supply ramp nor enable can turn the pass device on early.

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

Written by ``python3 -m lias.datasheet`` from the CI run of commit 252527d.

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
     - 1.2022
     - V
     - tt
     - extracted
     - met
   * - Output at 0.1 and 2 mA, supply 1.7 and 1.95 V
     - at least 1.15, at most 1.25
     - 1.2042
     - V
     - fast vdd=1.95
     - extracted
     - met
   * - Output under mismatch, untrimmed, 0.1 and 2 mA, supply 1.7 and 1.95 V
     - at least 1.15, at most 1.25
     - 1.2133
     - V
     - fast vdd=1.95 sample 3
     - extracted
     - met
   * - Start-up from enable, then output at 2 mA, dose corner
     - at least 1.15, at most 1.25
     - 1.1991
     - V
     - dose
     - extracted
     - met
   * - Enable to within 2% of final, 1 mA, 1 nF
     - at most 5
     - 4.2235
     - us
     - slow
     - extracted
     - met
   * - Enable to within 2% of final, 1 mA, 1 nF
     - at most 1
     - 4.2235
     - us
     - slow
     - extracted
     - missed (stretch)
   * - Undershoot for a 0.1 to 2 mA step with 2 us edges, 1 nF
     - at most 200
     - 118.63
     - mV
     - fast
     - extracted
     - met
   * - Loop phase margin at 0.1 and 2 mA, 1 nF
     - at least 45
     - 56.938
     - deg
     - fast
     - extracted
     - met
   * - Current reference start-up, from enable and from a supply ramp
     - at most 5
     - 0.47334
     - us
     - slow
     - extracted
     - met
   * - Input current less load current, enabled, 0.1 and 2 mA
     - at most 50
     - 27.637
     - uA
     - tt
     - extracted
     - met
   * - Input current in shutdown, 85 C, 1.95 V
     - at most 1
     - 0.035043
     - uA
     - fast temp=85 vdd=1.95
     - extracted
     - met
   * - Supply rejection at 10 kHz, 1 mA
     - at least 40
     - 22.063
     - dB
     - slow
     - extracted
     - missed (stretch)
   * - Model against transistors, load-step undershoot
     - at most 20
     - 3.4832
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
     - 1.4444
     - V
     - fast
     - extracted
     - missed
   * - Highest VOUT after enable at 0.1 mA
     - at most 1.3
     - 1.3005
     - V
     - fast
     - extracted
     - missed
   * - Input pair tail-node voltage, slow corner
     - at least 0.15
     - 0.34902
     - V
     - slow
     - extracted
     - met
   * - Boost current available once settled, 0.1 and 2 mA, under mismatch
     - at most 1
     - 0.023434
     - uA
     - slow vdd=1.7 sample 3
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
     - 1.1275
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
   * - Gate clamp current available once settled, 0.1 and 2 mA, under mismatch
     - at most 0.05
     - 0.0021428
     - uA
     - fast vdd=1.95 sample 22
     - extracted
     - met
   * - Enable to within 2% of final, 0.1 mA, 1 nF
     - at most 5
     - 3.7678
     - us
     - fast
     - extracted
     - met
   * - Enable to within 2% of final, 2 mA, 1 nF
     - at most 5
     - 4.2298
     - us
     - slow
     - extracted
     - met
   * - Enable to within 2% of final, 0.1 mA, 1 nF, under mismatch
     - at most 5
     - 5.1667
     - us
     - slow sample 18
     - extracted
     - missed
   * - Lowest VOUT at 0.1 mA once it has entered 1.15 to 1.25 V after enable and stopped rising
     - at least 1.15
     - 1.1934
     - V
     - fast
     - extracted
     - met
   * - Highest VOUT after enable at 0.1 mA, fast process at -40 and 85 C, 1.95 V, under mismatch
     - at most 1.3
     - 1.5073
     - V
     - fast temp=85 sample 3
     - extracted
     - missed
   * - Loop phase margin at 0.5 and 1 mA, 1 nF
     - at least 45
     - 77.394
     - deg
     - fast
     - extracted
     - met
   * - Loop phase margin at 0.1 and 2 mA, 1 nF, slow process at 85 C and 1.7 V
     - at least 45
     - 66.568
     - deg
     - slow temp=85
     - extracted
     - met
   * - Pass current with the gate held by the clamp, VOUT at 1.2 V
     - at most 10
     - 4.2236
     - uA
     - fast
     - extracted
     - met
   * - Pass current with the gate held by the clamp, VOUT at 1.2 V, fast corner under mismatch
     - at most 10
     - 4.8192
     - uA
     - fast sample 14
     - extracted
     - met
   * - Pass current with the gate held by the clamp, VOUT at 1.2 V, dose corner
     - at most 10
     - 1.4039
     - uA
     - dose
     - extracted
     - met
   * - Output at 0.1 mA, 50 us after a 2 to 0.1 mA step with a 2 us edge
     - at least 1.15, at most 1.25
     - 1.203
     - V
     - fast
     - extracted
     - met
   * - Enable to within 2% of final, 1 mA, 1 nF, under mismatch
     - at most 5
     - 6.0321
     - us
     - slow sample 14
     - extracted
     - missed
   * - VOUT at which PG rises, forced VOUT rising at 2 mV/us, under mismatch
     - at least 1.1, at most 1.15
     - 1.1321
     - V
     - tt sample 5
     - extracted
     - met
   * - VOUT at which PG falls, forced VOUT falling at 2 mV/us, under mismatch
     - at least 1.05, at most 1.1
     - 1.0852
     - V
     - tt sample 5
     - extracted
     - met
   * - Amplifier unity-gain frequency into its Miller capacitor and the pass gate, from the model fit
     - at most 300
     - 203.06
     - kHz
     - fast
     - extracted
     - met
   * - Undershoot for a 0.1 to 2 mA step with 2 us edges, 1 nF, slow process at 85 C and 1.7 V
     - at most 200
     - 132.85
     - mV
     - slow temp=85
     - extracted
     - met
   * - Enable to within 2% of final, 1 mA, 1 nF, slow process at 85 C and 1.7 V
     - at most 5
     - 3.029
     - us
     - slow temp=85
     - extracted
     - met
   * - Enable to within 2% of final, 0.1 mA, 1 nF, slow process at 85 C and 1.7 V
     - at most 5
     - 4.2366
     - us
     - slow temp=85
     - extracted
     - met
   * - Undershoot for a 0.1 to 2 mA step with 2 us edges, 1 nF, fast process at 85 C and 1.7 V
     - at most 200
     - 118.06
     - mV
     - fast vdd=1.7
     - extracted
     - met
   * - Boost current available once settled, 0.1 and 2 mA, slow process at 85 C and 1.7 V
     - at most 1
     - 0.0047168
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
     - 48.799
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
model was fitted at each corner on the schematic and run by ``make records`` from commit 51ec2f6.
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
     - 47.5
     - dB
     - slow
   * - Supply rejection at 1 kHz
     - 0.1, 1 and 2 mA
     - 38.9
     - dB
     - slow
   * - Supply rejection, lowest from 10 Hz to 10 MHz
     - 0.1, 1 and 2 mA, near 0.2 to 0.7 MHz
     - -0.17
     - dB
     - slow
   * - Undershoot over a train of 200 load steps
     - 0.1 to 2 mA, 2 us edges, holds of 3 to 30 us, seed 130
     - 154.1
     - mV
     - tt
   * - Overshoot over the same train
     - 2 to 0.1 mA
     - 130.8
     - mV
     - tt and fast

Near the loop's crossover the output follows the supply. The model rejects less than 10 dB from
about 50 kHz to several megahertz, so you should keep ripple on VIN in that band small, or filter
it ahead of LIAS.

Area
----

.. begin areas

Written by ``python3 -m lias.datasheet`` from the CI run of commit 252527d.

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
     - 12705
     - drawn, lias_amplifier.area_um2 of the sign-off run
   * - Divider
     - 2791
     - drawn, lias_divider.area_um2 of the sign-off run
   * - Pass device
     - 587
     - estimated, device footprint times 2.84, the mean ratio of the drawn blocks
   * - Power-good comparator
     - 878
     - estimated, device footprint times 2.84, the mean ratio of the drawn blocks
   * - LIAS
     - 20153
     - sum of the blocks, without the wiring between them

.. end areas

Typical curves
--------------

The curves below are from the schematic at the typical corner unless their titles say otherwise.
``python3 -m lias.plots`` draws them, and ``python3 -m lias.records`` draws the supply rejection.

The wake-up plot shows VOUT after enable at 0.1, 1 and 2 mA, one panel for each of the typical,
slow and fast corners. The light load rises highest at every corner, to 1.245 V at typical, 1.224 V
at slow and 1.261 V at fast, and every output then settles within 5 mV of 1.2 V.

.. image:: wakeup.png
   :alt: Wake-up at 0.1, 1 and 2 mA at the typical, slow and fast corners

The next plot follows one wake-up at 0.1 mA at the fast corner, where the peak is highest. The
output sink turns on as VOUT nears 1.26 V, carries up to 0.56 mA for about 0.1 us and turns the
output back at 1.261 V, below the 1.3 V limit. The gate rises from 1.24 to 1.33 V meanwhile, and
the sink then stays off while VOUT settles towards 1.2 V.

.. image:: wakeup_sink.png
   :alt: VOUT, pass gate and output sink current through a wake-up at 0.1 mA at the fast corner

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
an offset and a second pole. The adaptive bias multiplies the slew currents and the output
conductance by a growth that rises as a tanh of the pass device's current, and the
transconductance by a milder function of the same growth. The boost is two rounded ramps of the
error, each with its threshold, its size and a first-order lag, scaled by a straight line of the
gate voltage. The clamp is a logistic of the pass device's source-gate voltage. The pass device
is an EKV current of its source-gate and source-drain voltages. The Miller capacitor and the pass
gate's capacitances load the gate, and enable acts through a lag that stands for the reference's
start.

``python3 -m lias.model --corner tt`` fits every parameter at a corner from two transistor decks,
tb/model_gain.sp and tb/model_drive.sp, and then runs the 0.1 to 2 mA load step on the model and
on the transistors. In sign-off the model bench does the same on the extracted blocks at tt, slow
and fast, and row model_agreement holds the two undershoots within 20 mV of each other.
