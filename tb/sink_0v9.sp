* LIAS output sink bench in the 0.9 V range
.include cells.spice
.param vdd=1.8

* Supply and enable
VIN VIN 0 {vdd}
VENSOURCE ENSOURCE 0 PWL(0 0 1u 0 1.01u {vdd})
REN ENSOURCE EN 1k

* Range select high, 0.9 V
RSEL VIN VSEL 1k

* Reference, 0.9 V through 10 kOhm
VREFSOURCE VREFSOURCE 0 0.9
RREF VREFSOURCE VREF 10k

* Onset, VOUT forced from 0.9 V rising at 10 mV/us
* FB is VOUT itself in this range. VSENSE carries the sink's current and the Miller capacitor's
* 0.1 uA.
Xreference VIN 0 EN IB IBPG lias_reference
Xamplifier VIN 0 EN VSEL IB VREF FB GATE SINK lias_amplifier
Xpass VIN GATE VOUT lias_pass
Xdivider VIN 0 VSEL VOUT FB PGS lias_divider
VOUT VOUT 0 PWL(0 0.9 5u 0.9 13u 0.98)
VSENSE VOUT SINK 0
RPG IBPG 0 100k

.control
save i(vsense) v(vout)
tran 20n 13u

* Find the onset at 100 uA
* Take the lowest VOUT on the ramp where the sink carries 100 uA, as tb/sink.sp does. A sink
* already on at 0.9 V reads 0.9 V, and one that never reaches 100 uA reads 999 V, so either
* fails its row.
let above = (time ge 5u) and (i(vsense) ge 100u)
let vout_onset_0v9 = vecmin(above*v(vout) + (1 - above)*999)
print vout_onset_0v9
.endc
.end
