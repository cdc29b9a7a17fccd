* LIAS load step bench in the 0.9 V range
.include environment.spice
.param vdd=1.8 select=1

* Load profile
* 0.1 mA, a step to 2 mA with 2 us edges at 14 us, and back at 30 us
VPROFILE ILOAD 0 PWL(0 0.1m 14u 0.1m 16u 2m 30u 2m 32u 0.1m)

.control
save v(vout) v(pg) v(vin)
tran 5n 46u

* Undershoot below the settled 0.1 mA level
meas tran vout_before avg v(vout) from=12u to=14u
meas tran vout_low min v(vout) from=14u to=30u
let undershoot_mv = (vout_before - vout_low)*1e3
print undershoot_mv

* Overshoot on the release
meas tran vout_heavy avg v(vout) from=28u to=30u
meas tran vout_high max v(vout) from=30u to=46u
let overshoot_mv = (vout_high - vout_heavy)*1e3
print overshoot_mv

* Power good through both steps
meas tran pg_min min v(pg) from=14u to=46u

.endc
.end
