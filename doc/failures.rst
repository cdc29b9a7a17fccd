Design failures
===============

Each entry is a failure met while LIAS was designed, with its cause and the fix that is now in
the cells or the layout. Each figure says whether it came from the schematic or from the drawn
blocks' extraction, and which bench made it.

Amplifier bias port left open
-----------------------------
The first closed-loop wake-up run never moved the gate from VIN. The bias diode inside
``lias_amplifier`` was on a node named NB while the port was IB, so the reference's current
reached nothing. The diode now sits on the port itself.

Slow boost mirror
-----------------
The first boost drove an 84 um wide sink from a 0.25 uA excess current. Its gate node took
1.7 us to charge, so the gate travel alone used most of the wake-up budget. The boost now
uses two mirrors of 10 and 26 from unit devices, and each node charges in tens of
nanoseconds.

Narrow pfets in ratioed mirrors
-------------------------------
A 4.2 um pfet mirrored from a 0.42 um diode gave 2.2 times the current, not 10, and the
reference's IBPG came out 0.74 uA instead of 0.5 uA for the same reason. Narrow pfets in the
kit have a clearly lower threshold than wide ones. Every ratioed mirror is now built from
equal unit devices with ``m``.

Wake-up relaxation oscillation
------------------------------
With a bang-bang boost and gate lift of about 50 uA each, wake-up at typical became a
relaxation oscillation between 0.7 and 1.7 V. The detector that switches the boost watches
the amplifier's mirror node, which needs about 0.2 us to respond, and the output ramps at
5 V/us in that time. A steering pair now shares the boost between the gate and VIN by
comparing VOUT with VREF, so the boost tapers from full at 0.6 V to nothing near 1.18 V and
the ramp slows before the loop takes over.

Light-load limit cycle under mismatch
-------------------------------------
Mismatch samples at 0.1 mA settled into a 3.5 us limit cycle. The lift threshold sat only
0.08 uA from the mirror's balance current, because the folding sources give 1.39 uA at their
low drain voltage rather than 1.5 uA, and the lift then drove the gate to VIN. The thresholds
are now centred 0.25 uA either side of the measured balance, and the lift is limited to about
9 uA.

Reference start-up
------------------
The following were met on the reference block bench and fixed in ``lias_reference``.

- A kick that pulled only the mirror gate released before the 600 fF nfet gate node had
  charged, so the core fell back to tens of nanoamperes. The kick now drives the nfet gates.
- The first sense node tripped on any current, so on a slow supply ramp the kick released at
  about 10 nA. A hold stack now sinks 0.34 to 0.52 uA, and the kick stays on until the mirror
  carries real current.
- Long hold nfets gated by the kick coupled into the sense node and made the start-up
  oscillate. A minimum switch now sits above the stack, whose gates are tied to VIN.
- At the dose corner the sense pfets coupled the sense node up to about 0.45 of VIN with the
  core off, so the kick never fired. A 40 fF MIM capacitor to VSS on that node fixes it.
- Two nfets of L = 20 um in series failed the operating point at ss, so the stack uses
  L = 15 um.

Power-good comparator
---------------------
The following were met on the power-good block bench and fixed in ``lias_power_good``.

- A pfet switch between the charge mirror and the deglitch timer could not pass voltages
  below its threshold, so the timer charged at 0.2 uA and PG rose 1.3 us late. The switch now
  sits at the mirror's source.
- With 0.1 uA slewing about 0.25 pF of mirror gates, PG rose 1.75 us after the bias. The
  mirror now runs at 0.25 uA with six L = 1 um units.
- The hysteresis came out at 40 mV with a sink of L = 4.5 um, because the pair is not deep in
  weak inversion. L = 6 um gives 28 to 29 mV at typical.
- With the bias absent for 2 ms, the first stage drifted and the timer crept up, so PG would
  eventually have risen. A missing-bias detector now holds the timer and second stage low.

Light-load wake-up overshoot, first amplifier
---------------------------------------------
At 0.1 mA the output overshoots after wake-up, to 1.31 V at typical and 1.42 V at the fast
corner (wakeup bench), and to 1.37 V at the fast corner on a supply ramp (refstart bench). The
boost ramps VOUT at about 5 V/us, so the pass device carries about 5 mA, and the gate must then
rise by about 0.3 V. Only Cc and a 9 uA lift raise it, and the lift's detector needs about
0.3 us to respond through the amplifier's mirror node. The rows vout_peak_wakeup_light and
vout_peak_supply_ramp stay pending. Three attempts are recorded here, each run with the wakeup
bench at tt, fast and slow and, for the last two, with the regulation bench's 360 mismatch
values.

