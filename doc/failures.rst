Design failures
===============

Each entry is a failure met while the first-cut schematic was designed, with its cause and
the fix that is now in the cells. Figures are from the schematic.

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
