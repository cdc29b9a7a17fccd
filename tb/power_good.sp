* LIAS power-good bench
.include environment.spice
.param vdd=1.8

* Load of the first regulator
* 0.1 mA, for PG while VOUT comes up after enable
VPROFILE ILOAD 0 0.1m

* Second regulator with its output forced
* VOUT steps from 1.2 to 1.14 V, falls to 1.03 V and rises to 1.17 V at 2 mV/us, slow against
* the deglitch time. The ramps span only the thresholds' windows, to keep the run short. It
* shares the supply and the enable source, with its own VREF resistor.
RREFFORCED VREFSOURCE VREFFORCED 10k
Xforced VIN 0 EN VSEL VREFFORCED VOUTFORCED PGFORCED lias
VFORCE VOUTFORCED 0 PWL(0 1.2 15u 1.2 18u 1.14 73u 1.03 143u 1.17)
CPGFORCED PGFORCED 0 50f
RPGFORCED PGFORCED 0 1meg

.control
save v(vout) v(pg) v(vin) v(en) v(pgforced) v(voutforced)

* Step at most 50 ns
* The forced ramp moves 0.1 mV in a step, and the mismatch rows run this deck 30 times.
tran 50n 145u

* Highest PG after enable while VOUT is still under 1.1 V
let half = v(vin)[0]/2
meas tran ten_half when v(en)=$&half rise=1
meas tran tvout_good when v(vout)=1.1 rise=1
meas tran pg_early_max max v(pg) from=ten_half to=tvout_good

* Forced VOUT where PG falls and where it rises again
meas tran tpg_fall when v(pgforced)=$&half fall=1 from=18u
meas tran pg_fall_vout find v(voutforced) at=tpg_fall
meas tran tpg_rise when v(pgforced)=$&half rise=1 from=73u
meas tran pg_rise_vout find v(voutforced) at=tpg_rise
.endc
.end