1. Wider and narrower steering tapers. Five sizes of the steering pair were tried. The best
   for the peak gave 1.25 V at typical and 1.34 V at the fast corner, but wake-up at the slow
   corner took 5.2 us. A lift of 23 uA instead of 9 uA did not move the peak, because its
   detector fires after the peak.
2. A push-pull steering pair. The FB side of the pair fed a pfet mirror that lifts the gate,
   so the boost turned into a lift above FB = VREF. The light-load peak fell to 1.26 to 1.28 V
   at all three corners, and wake-up took 1.3 to 2.4 us. Under mismatch, 35 of 360 values of
   output_mismatch fell to 1.06 V at 2 mA. The lift mirror's ratio (L = 0.15 um) rose to 6 at
   a low gate voltage, so the pair's balance moved below the boost detector's threshold and
   the loop latched with the boost on. A mirror of L = 0.3 um held the ratio near 2, and the
   latch was gone in a sweep at three corners, but 7 values still failed under mismatch.
3. The push-pull pair with both detectors feeding it and a wider dead band (boost from 74 mV
   below VREF). The peak was 1.26 to 1.33 V, but the loop now cycled between boost and lift,
   and 24 of 360 values of output_mismatch failed, with the nominal slow corner at 1.14 V.

The design keeps the steering of the first signoff run, which meets every binding row. The
next attempt should take the lift's decision from a faster node than the mirror, so that the
gate rises before the peak.

Model bins of drawn fingers
---------------------------
The first extraction of the reference gave 0.667 uA of bias at the slow corner against 0.746 uA
on the schematic (reference_block bench), below the block's 0.7 uA row. The layout draws the
wide nfet of the 1:8 pair as eight fingers of w = 4 um, while the schematic wrote one w = 32 um
device. The kit's nfet models are binned by width, so the two simulate different devices, and
LVS still matches because it merges parallel fingers. The amplifier had the same fault: its
folding diode, folding sources, input pair and load mirror were drawn as two fingers each, and
the extracted boost fell from 44 to 36 uA at typical and from 31 to 23 uA at the slow corner
(amplifier bench), which added 0.8 us to the slow wake-up. Every schematic now writes each
drawn finger as its own device, and the reference's resistor units are 45.5 um long to bring
its bias back to 1.01 uA at typical.

Wake-up margin lost to the amplifier's wiring
---------------------------------------------
With the drawn blocks extracted, the wake-up at the slow corner took 3.73 us against 3.29 us on
the schematic (wakeup bench, both in the same CI run), which is 26% of the row's margin. The
extracted amplifier alone accounts for 0.41 us of it. Magic adds 0.43 pF from GATE to VOUT, the
met4 top plate over the met3 bottom plate across the MIM area, on top of the 9.9 pF of the MIM
units. Removing that one capacitor from the extraction gave 3.53 us, so it costs 0.17 us. The
rest comes from the detector nodes, chiefly 35 fF from the load mirror's gate ML to VSS, about
21 fF on BD and 13 to 14 fF each on SD and STEER, which slow the boost's start. The capacitance over the MIM area is likely
counted twice, because the capm plate lies between the two metals, so the extracted figure is
kept as the pessimistic one. Nothing was changed, because the row keeps 1.27 us of margin.

Switched boost and light-load recovery
--------------------------------------
A boost of fixed size, two folding-diode units mirrored by 30 and switched by the detector, made
the wake-up time depend less on mismatch. At the fast corner and 1.7 V with 0.1 mA, however, the
recovery from the wake-up peak became a relaxation cycle (regulation bench, schematic). VOUT
falls slowly from its peak while only the amplifier's tail moves the gate, so it dips under the
detector's threshold, and the full boost then throws it back to 1.31 V every 3.5 us. A mirror of
26 settled at nominal but was still unsettled in some mismatch samples. The boost that grows in
proportion to the detector's excess current does not slam the loop and was kept.

Tap ring met1
-------------
The first divider had four met1 spacing errors in KLayout and 32 in Magic at the corners of its
substrate ring. The ring's top and bottom met1 ended at their centred contacts, 0.065 um short of
the side strips. ``devices.tap_ring`` now runs met1 across the whole side.

