* LIAS supply rejection bench
.include cells.spice
.param vdd=1.8

* Supply with ripple, reference, enable tied high
VIN VIN 0 {vdd} ac 1
VREFSOURCE VREFSOURCE 0 0.9
RREF VREFSOURCE VREF 10k
REN VIN EN 1k

* Range select low, 1.2 V
VSELSOURCE SELSOURCE 0 0
RSEL SELSOURCE VSEL 1k

* Regulator with 1 nF and 1 mA
Xdut VIN 0 EN VSEL VREF VOUT PG lias
CL VOUT 0 1n
ILOAD VOUT 0 1m
CPG PG 0 50f
RPG PG 0 1meg

.control
op
print v(vout) v(xdut.gate)
ac dec 10 100 10meg
let rejection = -db(v(vout)/v(vin))
meas ac psrr_db find rejection at=10k
.endc
.end
