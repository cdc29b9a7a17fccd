* LIAS shutdown current bench
.include environment.spice
.param vdd=1.95 ten=100u

* Load
* EN stays low for the whole run, and the sink asks for 0.1 mA
VPROFILE ILOAD 0 0.1m

.control
save v(vout) i(vin) v(pg)
tran 20n 20u
meas tran ivin avg i(vin) from=10u to=20u
let ishdn_ua = -ivin*1e6
print ishdn_ua
meas tran vout_max max v(vout) from=10u to=20u
meas tran pg_max max v(pg) from=0 to=20u
.endc
.end