Latch-up distance in the folding-source row
-------------------------------------------
Splitting the boost sources of the switched boost into w = 3 um fingers made the folding-source
row so long that four p diffusions lay more than 15 um from an n tap (Magic's LU.3). Taps were
added inside the row while that design stood. The row now holds only the folding sources and
detector sources again.

Wake-up spread under mismatch, first amplifier
----------------------------------------------
At the slow corner with 1 mA the wake-up time spreads widely under mismatch, and the row
wakeup_mismatch, 30 samples at the slow corner, stands in the pending list. Eight samples of the
first cut gave 1.96 to 4.69 us. The waveforms of the samples show the cause. The boost's size is
the small excess of the amplifier's left branch over the detector source, amplified about 260
times, so mismatch moves it by 20% or more. The steering pair's overdrive grows with the boost, so
the boost hands over to the loop anywhere from 1.10 to 1.18 V. Below the band the loop then creeps
on its closed-loop time constant of about 1.5 us. Three attempts are recorded here. Each was run
with the wakeup bench at the slow corner under mismatch and with the regulation bench at the
fast corner and 1.7 V.

1. Ratioed copies written as separate instances (boost and lift mirrors, power-good charge
   mirror), as the layout draws them. Twelve samples on the schematic still gave 1.86 to 4.71 us,
   so the single mismatch draw of each m copy was not the cause.
2. A boost of fixed size from the bias, switched by the detector, described above. Thirty samples
   with the drawn reference and amplifier extracted gave 2.53 to 5.14 us, two over 5 us, because
   the bias chain itself still moves the boost by about 10%. It was rejected for the light-load
   relaxation at the fast corner.
3. The steering pair's gate side widened from 2.5 to 3.5 um, which moves the hand-over up by
   about 60 mV. The slow corner's nominal wake-up fell from 3.45 to 3.02 us on the schematic, but
   the fast corner at 1.7 V and 0.1 mA went into the same relaxation cycle, and the light-load
   peak at the fast corner rose to 1.40 V.

A fourth trial steered the boost by FB against VREF, in place of VOUT against VREF, so that the
hand-over would follow the reference voltage and not the boost's size. The boost then no longer
tapers before the slow detector releases it. On the schematic the light-load peak rose to 1.46 V
at the slow corner and 1.66 V at the fast corner, and the fast corner's undershoot to 300 mV, so
it was dropped at once.

The design keeps the proportional boost with a mirror of 18, which holds the fast corner's
light-load peak at 1.41 V. Its figures are in the pending list. The next attempt should take the
boost's size and the hand-over point from the reference voltage instead of from a difference of
two currents.

Model steering tail
-------------------
The first fitted model read 93 mV of undershoot at typical on the schematic against 108 mV on the
transistors, and recovered about 35 mV higher through the rest of the load edge. Its steering was
one logistic curve of VOUT fitted with the boost fully detected. The steering pair's tail is the
boost itself, so with a partly detected boost the pair has less overdrive and hands the current
over within a narrower band of VOUT. Near 1.14 V, where the load step runs, the model gave the
gate about 40% more boost than the transistors. The drive deck now also sweeps VOUT with the boost
partly detected, and the model narrows the steering as the square root of the boost's share down
to a floor. The undershoots then agreed within 1.6 mV at typical, 1.1 mV at the slow corner and
4.2 mV at the fast corner, on the schematic.

Model operating point at shutdown
---------------------------------
The load-step deck starts with EN low, so VOUT sits near 0 V and the error term is about 0.9 V.
The boost detector's soft ramp, written as ln(1 + exp(x)) with a knee of 0.3 mV, overflowed, and
the transient's operating point failed with VOUT at nan. The model now writes the ramp as
max(x, 0) + ln(1 + exp(-|x|)), which never overflows.

Model's false operating point below ground
------------------------------------------
The model first softened the amplifier's whole signed current by the gate's voltage to VSS. Below
ground that factor changes sign, so a current that should raise the gate pulled it further down.
With the boost and lift off, a plain operating point put the gate at -8 to -19 V and VOUT near
VIN, and only a transient from rest found the right point. The fitted cards were not affected,
since their lift is stronger than the source current. The model now softens a sink toward VSS
and a source toward VIN, each turning round beyond its own rail, and the model test and the
records take a plain operating point.

Amplifier that follows its load
-------------------------------
The entries below were met while the second amplifier was designed, with its load-adaptive
bias, gate clamp and tapered boost. Each figure comes from the schematic, run with
``python3 -m lias.hand`` on the wakeup or amplifier bench at the corner named.

Boost diode that discharged itself
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the first cut each boost comparator folded its current into a diode with 16 and 40 output
units of w = 1 um, l = 0.5 um. Once a comparator turned off, nothing but the diode itself
discharged its gate node, so the boost decayed over about half a microsecond and the 0.1 mA
output peaked at 1.45 V at tt. The diode and its outputs are now l = 0.15 um units, whose node
is a few femtofarads, and the boost stops within tens of nanoseconds.

Boost too strong at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With 40 output units in the large stage the full boost was about 65 uA at tt and 87 uA at the
fast corner, since it scales with the bias and the short mirror gains more there. The output
ramped at 8 V/us with the pass device near 8 mA, and the gate could not rise fast enough once
the boost ended, so the 0.1 mA output peaked at 1.53 V and the 1 mA output at 1.40 V at the fast
corner. With 16 units the full boost is about 23 uA at tt and 38 uA at fast (amplifier bench).

Narrow sense device
~~~~~~~~~~~~~~~~~~~
A single pfet of w = 0.5 um, l = 0.18 um was meant to carry 1/600 of the pass current. A dc
sweep of the gate gave ratios from 80 in weak inversion to 440 in strong inversion at the fast
corner, because narrow pfets in the kit have a lower threshold. At 0.1 mA it carried about
1 uA, twice the subtracted current, so the tail grew at light load. The sense device is now four
fingers of the pass device's own w = 5 um in series. Eight in series carried only about 1/1000
at 2 mA, so four are used.

Adaptive folding current and the load mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With half of the sense excess mirrored into the tail and 1.5 times that into each folding
side, the amplifier's gain into the gate fell from 50.6 to 33 dB at the fast corner (amplifier
bench, gate held at 0.85 V). The load mirror's output device left saturation once each branch
carried several microamperes, so the gate's current depended on the gate's own voltage through
the sense device. Half of the excess into the tail, with the folding sources at the same ratio,
still gave only 40.1 dB. A quarter into the tail, with each folding side carrying the same
current as the adaptive tail, gives 49.1 dB at the fast corner. A branch still never starves,
because each side's folding current grows by the whole adaptive tail.

