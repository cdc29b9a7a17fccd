LIAS reference block bench

.include ../cells/lias_reference.spice

.param vdd=1.8
.csparam supply={vdd}

* Integrate with gear, because trapezoidal steps ring by 5 % in the idle copy while the other ramps
.option method=gear

* Step the enable at a steady supply
VIN VIN 0 {vdd}
VEN ENS 0 PULSE(0 {vdd} 2u 10n 10n 20u 40u)
REN ENS EN 1k
XDUT VIN 0 EN AMP PG lias_reference

* Load the outputs as their users do
VAMP AMP AMPD 0
XLA AMPD AMPD 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
VPG PG PGD 0
XLP PGD PGD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ramp the supply with the enable tied high
VRAMP VR 0 PWL(0 0 10u {vdd})
RENR VR ENR 1k
XRAMP VR 0 ENR AMPR PGR lias_reference
VAMPR AMPR AMPRD 0
XLAR AMPRD AMPRD 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
VPGR PGR PGRD 0
XLPR PGRD PGRD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
* Save only ports, because an extracted cell has no device names to probe
save v(EN) v(VR) i(VIN) i(VAMP) i(VPG) i(VAMPR)

* Run the enable step and the supply ramp together
echo "bench: transient, enable step at 2 us, supply ramp over 10 us"
tran 5n 14u 0 20n

* Read shutdown and settled currents
meas tran shutdown avg i(VIN) from=1.5u to=1.9u
meas tran amp avg i(VAMP) from=13u to=14u
meas tran pg avg i(VPG) from=13u to=14u
let own = -i(VIN) - i(VAMP) - i(VPG)
meas tran idd avg own from=13u to=14u
meas tran ampramp avg i(VAMPR) from=13u to=14u
meas tran amppeak max i(VAMP) from=2u to=14u

* Time the start from the enable
* Settled means IBAMP stays within 5 % of its final value from then on.
echo "bench: measuring"
let half = supply / 2
meas tran enable when v(EN)=$&half rise=1
let error = abs(i(VAMP) / amp - 1)
meas tran settled when error=0.05 cross=last

* Time the start from the supply ramp
* Count from VIN reaching 95 % of vdd. The figure is negative when IBAMP has settled before.
let near = 0.95 * supply
meas tran rampup when v(VR)=$&near rise=1
let errorramp = abs(i(VAMPR) / ampramp - 1)
meas tran settledramp when errorramp=0.05 cross=last

* Report the figures
let iamp_ua = amp * 1e6
let iamp_ramp_ua = ampramp * 1e6
let ipg_ua = pg * 1e6
let t_start_us = (settled - enable) * 1e6
let t_ramp_us = (settledramp - rampup) * 1e6

* Flag a copy that never started
* A copy stuck at zero current still shows a band crossing in its own noise, so report 999.
if amp < 0.1e-6
  echo "bench: the enable copy did not start"
  let t_start_us = 999
end
let ramplow = 0
if ampramp < 0.1e-6
  let ramplow = 1
end
if ampramp < 0.5 * amp
  let ramplow = 1
end
if ramplow > 0
  echo "bench: the ramp copy did not start"
  let t_ramp_us = 999
end

let idd_ua = idd * 1e6
let iamp_peak_ua = amppeak * 1e6
let ishdn_na = -shutdown * 1e9
print iamp_ua iamp_ramp_ua iamp_peak_ua ipg_ua t_start_us t_ramp_us idd_ua ishdn_na
.endc

.end
