* LIAS dose corner bench
.include cells.spice
.param vdd=1.7

* Supply, reference, enable
VIN VIN 0 {vdd}
VREFSOURCE VREFSOURCE 0 0.9
RREF VREFSOURCE VREF 10k
VENSOURCE ENSOURCE 0 PWL(0 0 1u 0 1.01u {vdd})
REN ENSOURCE EN 1k

* Range select low, 1.2 V
VSELSOURCE SELSOURCE 0 0
RSEL SELSOURCE VSEL 1k

* Regulator
Xdut VIN 0 EN VSEL VREF VOUT PG lias

* Load
* 0.1 mA through start-up, then 2 mA after a 2 us edge at 12 us
VPROFILE ILOAD 0 PWL(0 0.1m 12u 0.1m 14u 2m)
CL VOUT 0 1n
VLOAD VOUT SINK 0
BLOAD SINK 0 I=v(ILOAD)*min(1, max(v(SINK), 0)/0.2)
CPG PG 0 50f
RPG PG 0 1meg

* Clamp, FB 15 mV above VREF so that the amplifier lifts the gate and the lift stays off
* The lift starts some 20 mV above VREF and gives more than the clamp sinks, so a higher FB
* would read the lift's hold on the gate and not the clamp's floor.
* The clamp alone holds the gate, so the pass device carries its floor into VOUTCLAMP at 1.2 V.
Xreference_clamp VIN 0 EN IBCLAMP IBPGCLAMP lias_reference
Xamplifier_clamp VIN 0 EN VSEL IBCLAMP VREF INNCLAMP GATECLAMP SINKCLAMP lias_amplifier
Xpass_clamp VIN GATECLAMP VOUTCLAMP lias_pass
VINNCLAMP INNCLAMP 0 0.915
VOUTCLAMP VOUTCLAMP 0 1.2
* The output sink conducts fully here, so the amplifier's VOUT has a source of its own.
VSINKCLAMP SINKCLAMP 0 1.2
RPGCLAMP IBPGCLAMP 0 100k

.control
save v(vout) v(pg) i(voutclamp)
tran 5n 30u

* Lowest and highest VOUT over the last 6 us at 2 mA
meas tran vout_min min v(vout) from=24u to=30u
meas tran vout_max max v(vout) from=24u to=30u
echo "vout = $&vout_min"
echo "vout = $&vout_max"
meas tran pg_end find v(pg) at=30u

* Pass current at the clamp
meas tran iclamp avg i(voutclamp) from=24u to=30u
let floor_ua = iclamp*1e6
print floor_ua
.endc
.end