Light-load wake-up peak with the tapered boost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The peak follows from the pass current left when the boost ends. Once the boost stops, only the
Miller capacitor lifts the gate, by about 0.9 of each step of VOUT, so VOUT rises past the
hand-over by the source-gate change that brings the pass current down to the load. At the fast
corner and 85 C that change is about 90 to 100 mV for each decade of current. Three attempts
of this design are recorded here, each run with the wakeup bench at the fast and slow corners.

1. Sizes of the two stages. A large stage of 40, 20 and 16 units with a small stage of 10, 4,
   3 and 2 units gave light-load peaks at the fast corner from 1.53 to 1.29 V. Each step down
   in the small stage lengthened the slow corner's wake-up at 1 mA, from 2.4 to 3.7 us.
2. The small stage's threshold moved from about 24 to about 37 mV below VREF. The fast corner's
   peak moved by under 4 mV, because the pass current at the hand-over, not the hand-over's
   level, sets it.
3. The large stage's level shift grown from 8 to 10 resistor units, so that it ends lower and
   the small stage has more of the ramp. The fast corner's peak fell from 1.287 to 1.279 V, but
   the slow corner's wake-up at 1 mA rose from 4.07 to 4.26 us.

The design keeps 16 and 3 units and 8 resistor units, which gave 1.287 V at the fast corner and
4.07 us at the slow corner. A fourth trial added a lift, the mirror image of the small stage's
detector, sourcing about 6 uA into the gate while FB was more than about 25 mV above VREF, with
the clamp sinking more so that the gate stops at the floor. The fast corner's peak fell only
from 1.287 to 1.277 V, since the lift acts after VOUT has already passed its window's middle,
and the 0.1 mA output then dipped to 1.126 V at the fast corner, so the lift was dropped.

In the signing run with the drawn blocks extracted, the peak at the fast corner is 1.3005 V, and
under mismatch at the fast process it spreads from 1.202 to 1.507 V over 60 samples at -40 and
85 C. The short boost mirrors and the comparators' thresholds move the pass current left at the
hand-over, see the next entry.

Wake-up spread under mismatch, second amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the signing run the wake-up at the slow corner spread over 30 samples from 1.56 to 6.03 us at
1 mA and from 1.90 to 5.17 us at 0.1 mA, with the drawn blocks extracted. Eight fixed-seed samples
of a trial on the schematic show three causes. The gate starts its travel up to 0.3 us later in
some samples. The full boost spreads from about 27 to 48 uA at the fast corner (dc sweep of the
amplifier with INN at 0.5 V), and the small stage from 4.3 to 9.3 uA at its plateau, because each
stage's diode is one unit of w = 1 um and l = 0.15 um, whose threshold mismatch is about 13 mV.
The small stage carries the slow corner's ramp for over a microsecond, so its size sets much of
the time. Three attempts are recorded here.

1. Diodes of two units of w = 2 um with the outputs scaled alike. The small stage's plateau then
   spread only from 4.6 to 5.7 uA, but the wake-up at the slow corner still spread from 3.28 to
   4.57 us at 1 mA and reached 5.33 us at 2 mA over eight samples, and the fast corner's nominal
   peak rose to 1.30 to 1.34 V with the full boost's larger mirror ratio.
