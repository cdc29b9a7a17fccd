* LIAS reference start-up bench
.include cells.spice
.param vdd=1.8

* First copy, started by EN on a settled supply
* The leaf cells are wired as the top level, with VSENSE measuring the amplifier's bias.
VIN VIN 0 {vdd}
VREFSOURCE VREFSOURCE 0 0.9
RREF VREFSOURCE VREF 10k
VENSOURCE ENSOURCE 0 PWL(0 0 1u 0 1.01u {vdd})
REN ENSOURCE EN 1k
Xreference VIN 0 EN IBAMP IBPG lias_reference
VSENSE IBAMP IBAMPIN 0
Xamplifier VIN 0 EN VSEL IBAMPIN VREF FB GATE VOUT lias_amplifier
Xpass VIN GATE VOUT lias_pass
Xdivider VIN 0 VSEL VOUT FB PGS lias_divider
Xpower_good VIN 0 EN VSEL IBPG VREF PGS PG lias_power_good
CL VOUT 0 1n
BLOAD VOUT 0 I=0.1m*min(1, max(v(VOUT), 0)/0.2)

* Range select low, 1.2 V
VSELSOURCE SELSOURCE 0 0
RSEL SELSOURCE VSEL 1k

* Second copy, on a supply ramp of 2 us from 1 us with EN tied to it through 1 kOhm
VRAMP VINRAMP 0 PWL(0 0 1u 0 3u {vdd})
RREFRAMP VREFSOURCE VREFRAMP 10k
RENRAMP VINRAMP ENRAMP 1k
Xreference_ramp VINRAMP 0 ENRAMP IBAMPR IBPGR lias_reference
VSENSERAMP IBAMPR IBAMPRIN 0
Xamplifier_ramp VINRAMP 0 ENRAMP VSEL IBAMPRIN VREFRAMP FBR GATER VOUTRAMP lias_amplifier
Xpass_ramp VINRAMP GATER VOUTRAMP lias_pass
Xdivider_ramp VINRAMP 0 VSEL VOUTRAMP FBR PGSR lias_divider
Xpower_good_ramp VINRAMP 0 ENRAMP VSEL IBPGR VREFRAMP PGSR PGR lias_power_good
CLRAMP VOUTRAMP 0 1n
BLOADRAMP VOUTRAMP 0 I=0.1m*min(1, max(v(VOUTRAMP), 0)/0.2)

.control
save v(en) v(vin) v(vinramp) v(voutramp) i(vsense) i(vsenseramp)
tran 2n 12u

* From EN at half of VIN to the last exit of the bias from 5% of its final value
let half = v(vin)[0]/2
meas tran ten_half when v(en)=$&half rise=1
meas tran ibias_final avg i(vsense) from=11u to=12u
let outside = abs(i(vsense) - ibias_final) gt 0.05*abs(ibias_final)
let t_start_us = (vecmax(outside*time) - ten_half)*1e6
if abs(ibias_final) lt 0.3u
  let t_start_us = 999
end
print t_start_us

* From the ramp reaching 90% of VIN to the same point on the second copy
* A reference that is up before the supply has settled counts as zero.
let near = 0.9*v(vin)[0]
meas tran tramp when v(vinramp)=$&near rise=1
meas tran ibias_ramp_final avg i(vsenseramp) from=11u to=12u
let outside_ramp = abs(i(vsenseramp) - ibias_ramp_final) gt 0.05*abs(ibias_ramp_final)
let t_start_us = (vecmax(outside_ramp*time) - tramp)*1e6
if t_start_us lt 0
  let t_start_us = 0
end
if abs(ibias_ramp_final) lt 0.3u
  let t_start_us = 999
end
print t_start_us

* Highest VOUT of the second copy on the ramp
meas tran vout_peak max v(voutramp) from=1u to=12u
.endc
.end
