* LIAS wake-up bench
.include environment.spice
.param vdd=1.8 select=0

* Load of 1 mA on the first regulator
VPROFILE ILOAD 0 1m

* Second regulator at 0.1 mA for the light-load overshoot
* It shares the supply and the enable source, with its own VREF resistor and load.
RREFLIGHT VREFSOURCE VREFLIGHT 10k
Xlight VIN 0 EN VSEL VREFLIGHT VOUTLIGHT PGLIGHT lias
CLLIGHT VOUTLIGHT 0 1n
BLIGHT VOUTLIGHT 0 I=0.1m*min(1, max(v(VOUTLIGHT), 0)/0.2)
CPGLIGHT PGLIGHT 0 50f

.control
save v(vout) v(voutlight) v(en) v(vin) v(pg) v(pglight)
tran 5n 12u

* Write the waveforms for the wake-up time
* python3 -m lias.post wakeup reads this file from the run folder and prints the wake-up time
* of both regulators and the light-load dip.
write wakeup.raw v(en) v(vin) v(vout) v(voutlight)

* Find EN at half of VIN
let half = v(vin)[0]/2
meas tran ten_half when v(en)=$&half rise=1

* Highest VOUT after enable
meas tran vout_peak max v(vout) from=ten_half to=12u
meas tran vout_peak_light max v(voutlight) from=ten_half to=12u

* Measure PG while VOUT is under 1.1 V
* Both regulators print pg_early_max, at 1 mA and at 0.1 mA.
meas tran tvout_good when v(vout)=1.1 rise=1
meas tran pg_early_max max v(pg) from=ten_half to=tvout_good
meas tran tvout_good_light when v(voutlight)=1.1 rise=1
meas tran pg_early_max max v(pglight) from=ten_half to=tvout_good_light
.endc
.end