2. A clamp mirror of 48 in place of 16, so that the clamp sinks the gate faster from VIN to the
   floor. The slow corner's wake-up at 1 mA fell from 3.99 to 3.77 us, and the fast corner's
   peak rose to 1.34 V.
3. A larger small stage (8 or 10 units) with a large stage of 24 or 32 units. The slow corner's
   nominal wake-up fell to 3.6 us and the fast corner's peak rose to 1.31 to 1.35 V.

The rows wakeup_mismatch and wakeup_light_mismatch stay pending with these figures. The next
attempt should draw the boost's diodes at a larger area while keeping their node small, and take
the small stage's size from a current that varies less between the slow and fast corners.

Supply ramp with EN tied high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the refstart bench's 2 us supply ramp at the fast corner with 0.1 mA, VOUT still peaks at
1.41 V on the schematic and 1.44 V with the drawn blocks extracted. The gate is held at VIN until
the bias is present, at about 1.46 V of supply, and the boost then ramps VOUT to its window while
VIN is still rising. Once the boost ends, the gate follows VOUT through the Miller capacitor but
not VIN, so the pass device's source-gate voltage grows with the rest of the supply ramp, about
11 uA of gate current at 1 V/us, against about 1 uA that the amplifier can source. Three
attempts of the second amplifier are recorded here, each run with the refstart bench at the fast
corner and the wakeup bench at the fast and slow corners, on the schematic.

1. A MIM capacitor of 2 pF from the gate to VIN, so that the gate follows VIN in part. The peak
   rose to 1.43 V, the light-load wake-up peak to 1.32 V, and the phase margin at 0.1 mA fell
   from 56 to 53 degrees at the fast corner, because the gate's capacitance to VIN weakens the
   pole splitting.
2. A large boost stage of 12 or 10 units in place of 16, so that the boost ends later on the
   ramp. The peak fell to 1.37 and 1.34 V and the light-load wake-up peak to 1.27 and 1.26 V at
   the fast corner, but the wake-up at the slow corner with 1 mA rose from 4.07 to 4.52 and
   4.83 us, too near the wakeup row's 5 us for mismatch.
3. A large stage of 12 units with a small stage of 5 units, so that the slow corner keeps its
   wake-up. The slow corner's wake-up at 1 mA came back to 3.97 us, but the peak on the ramp
   was 1.40 V and the light-load wake-up peak 1.29 V at the fast corner.

A hold that waits for VIN to reach a level would need a threshold above the ramp's middle and
below 1.7 V at every corner, the dose corner included, where a pfet's threshold alone is over
1 V, so it was not tried. The row stays pending.

The output sink did not bring the peak under 1.3 V. With the amplifier extracted the peak is
1.417 V at the fast corner, against 1.444 V before. The bias appears at about 1.0 to 1.2 V of
supply at the fast corner, so the hold lets go early and the amplifier regulates from then on.
Its boost pulls the gate down while FB is far below VREF, VOUT follows VIN less the pass device's
drop, and when VOUT reaches its window at about 1.8 V of supply the gate lies some 0.85 V below
VIN while VIN still rises. VOUT crosses the sink's onset at about 2 V/us. FB was far below VREF
until then, so the comparator's fold had collapsed onto its catch, and the sink takes hold about
150 ns late, with VOUT near 1.39 V. On the schematic a brief pulse of READY holds the gate at VIN
for some 200 ns at 2.4 us, so the boost restarts later and VOUT reaches its window only as VIN
stops rising, which gives 1.2975 V. The extraction shows no such pulse. Three attempts of this
design are recorded here, each with the refstart bench at the fast corner.

1. The fold's catch as an lvt nfet, which holds the fold where the cascode passes a trickle. The
   schematic's peak moved from 1.2992 to 1.2975 V.
2. A lift of 1/50 of the sink's current, which the plan expected to make the gate follow VIN at
   about 0.5 mA of sink. The extracted peak moved from 1.4169 to 1.4167 V, because the sink is not
   yet on when VOUT passes 1.3 V.
3. A large boost stage with six resistor units under its diode in place of eight, a ratio of 6.
   The extracted peak fell to 1.4047 V and the schematic's to 1.2762 V, but the slow corner's
   wake-up at 1 mA rose from 3.03 to 3.37 us on the schematic, so the design keeps eight.

A fourth trial biased the fold's cascode from a replica of the catch (see the lift chain above),
which keeps the chain warm while FB is below VREF. The extracted peak fell from 1.4167 to
1.4002 V, and the trial was withdrawn for the model bench's operating point.

A fix needs the gate to follow VIN while the supply ramps, or the sink's chain to stay warm while
FB is still well below VREF. The row stays pending.

