* LIAS shutdown current bench
.include environment.spice
.include range.spice
.param vdd=1.95 select=0 ten=100u

* Load
* EN stays low for the whole run, and the sink asks for 0.1 mA
VPROFILE ILOAD 0 0.1m

.control
save v(vout) i(vin) v(pg) v(vout0v9) i(vin0v9)
tran 20n 20u
meas tran ivin avg i(vin) from=10u to=20u
let ishdn_ua = -ivin*1e6
print ishdn_ua
meas tran vout_max max v(vout) from=10u to=20u
meas tran pg_max max v(pg) from=0 to=20u

* Measure the 0.9 V regulator on its own supply
meas tran ivin_0v9 avg i(vin0v9) from=10u to=20u
let ishdn_0v9_ua = -ivin_0v9*1e6
print ishdn_0v9_ua
meas tran vout_max_0v9 max v(vout0v9) from=10u to=20u
.endc
.end
