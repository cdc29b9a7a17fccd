* LIAS wake-up bench at 2 mA
.include environment.spice
.param vdd=1.8 select=0

* Load of 2 mA
* The wakeup bench carries 1 and 0.1 mA. This deck has the heavy end apart, since the mismatch
* runs of the wakeup bench need only the other two.
VPROFILE ILOAD 0 2m

.control
save v(vout) v(en) v(vin)
tran 5n 12u

* Write the waveforms for the wake-up time
* python3 -m lias.post wakeup_heavy reads this file from the run folder and prints t_wake_heavy_us.
write wakeup_heavy.raw v(en) v(vin) v(vout)
.endc
.end