Slower supply ramps fail the row as well, through the divider's FB switch and not the sink. The
nfet_01v8_lvt switch from the FB tap to FB has its gate at VIN and must pass about 0.9 V. Its source
sits near 0.9 V, so the body effect raises its threshold, most of all at -40 C, and it stays off
while VIN is low, at the slow corner until VIN nears the bottom of its range. FB then lags 0.75 of
VOUT, the amplifier sees FB below VREF, the boost holds the gate at VSS, and VOUT follows VIN. The
0.9 V range's switch from VOUT to FB behaves alike, and PGS lags through its own switch. VOUT is
back in its window before VIN reaches 1.7 V, so the rows over 1.7 to 1.95 V hold. The refstart bench
ramps VIN in 2 us, where the bias arrives late and the late sink above dominates, so it does not
show this, and no bench ramps VIN more slowly. The datasheet tells you to raise EN only once VIN is
within its range, and the row stays pending with its 2 us figure.

Latch-up distance in the second amplifier's layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first draw of the second amplifier failed Magic's LU.3 rule in three places. The folding row
held twelve 4 um long sources with n taps only at its ends and middle, and the weak pull-up was one
41 um diffusion with two 20 um fingers, so some p diffusion lay more than 15 um from an n tap. The
folding row now has a tap between its adaptive and fixed groups on each side, which keeps it
symmetric, and XWK1 and XWK2 are two devices with a tap between them. Sharing the input pair's
dummy with the small comparator then removed a tap from the bottom row, and Magic's LU.2 found the
comparator's middle more than 15 um from a p tap. A tap now stands in the middle of the large
comparator's pair in the row above, which clears both rows.

Amplifier bench's operating point at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With half of the sense excess in the tail, the amplifier_block bench's operating point failed at
the slow corner. Gmin and source stepping gave up, and the transient operating point left INN far
from INP with the gate at VIN, while the bench still printed a gain. A sweep of INN showed that
the clamp engages between INN of 0.900 and 0.902 V there, so the gate jumps from 0.74 to 0.95 V and
the servo's 0.85 V target falls in the jump. The present amplifier converges there, but its clamp
floor still lies close to that target at the slow corner.

Model fit on the second amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first fit of the old model to the second amplifier stopped with "Each lower bound must be
strictly less than each upper bound". The old drive deck isolated the boost by sweeping INN with
VOUT at 1.3 V and at 0.6 V, and with nothing comparing VOUT any more the two sweeps were equal. The
measured boost was zero and its fit bounds collapsed. The drive deck now sweeps INN at a set of
source-gate voltages and the clamp on its own, and the model carries the adaptive bias, the clamp
and two boost stages in place of the steering and the lift.

Model bench run time
~~~~~~~~~~~~~~~~~~~~
The first nested drive sweep ran INN in 5 mV steps at twenty source-gate voltages, 4020 points,
and took 220 s of the drive deck's 250 s at tt, because every point solves the whole amplifier
and reference. Halving both grids changed no fitted parameter by more than 1%, and the drive fit
error went from 0.79 to 0.76 uA at tt, so the deck now sweeps 10 mV steps at ten voltages.

Model boost and adaptive shapes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
An exponential gate-voltage factor on the boost fitted worse than a straight line, 0.21 against
0.13 uA rms at tt, because the short boost mirrors change their current by about 75% a volt of
gate. The model uses the straight line, floored softly at zero so that it never turns negative.
A fit of the adaptive bias with a start current and a rounded knee put the start at zero at
every corner, since the growth is concave from about 0.1 mA on, so the model writes the growth as
one tanh of the pass device's saturated current.


Sink subtraction on the bias mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first sink took its subtraction from IB, twelve units of the bias mirror pulling on SINKGATE.
While the sink is off those units sit in triode, and their channel capacitance, about 0.4 pF,
couples SINKGATE to IB. Each time SINKGATE rose it kicked IB, every tail of the amplifier followed,
and FB and VREF dipped together by 13 to 15 mV within a few nanoseconds, through the input pairs'
gate capacitance. The sink then switched on and off at about 30 MHz while it held the light-load
peak (hand run of the wakeup deck at the fast corner, schematic). The subtraction now has a diode
of its own, SINKBIAS, fed by two units of PS, and the same run holds VOUT near 1.259 V without a
ripple.

Lift chain that started from off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the first sink every node of the chain started from off. In regulation the VREF side of the
comparator took more than the fold gave, so the fold node lay at its catch, the lift's diode at
ground and the pfet diode at VIN. When FB rose past the onset, the first tens of nanoamperes of
excess had to swing all three before the sink's diode could start, and the sink acted 100 to 150
ns late. At the fast corner with 0.1 mA it engaged only with FB about 18 mV past its DC onset,
and the light-load peak was 1.286 V on the schematic and 1.308 V with the amplifier extracted,
whose first layout added 35 to 74 fF of wiring to the chain's nets. A larger sink changed
nothing, which showed that the delay and not the sink's gain set the peak. Three changes fixed
it.

