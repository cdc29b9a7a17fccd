* LIAS light-load wake-up peak bench
.include environment.spice
.param vdd=1.8 select=0

* Load of 0.1 mA
* The wakeup bench carries the same regulator beside two others. This deck has it alone, for the
* mismatch runs of the peak, which need no wake-up time.
VPROFILE ILOAD 0 0.1m

.control
save v(vout) v(en) v(vin)
tran 5n 8u

* Find EN at half of VIN
let half = v(vin)[0]/2
meas tran ten_half when v(en)=$&half rise=1

* Highest VOUT after enable
meas tran vout_peak_light max v(vout) from=ten_half to=8u
.endc
.end
