* LIAS output sink bench
.include cells.spice
.param vdd=1.8

* Supply and enable
VIN VIN 0 {vdd}
VENSOURCE ENSOURCE 0 PWL(0 0 1u 0 1.01u {vdd})
REN ENSOURCE EN 1k

* Range select low, 1.2 V
VSELSOURCE SELSOURCE 0 0
RSEL SELSOURCE VSEL 1k

* Reference, 0.9 V through 10 kOhm to each regulator
* Each regulator has its own resistor, so that the kicks that one amplifier's input pairs give
* VREF cannot reach the other.
VREFSOURCE VREFSOURCE 0 0.9
RREFONSET VREFSOURCE VREFONSET 10k
RREFCAPACITY VREFSOURCE VREFCAPACITY 10k

* Onset, VOUT forced from 1.2 V rising at 10 mV/us
* VSENSEONSET carries the sink's current and the Miller capacitor's 0.1 uA.
Xreference_onset VIN 0 EN IBONSET IBPGONSET lias_reference
Xonset VIN 0 EN VSEL IBONSET VREFONSET FBONSET GATEONSET SINKONSET lias_amplifier
Xpass_onset VIN GATEONSET VOUTONSET lias_pass
Xdivider_onset VIN 0 VSEL VOUTONSET FBONSET PGSONSET lias_divider
VOUTONSET VOUTONSET 0 PWL(0 1.2 5u 1.2 13u 1.28)
VSENSEONSET VOUTONSET SINKONSET 0
RPGONSET IBPGONSET 0 100k

* Capacity, VOUT held at 1.28 V
Xreference_capacity VIN 0 EN IBCAPACITY IBPGCAPACITY lias_reference
Xcapacity VIN 0 EN VSEL IBCAPACITY VREFCAPACITY FBCAPACITY GATECAPACITY SINKCAPACITY lias_amplifier
Xpass_capacity VIN GATECAPACITY VOUTCAPACITY lias_pass
Xdivider_capacity VIN 0 VSEL VOUTCAPACITY FBCAPACITY PGSCAPACITY lias_divider
VOUTCAPACITY VOUTCAPACITY 0 1.28
VSENSECAPACITY VOUTCAPACITY SINKCAPACITY 0
RPGCAPACITY IBPGCAPACITY 0 100k

.control
save i(vsenseonset) i(vsensecapacity) v(voutonset)
tran 20n 13u

* Find the onset at 100 uA
* Take the lowest VOUT on the ramp where the sink carries 100 uA, which is the first crossing
* because the ramp rises steadily. A sink already on at 1.2 V reads 1.2 V, and one that never
* reaches 100 uA reads 999 V, so either fails its row.
let above = (time ge 5u) and (i(vsenseonset) ge 100u)
let vout_onset = vecmin(above*v(voutonset) + (1 - above)*999)
print vout_onset

* Take the capacity once settled
* The gate saws between the lift and the floor clamp, which moves the sink by a few percent, so
* the window spans many of its periods.
meas tran sink_capacity avg i(vsensecapacity) from=9u to=13u
let capacity_ma = sink_capacity*1e3
print capacity_ma
.endc
.end