1. The fold gives 2.3 uA, more than the VREF side takes in regulation, so the cascode and the
   lift's diode carry about 0.3 uA and stay warm. The onset moved to the pfet diode, where 2 uA
   from PB is set against four copies of the cascode's current. Only the pfet diode and the
   sink's diode still start from off, and they charge with four and eighty times the excess.
2. The catch is an lvt nfet, which holds the fold node where the cascode still passes a trickle
   while FB is far below VREF.
3. The layout keeps the chain's devices together in two rows of their own, with local trunks,
   which cut the chain's wiring to 14 to 34 fF.

With these changes the light-load peak at the fast corner is 1.265 V on the schematic and 1.285 V
extracted, and under mismatch at 85 C it reached 1.306 V in one of 30 samples, extracted
(`signoff sim` of the peak bench). As a side effect the onsets no longer move with temperature,
because the cascode's standing current cancels in the difference. The sink's 100 uA point is
1.245 to 1.247 V at tt, slow and fast, where the first sink gave 1.246 to 1.256 V.

The catch still lies about 0.25 V under the cascode's turn-on at the fast corner, so while FB is
far below VREF the lift's diode cools, and in the worst light-load sample at 85 C it rose only
once VOUT had passed 1.26 V. A trial biased the cascode's gate from a replica of the catch and
the cascode in series at 0.12 uA, so that the cascode passes a trickle with the fold at the
catch's level. The 30 samples at 85 C then reached 1.296 V extracted, but the model bench's gain
deck no longer found its operating point at the slow corner on the extracted amplifier (its
servo ran to the gate at ground), so the trial was withdrawn.

Lift that overshoots the load's operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first lift gave about 0.34 uA per mV of FB, and with the late sink it kept lifting the gate
while VOUT came down from its peak. The gate rose past the load's operating point, from about 1.34
to 1.45 V at the fast corner, the pass device carried 60 uA against the 0.1 mA load, and the
light-load output dipped to 1.155 V before the amplifier brought the gate back (hand run of the
wakeup deck, schematic). One lift copy removed the dip but left the lagging chain. With the warm
chain, two copies of about 0.08 uA per mV each keep the output above 1.195 V, and a third dipped
it to 1.189 V at typical, so the design has two.

Clamp against the lift
~~~~~~~~~~~~~~~~~~~~~~
With FB far above VREF the first lift gave up to 12 uA, and the clamp's mirror of 16 sank only
8 uA, so the gate could pass the clamp's floor. The clamp's mirror now has 32 units. The final
lift gives more than that with FB far above VREF, so it holds the gate above the floor until VOUT
is back near its window, and the clamp takes over from there. The amplifier and dose benches'
clamp instances held FB at 1.1 V, far above VREF, so their sinks conducted fully, and the pass
current that they read as the floor came out as -2205 uA at tt. Each of those amplifier
instances now has a VOUT source of its own, apart from the pass device's, and FB sits 15 mV above
VREF, under the lift's onset, so that the benches read the clamp's floor and not the lift's hold.

Sink loop margin
~~~~~~~~~~~~~~~~
A sink of 40 units, about 48 mS from FB, crossed over at 6.3 MHz with 38 degrees at tt when it
carried 0.2 mA (sink loop bench, schematic). 30 units gave 52 to 76 degrees, but the signing run's
30 samples at tt then took only 0.409 mA at 1.28 V in one sample, whose onset lay high. The
design has 34 units with an onset some 3 mV lower, which read 47 to 70 degrees in the output
sink loop record, the least at 0.2 mA of sink at the fast corner, and 0.742 mA or more at 1.28 V
over the 30 samples, extracted.

These margins come from the record's voltage ratio, which overstates them, as the record's bench
explains. Measured at the same break with the loading kept, by double injection, the margin is well
below the record's, and with current pushed into VOUT at the fast corner the output breaks into a
small steady oscillation. No requirement is missed, since the sink is off in regulation over 0.1 to
2 mA and no ringing is left after any wake-up, load step, release or range change. The datasheet
says that nothing may push current into VOUT.

Light-load wake-up at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At the slow corner with 0.1 mA the output rises slowly past its final value and overshoots by
about 25 to 30 mV, into the span between the 2% band and the lift's onset, where neither the
lift nor the sink acts. The overshoot then decays on the amplifier's own 1 uA tail, and the
wake-up time is when it falls back into the band. With the amplifier extracted the nominal
wake-up is 4.35 us there, against 2.55 us on the schematic, and the 30 samples at the slow
corner reached 4.94 us against the 5 us row (`signoff sim` of the wakeup bench). Three lift
strengths were tried on the schematic over 30 samples at the slow corner. One lift copy gave
4.54 us at worst, two copies 4.41 us and three 4.36 us, but three dipped the light-load output at
typical to 1.189 V, so the design has two. An onset lower by about 4 mV changed the worst sample
by under 0.05 us, because its final value was itself low and its overshoot stayed under the lift.

