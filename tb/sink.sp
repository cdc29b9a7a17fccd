* LIAS output sink bench
.include cells.spice
.param vdd=1.8

* Supply, enable and reference
VIN VIN 0 {vdd}
VENSOURCE ENSOURCE 0 PWL(0 0 1u 0 1.01u {vdd})
REN ENSOURCE EN 1k
VREFSOURCE VREFSOURCE 0 0.9
RREF VREFSOURCE VREF 10k

* Onset, VOUT forced from 1.2 V rising at 10 mV/us
* VSENSEONSET carries the sink's current and the Miller capacitor's 0.1 uA.
Xreference_onset VIN 0 EN IBONSET IBPGONSET lias_reference
Xonset VIN 0 EN IBONSET VREF FBONSET GATEONSET SINKONSET lias_amplifier
Xpass_onset VIN GATEONSET VOUTONSET lias_pass
Xdivider_onset VOUTONSET FBONSET PGSONSET 0 lias_divider
VOUTONSET VOUTONSET 0 PWL(0 1.2 5u 1.2 15u 1.3)
VSENSEONSET VOUTONSET SINKONSET 0
RPGONSET IBPGONSET 0 100k

* Capacity, VOUT held at 1.28 V
Xreference_capacity VIN 0 EN IBCAPACITY IBPGCAPACITY lias_reference
Xcapacity VIN 0 EN IBCAPACITY VREF FBCAPACITY GATECAPACITY SINKCAPACITY lias_amplifier
Xpass_capacity VIN GATECAPACITY VOUTCAPACITY lias_pass
Xdivider_capacity VOUTCAPACITY FBCAPACITY PGSCAPACITY 0 lias_divider
VOUTCAPACITY VOUTCAPACITY 0 1.28
VSENSECAPACITY VOUTCAPACITY SINKCAPACITY 0
RPGCAPACITY IBPGCAPACITY 0 100k

.control
save i(vsenseonset) i(vsensecapacity) v(voutonset)
tran 10n 15u

* Find the onset at 100 uA
meas tran vout_onset find v(voutonset) when i(vsenseonset)=100u rise=1

* Take the capacity once settled
meas tran isink avg i(vsensecapacity) from=4u to=5u
let capacity_ma = isink*1e3
print capacity_ma
.endc
.end
