* LIAS leakage bench
.include environment.spice
.param vdd=1.95 select=0

* Load
* 0.1 mA throughout, the light load at which the bias nodes carry least
VPROFILE ILOAD 0 0.1m

.control
save v(vout) v(pg)

* Settle for 4 ms at 0.1 mA
* The boost diodes discharge through their own channels after the wake-up, so at 20 us they
* still carry about ten times their final current, and the clamp's diode is 10% high at 1 ms.
* At 4 ms every current under 1 uA is within 1% of its value at 10 ms, and steps of 200 and
* 500 ns give the same currents. Only the last 0.5 ms is kept, because lias.leakage adds a
* save card for every device.
tran 500n 4m 3.5m

* Check that the output has settled
meas tran vout_early avg v(vout) from=3.5m to=3.6m
meas tran vout_late avg v(vout) from=3.9m to=4m
meas tran pg avg v(pg) from=3.9m to=4m
echo "vout = $&vout_late"
let drift_uv = (vout_late - vout_early)*1e6
print drift_uv
print pg

* Write the settled operating point
write leakage.raw
.endc
.end