Model bench at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the sink and lift in the amplifier, the model bench's drive deck took about 7 minutes at the
slow corner on the extracted amplifier, against about 2 at typical, because ngspice needed gmin
stepping at most points where INN lay above VREF and the lift and sink conducted. The fit leaves
those points out anyway, so the sweep now stops 40 mV above VREF and takes every second
source-gate voltage, and the slow corner's whole model bench takes about 4 minutes, with the
model's undershoot within 7.8 to 14.8 mV of the transistors' at the three corners. The row
amplifier_unity needs only the gain deck, whose DC gain times its first pole is the unity-gain
frequency, so its bench now runs that deck alone, in seconds, and so does the Miller fault.

Output range of 0.9 V
---------------------

The entries below were met while the 0.9 V range was added.

Loop margin with a feedback factor of 1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With FB taken from VOUT and the amplifier unchanged, the loop crossed over a third higher, and
the phase margin at 0.1 mA fell to 49.9 degrees at the fast corner, against 56.3 degrees in the
1.2 V range (loop bench with its break moved to VOUT, schematic). The fixed tail is now four units
of a quarter each, and in the 0.9 V range an nfet switch takes one out. The margin there is 54.1
degrees at the fast corner on the schematic and 54.7 degrees with the drawn blocks extracted
(`signoff sim` of the loop bench), against 55.2 and 55.7 degrees in the 1.2 V range.

Tail units against the bias diode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The four tail units were first 1 um wide and 8 um long, a quarter of the bias diode's W/L of
2/4. At the same gate voltage they gave 5.6% less than the diode at the slow corner and 3% less at
typical, because the longer and narrower channel has a higher threshold. The slow corner's
light-load wake-up, which decays on this tail, then took 4.47 us nominal and 4.96 us over 30
samples with the drawn blocks extracted, against the 5 us row. Units 1.05 um wide give 1.1% more
than the diode at the slow corner, 3.3% at typical and 5.8% at the fast corner, and the same
runs read 4.26 us and 4.75 us (`signoff sim` of the wakeup bench at the slow corner).

Follower held off at its gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first follower for power good's 0.9 V reference was held off by pulling its output pfets'
gate to VIN. After EN the Miller capacitor and the first stage had to bring that gate down
across the whole supply, so the tap took about 3 us to come up and was first kicked to -0.25 V,
and PG could have seen a low reference during wake-up (power-good block bench, schematic). The
output pfets are now cut at their source by a pfet switch while the gate is held at VSS, and the
tap settles about 0.5 us after EN at typical and 1 us at the slow corner.

Follower nodes resting on picoamperes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the follower off in the 1.2 V range, its tail, its mirror, its output pfets' sources and the
inner node of its enable gate rested on picoamperes. Nothing in the function changed, but every
bench that holds the comparator ran about 60% longer, the wakeup bench 50 s a run at typical
against 32 s with the comparator of the 1.2 V range alone, and the clean-clone CI run of commit
35bab11 took 40 minutes. Three minimum switches now hold those nodes at a rail while the follower
is off, and VSEL's nfet stands at the top of the enable gate's stack, which brings the run to
about 35 s.

Gain deck's false operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the same CI run the model bench's gain deck found a false operating point at the slow corner,
with the gate at VSS, 21 mA in the pass device and the servo on INN 30 V below VREF, so
model_agreement and amplifier_unity had no value there and the Miller fault could not be judged.
The tail's new units had moved Newton's starting point. A nodeset starts the servo at rest, and
the row reads 127.8 kHz at the slow corner (`signoff sim` of the model_fit bench).

Power good during a supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the 0.9 V range, with EN and VSEL tied to VIN, PG goes high during a supply ramp while VOUT is
still well below its rising threshold. The comparator's reference there is the tap of the VREF
follower, whose output cannot rise above VIN less its own drop. While VIN is low the reference
lies far below 0.844 V, and PG goes high with VOUT under its window. In the 1.2 V range the
reference is VREF itself, and on the ramps tried PG rose only with VOUT near its window. At a
steady VIN within 1.7 to 1.95 V the 0.9 V range's threshold is right. The power-good benches force
VOUT at a steady VIN and never ramp VIN with VSEL high, so no row reads this failure. The datasheet
says that PG is valid only while VIN is within its range, and that a reset released by PG must
also wait for VIN.
