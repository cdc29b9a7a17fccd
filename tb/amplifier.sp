* LIAS amplifier block bench
.include cells.spice
.param vdd=1.8

* Supply and enable, each amplifier biased by its own reference
VIN VIN 0 {vdd}
REN VIN EN 1k
VINP INP 0 0.9
VOUT VOUT 0 1.2

* Range select low, 1.2 V
VSELSOURCE SELSOURCE 0 0
RSEL SELSOURCE VSEL 1k

* Open loop, held at a gate of 0.85 V by a slow servo on INN
* The servo integrates the gate error on CSERVO for the operating point and is shorted for ac.
Xreference_open VIN 0 EN IBOPEN IBPGOPEN lias_reference
Xopen VIN 0 EN VSEL IBOPEN INP INNOPEN GATEOPEN VOUT lias_amplifier
Xpass_open VIN GATEOPEN VOUT lias_pass
GSERVO SERVO 0 GATEOPEN TARGET 1m
VTARGET TARGET 0 0.85
CSERVO SERVO 0 1
RSERVO SERVO 0 1T
BINN INNOPEN 0 V=0.9+v(SERVO)+v(TEST)
VTEST TEST 0 dc 0 ac 1
RPGOPEN IBPGOPEN 0 100k

* Boost, FB far below VREF so that both stages conduct fully
* The gate sits 0.9 V below VIN, where the pass device carries well over its floor and the
* clamp is off.
Xreference_boost VIN 0 EN IBBOOST IBPGBOOST lias_reference
Xboost VIN 0 EN VSEL IBBOOST INP INNBOOST GATEBOOST VOUTBOOST lias_amplifier
VINNBOOST INNBOOST 0 0.4
VGATEBOOST GATEBOOST 0 {vdd-0.9}
VOUTBOOST VOUTBOOST 0 0.5
RPGBOOST IBPGBOOST 0 100k

* Clamp, FB 15 mV above VREF so that the amplifier lifts the gate and the lift stays off
* The lift starts some 20 mV above VREF and gives more than the clamp sinks, so a higher FB
* would read the lift's hold on the gate and not the clamp's floor.
* The clamp alone holds the gate, so the pass device carries its floor into VOUT at 1.2 V.
Xreference_clamp VIN 0 EN IBCLAMP IBPGCLAMP lias_reference
Xclamp VIN 0 EN VSEL IBCLAMP INP INNCLAMP GATECLAMP SINKCLAMP lias_amplifier
Xpass_clamp VIN GATECLAMP VOUTCLAMP lias_pass
VINNCLAMP INNCLAMP 0 0.915
VOUTCLAMP VOUTCLAMP 0 1.2
* The output sink conducts fully here, so the amplifier's VOUT has a source of its own.
VSINKCLAMP SINKCLAMP 0 1.2
RPGCLAMP IBPGCLAMP 0 100k

.control
op
let offset_mv = (v(innopen) - 0.9)*1000
let tail_v = v(xopen.tail)
let boost_ua = -i(vgateboost)*1e6
let floor_ua = i(voutclamp)*1e6
print offset_mv tail_v boost_ua floor_ua

* Gain and poles of the open amplifier into its compensation and pass gate
ac dec 20 1 1g
let gain = v(gateopen)/v(test)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac a0_db find gain_db at=1
let corner_db = a0_db - 3
meas ac p1_hz when gain_db=corner_db fall=1
meas ac p2_hz when phase=-135 fall=1
meas ac fu_hz when gain_db=0 fall=1
.endc
.end
