* LIAS power-good bench
.include cells.spice
.param vdd=1.8

* Drive supply and enable
* EN rises at 1 us with 10 ns edges through 1 kOhm.
VIN VIN 0 {vdd}
VENSOURCE ENSOURCE 0 PWL(0 0 1u 0 1.01u {vdd})
REN ENSOURCE EN 1k

* Force the outputs of two regulators
* With VOUT held by a source, the amplifier and the pass device change only that source's
* current and load VREF with a gate alone, so neither can move a threshold. Each instance is
* therefore the reference, the divider and power good, wired as in lias with its wire estimates,
* and IBAMP ends in a copy of the amplifier's bias diode. Both ranges run side by side.

* Force the 1.2 V range
* VSEL is low and VREF is 0.9 V through 10 kOhm. VOUT steps from 1.2 to 1.14 V, falls to 1.03 V
* and rises to 1.17 V at 2 mV/us, slow against the deglitch time. The ramps span only the
* thresholds' windows, to keep the run short.
VREFSOURCE VREFSOURCE 0 0.9
RREF VREFSOURCE VREF 10k
VSELSOURCE SELSOURCE 0 0
RSEL SELSOURCE VSEL 1k
Xreference VIN 0 EN IBAMP IBPG lias_reference
Xdivider VIN 0 VSEL VOUT FB PGS lias_divider
Xpower_good VIN 0 EN VSEL IBPG VREF PGS PG lias_power_good
XIBAMP IBAMP IBAMP 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_ibamp IBAMP 0 10f
Cwire_ibpg IBPG 0 10f
Cwire_fb FB 0 10f
Cwire_pgs PGS 0 10f
VFORCE VOUT 0 PWL(0 1.2 15u 1.2 18u 1.14 73u 1.03 143u 1.17)
CPG PG 0 50f
RPG PG 0 1meg

* Force the 0.9 V range
* VSEL is held high through 1 kOhm. Step VREF0V9 from 0 to 0.9 V at 5 us, after power good has
* its bias, so that the follower of VREF reaches the tap in the transient and no operating point
* hands it its answer. VOUT0V9 steps from 0.9 to 0.845 V, falls to 0.7675 V and rises to 0.8825 V
* at 2 mV/us, 20 mV beyond each threshold's window.
VREFSOURCE0V9 VREFSOURCE0V9 0 PWL(0 0 5u 0 5.01u 0.9)
RREF0V9 VREFSOURCE0V9 VREF0V9 10k
RSEL0V9 VIN VSEL0V9 1k
Xreference0v9 VIN 0 EN IBAMP0V9 IBPG0V9 lias_reference
Xdivider0v9 VIN 0 VSEL0V9 VOUT0V9 FB0V9 PGS0V9 lias_divider
Xpower_good0v9 VIN 0 EN VSEL0V9 IBPG0V9 VREF0V9 PGS0V9 PG0V9 lias_power_good
XIBAMP0V9 IBAMP0V9 IBAMP0V9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_ibamp0v9 IBAMP0V9 0 10f
Cwire_ibpg0v9 IBPG0V9 0 10f
Cwire_fb0v9 FB0V9 0 10f
Cwire_pgs0v9 PGS0V9 0 10f
VFORCE0V9 VOUT0V9 0 PWL(0 0.9 15u 0.9 18u 0.845 56.75u 0.7675 114.25u 0.8825)
CPG0V9 PG0V9 0 50f
RPG0V9 PG0V9 0 1meg

.control
save v(vin) v(pg) v(vout) v(pg0v9) v(vout0v9)

* Step at most 50 ns
* The forced ramps move 0.1 mV in a step, and the mismatch rows run this deck 30 times.
echo "power_good: running transient"
tran 50n 145u
let half = v(vin)[0]/2

* Find the 1.2 V range's thresholds
meas tran tpg_fall when v(pg)=$&half fall=1 from=18u
meas tran pg_fall_vout find v(vout) at=tpg_fall
meas tran tpg_rise when v(pg)=$&half rise=1 from=73u
meas tran pg_rise_vout find v(vout) at=tpg_rise

* Find the 0.9 V range's thresholds
meas tran tpg_fall_0v9 when v(pg0v9)=$&half fall=1 from=18u
meas tran pg_fall_vout_0v9 find v(vout0v9) at=tpg_fall_0v9
meas tran tpg_rise_0v9 when v(pg0v9)=$&half rise=1 from=56.75u
meas tran pg_rise_vout_0v9 find v(vout0v9) at=tpg_rise_0v9
echo "power_good: done"
.endc
.end
