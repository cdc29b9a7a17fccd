Power-good block bench
.include ../cells/lias_power_good.spice

* Set defaults
* Run the slow corner with --param ib=0.35u to see the reference's low current. For the dose
* corner, run LIAS_CORNER=dose python3 -m lias.benches power_good_block.
.param vdd=1.8 ib=0.5u
.option method=gear

* Drive supply, enable, bias and reference
VSUPPLY vin 0 {vdd}
VENABLE enable_source 0 PWL(0 0 2u 0 2.01u {vdd} 216u {vdd} 216.01u 0)
RENABLE enable_source en 1k
IBIAS vin ib PWL(0 0 3u 0 3.01u {ib})
VREFERENCE reference_source 0 0.9
RREFERENCE reference_source vref 10k

* Range select low, 1.2 V
VSELSOURCE SELSOURCE 0 0
RSEL SELSOURCE VSEL 1k

* Drive sense input
* Dip for 2 us, step down for the deglitch, ramp up and down at 0.25 mV/us, then step up.
VSENSE pgs 0 PWL(0 0.96 10u 0.96 10.01u 0.84 12u 0.84 12.01u 0.96 16u 0.96 16.01u 0.84
+ 23u 0.84 23.01u 0.892 87u 0.908 89u 0.908 89.01u 0.89 209u 0.86 212u 0.86 212.01u 0.96)

* Load cell
XDUT vin 0 en VSEL ib vref pgs pg lias_power_good
CLOAD pg 0 50f
RLOAD pg 0 1meg

* Add a cell in the 0.9 V range
* It has its own supply, bias and reference, so that each range's current is measured apart.
* VREF0V9 rises to 0.9 V after the bias and steps by 10 mV at 12 us. The tap's overshoot on that
* step shows the follower's phase margin, under 10% above 60 degrees.
VSUPPLY0V9 vin0v9 0 {vdd}
IBIAS0V9 vin0v9 ib0v9 PWL(0 0 3u 0 3.01u {ib})
VREFERENCE0V9 reference_source0v9 0 PWL(0 0 4u 0 4.01u 0.9 12u 0.9 12.01u 0.91)
RREFERENCE0V9 reference_source0v9 vref0v9 10k
RSEL0V9 vin0v9 vsel0v9 1k
VSENSE0V9 pgs0v9 0 0.9
XDUT0V9 vin0v9 0 en vsel0v9 ib0v9 vref0v9 pgs0v9 pg0v9 lias_power_good
CLOAD0V9 pg0v9 0 50f
RLOAD0V9 pg0v9 0 1meg

.save v(vin) v(pg) v(pgs) v(vref) v(en) i(vsupply)
.save v(pg0v9) v(xdut0v9.tap) i(vsupply0v9)

.control
echo "power_good_block: running transient"
tran 10n 218u 0 50n
let half = v(vin)[0] / 2

* Measure shutdown and idle currents
* Subtract the resistive load from the supply current, because it is not the cell's own.
let supply = -i(vsupply) - v(pg) / 1meg
meas tran ishdn avg supply from=1u to=2u
meas tran iq avg supply from=8u to=10u
let ishdn_na = ishdn * 1e9
let iq_ua = iq * 1e6

* Measure wake-up hold
meas tran pg_early_max max v(pg) from=2u to=3u
meas tran t_on when v(pg)=$&half rise=1 td=3u
let t_on_us = (t_on - 3u) * 1e6

* Measure short dip and deglitch
meas tran pg_dip_min min v(pg) from=10u to=14u
meas tran t_fall when v(pg)=$&half fall=1 td=16u
let t_deglitch_us = (t_fall - 16.005u) * 1e6

* Measure thresholds on slow ramps
* The falling reading lags the comparator by the deglitch times 0.25 mV/us, about 1.3 mV.
meas tran t_rise when v(pg)=$&half rise=1 td=23u
meas tran pgs_rise find v(pgs) at=$&t_rise
meas tran vref_rise find v(vref) at=$&t_rise
let vth_rise_mv = (pgs_rise - vref_rise) * 1e3
meas tran t_fall_ramp when v(pg)=$&half fall=1 td=89u
meas tran pgs_fall find v(pgs) at=$&t_fall_ramp
meas tran vref_fall find v(vref) at=$&t_fall_ramp
let vth_fall_mv = (pgs_fall - vref_fall) * 1e3

* Measure rise delay and enable release
meas tran t_rise_step when v(pg)=$&half rise=1 td=212u
let t_rise_us = (t_rise_step - 212.005u) * 1e6
meas tran t_enable_fall when v(en)=$&half fall=1 td=214u
meas tran t_pg_off when v(pg)=$&half fall=1 td=214u
let t_off_ns = (t_pg_off - t_enable_fall) * 1e9

* Measure the 0.9 V range's currents
* The follower and its string are on while EN and VSEL are high, and take nothing in shutdown.
let supply0v9 = -i(vsupply0v9) - v(pg0v9) / 1meg
meas tran ishdn0v9 avg supply0v9 from=1u to=2u
meas tran iq0v9 avg supply0v9 from=10u to=12u
let ishdn_0v9_na = ishdn0v9 * 1e9
let iq_0v9_ua = iq0v9 * 1e6

echo "power_good_block: results"
print vth_rise_mv vth_fall_mv t_deglitch_us pg_dip_min pg_early_max t_on_us t_rise_us t_off_ns iq_ua ishdn_na
print iq_0v9_ua ishdn_0v9_na

* Measure the follower's step response
* Run again to 18 us with steps of 5 ns, because steps of 50 ns add a false overshoot of several
* percent to a loop that settles in about 1 us.
echo "power_good_block: running step response"
tran 2n 18u 0 5n
meas tran tap_before avg v(xdut0v9.tap) from=10u to=12u
meas tran tap_peak max v(xdut0v9.tap) from=12u to=16u
meas tran tap_after avg v(xdut0v9.tap) from=16.5u to=18u
let tap_ratio = tap_after / 0.91
let tap_overshoot_pct = (tap_peak - tap_after) / (tap_after - tap_before) * 100
print tap_ratio tap_overshoot_pct
.endc

.end
