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

Light-load wake-up overshoot (open)
-----------------------------------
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

Wake-up spread under mismatch (open)
------------------------------------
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
