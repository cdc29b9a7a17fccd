* LIAS dose corner bench in the 0.9 V range
.include cells.spice
.param vdd=1.7

* Supply, reference, enable
VIN VIN 0 {vdd}
VREFSOURCE VREFSOURCE 0 0.9
RREF VREFSOURCE VREF 10k
VENSOURCE ENSOURCE 0 PWL(0 0 1u 0 1.01u {vdd})
REN ENSOURCE EN 1k

* Range select high, 0.9 V
RSEL VIN VSEL 1k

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

.control
save v(vout) v(pg)
tran 5n 30u

* Lowest and highest VOUT over the last 6 us at 2 mA
meas tran vout_min min v(vout) from=24u to=30u
meas tran vout_max max v(vout) from=24u to=30u
echo "vout = $&vout_min"
echo "vout = $&vout_max"
meas tran pg_end find v(pg) at=30u
.endc
.end
