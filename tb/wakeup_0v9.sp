* LIAS wake-up bench in the 0.9 V range
.include cells.spice
.param vdd=1.8

* Supply, reference and enable
* EN rises at 1 us with 10 ns edges through 1 kOhm, VREF is 0.9 V through 10 kOhm, as in the
* environment.
VIN VIN 0 {vdd}
VREFSOURCE VREFSOURCE 0 0.9
VENSOURCE ENSOURCE 0 PWL(0 0 1u 0 1.01u {vdd})
REN ENSOURCE EN 1k

* Range select high, 0.9 V
RSEL VIN VSEL 1k

* Regulator at 1 mA
RREF VREFSOURCE VREF 10k
X0v9 VIN 0 EN VSEL VREF VOUT0V9 PG0V9 lias
CL VOUT0V9 0 1n
BLOAD VOUT0V9 0 I=1m*min(1, max(v(VOUT0V9), 0)/0.2)
CPG PG0V9 0 50f
RPG PG0V9 0 1meg

* Regulator at 0.1 mA
* Each regulator has its own VREF resistor, so that one amplifier's kicks cannot reach the other.
RREFLIGHT VREFSOURCE VREFLIGHT 10k
Xlight0v9 VIN 0 EN VSEL VREFLIGHT VOUTLIGHT0V9 PGLIGHT0V9 lias
CLLIGHT VOUTLIGHT0V9 0 1n
BLIGHT VOUTLIGHT0V9 0 I=0.1m*min(1, max(v(VOUTLIGHT0V9), 0)/0.2)
CPGLIGHT PGLIGHT0V9 0 50f
RPGLIGHT PGLIGHT0V9 0 1meg

.control
save v(vout0v9) v(voutlight0v9) v(en) v(vin)
tran 5n 12u

* Write the waveforms for the wake-up figures
* python3 -m lias.post wakeup_0v9 reads this file from the run folder and prints the wake-up
* time of both regulators and the light-load peak.
write wakeup_0v9.raw v(en) v(vin) v(vout0v9) v(voutlight0v9)
.endc
.end
