* LIAS bench environment

.include cells.spice

* Supply, reference and enable
* EN rises at ten with 10 ns edges through 1 kOhm, VREF is 0.9 V through 10 kOhm.
.param ten=1u
VIN VIN 0 {vdd}
VREFSOURCE VREFSOURCE 0 0.9
RREF VREFSOURCE VREF 10k
VENSOURCE ENSOURCE 0 PWL(0 0 {ten} 0 {ten+10n} {vdd})
REN ENSOURCE EN 1k

* Range select
* VSEL follows VIN through 1 kOhm where the bench sets select=1, for the 0.9 V range, and sits at
* VSS where it sets select=0. Every bench that includes this file sets select with vdd.
ESELECT SELSOURCE 0 VIN 0 {select}
RSEL SELSOURCE VSEL 1k

* Regulator
Xdut VIN 0 EN VSEL VREF VOUT PG lias

* Load
* 1 nF of decoupling and a sink that follows v(ILOAD) in amperes and collapses below 0.2 V,
* so shutdown never drags VOUT negative. VLOAD measures the load current.
CL VOUT 0 1n
VLOAD VOUT SINK 0
BLOAD SINK 0 I=v(ILOAD)*min(1, max(v(SINK), 0)/0.2)
CPG PG 0 50f
RPG PG 0 1meg
