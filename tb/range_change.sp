* LIAS range change bench
.include cells.spice
.param vdd=1.8 tsel=12u

* Supply, reference and enable
* EN rises at 1 us with 10 ns edges through 1 kOhm, VREF is 0.9 V through 10 kOhm, as in the
* environment.
VIN VIN 0 {vdd}
VREFSOURCE VREFSOURCE 0 0.9
VENSOURCE ENSOURCE 0 PWL(0 0 1u 0 1.01u {vdd})
REN ENSOURCE EN 1k

* Range select
* Both regulators wake up and settle in their first range, and VSEL changes at tsel with 10 ns
* edges through 1 kOhm. The raising regulator goes from 0.9 to 1.2 V, the lowering one back.
VSELRAISESOURCE SELRAISESOURCE 0 PWL(0 {vdd} {tsel} {vdd} {tsel+10n} 0)
RSELRAISE SELRAISESOURCE VSELRAISE 1k
VSELLOWERSOURCE SELLOWERSOURCE 0 PWL(0 0 {tsel} 0 {tsel+10n} {vdd})
RSELLOWER SELLOWERSOURCE VSELLOWER 1k

* Regulator raised from 0.9 to 1.2 V, 0.1 mA
RREFRAISE VREFSOURCE VREFRAISE 10k
Xraise VIN 0 EN VSELRAISE VREFRAISE VOUTRAISE PGRAISE lias
CLRAISE VOUTRAISE 0 1n
BLOADRAISE VOUTRAISE 0 I=0.1m*min(1, max(v(VOUTRAISE), 0)/0.2)
CPGRAISE PGRAISE 0 50f
RPGRAISE PGRAISE 0 1meg

* Regulator lowered from 1.2 to 0.9 V, 0.1 mA
* Each regulator has its own VREF resistor, so that one amplifier's kicks cannot reach the other.
RREFLOWER VREFSOURCE VREFLOWER 10k
Xlower VIN 0 EN VSELLOWER VREFLOWER VOUTLOWER PGLOWER lias
CLLOWER VOUTLOWER 0 1n
BLOADLOWER VOUTLOWER 0 I=0.1m*min(1, max(v(VOUTLOWER), 0)/0.2)
CPGLOWER PGLOWER 0 50f
RPGLOWER PGLOWER 0 1meg

.control
save v(vin) v(vselraise) v(vsellower) v(voutraise) v(voutlower)

* Run 18 us past the change, at steps of at most 10 ns
* The limit is 10 us, and the 8 us after it show that VOUT stays in its new window. Steps of
* 5 ns, as in the wake-up benches, read the peak 0.5 mV higher and the times within 10 ns at the
* fast corner, and take 60% longer.
tran 10n 30u

* Write the waveforms for the range change figures
* python3 -m lias.post range_change reads this file from the run folder and prints the time
* to the new window and the peak of both regulators.
write range_change.raw v(vin) v(vselraise) v(vsellower) v(voutraise) v(voutlower)
.endc
.end
