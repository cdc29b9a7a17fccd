* LIAS regulation bench in the 0.9 V range
.include environment.spice
.param vdd=1.8 select=1

* Load profile
* 0.1 mA until 14 us, then 2 mA after a 2 us edge
VPROFILE ILOAD 0 PWL(0 0.1m 14u 0.1m 16u 2m)

* Boost, clamp, sink and lift replicas
* Copies of the output mirrors, driven from the amplifier's diode nodes, show the current that
* each could take from the gate or the output while the loop is settled. Each copy is its own
* instance, as in the amplifier, because copies made with m share one mismatch draw.
* Change them with the amplifier's units, because nothing checks that their counts agree.
ESMALL SMALLGATE 0 VOL=v(xdut.xamplifier.boostsmall)
XSMALL_1 BOOSTDRAIN SMALLGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSMALL_2 BOOSTDRAIN SMALLGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSMALL_3 BOOSTDRAIN SMALLGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The large boost's units share one resistor unit to ground, as XBG in the amplifier.
ELARGE LARGEGATE 0 VOL=v(xdut.xamplifier.boostlarge)
XLARGE_1 BOOSTDRAIN LARGEGATE LARGESOURCE 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_2 BOOSTDRAIN LARGEGATE LARGESOURCE 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_3 BOOSTDRAIN LARGEGATE LARGESOURCE 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_4 BOOSTDRAIN LARGEGATE LARGESOURCE 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_5 BOOSTDRAIN LARGEGATE LARGESOURCE 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_6 BOOSTDRAIN LARGEGATE LARGESOURCE 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_7 BOOSTDRAIN LARGEGATE LARGESOURCE 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_8 BOOSTDRAIN LARGEGATE LARGESOURCE 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_9 BOOSTDRAIN LARGEGATE LARGESOURCE 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_10 BOOSTDRAIN LARGEGATE LARGESOURCE 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_11 BOOSTDRAIN LARGEGATE LARGESOURCE 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_12 BOOSTDRAIN LARGEGATE LARGESOURCE 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_13 BOOSTDRAIN LARGEGATE LARGESOURCE 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_14 BOOSTDRAIN LARGEGATE LARGESOURCE 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_15 BOOSTDRAIN LARGEGATE LARGESOURCE 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_16 BOOSTDRAIN LARGEGATE LARGESOURCE 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGESOURCE LARGESOURCE 0 0 sky130_fd_pr__res_high_po w=1.41 l=45.5
VBOOST BOOSTDRAIN 0 0.8
ECLAMP CLAMPGATE 0 VOL=v(xdut.xamplifier.clamp)
XCLAMP_1 CLAMPDRAIN CLAMPGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP_2 CLAMPDRAIN CLAMPGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP_3 CLAMPDRAIN CLAMPGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP_4 CLAMPDRAIN CLAMPGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP_5 CLAMPDRAIN CLAMPGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP_6 CLAMPDRAIN CLAMPGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP_7 CLAMPDRAIN CLAMPGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMP_8 CLAMPDRAIN CLAMPGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
VCLAMP CLAMPDRAIN 0 0.8

* The sink's units have their drain near VOUT, here 0.9 V, the lift's units near the gate's 1 V.
* The lift's source is a copy of VIN, so that its current stays out of the quiescent current.
ESINK SINKGATE 0 VOL=v(xdut.xamplifier.sinkgate)
XSINK_1 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_2 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_3 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_4 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_5 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_6 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_7 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_8 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_9 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_10 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_11 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_12 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_13 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_14 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_15 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_16 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_17 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_18 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_19 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_20 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_21 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_22 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_23 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_24 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_25 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_26 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_27 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_28 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_29 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_30 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_31 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_32 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_33 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK_34 SINKDRAIN SINKGATE 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
VSINK SINKDRAIN 0 0.9
ELIFT LIFTGATE 0 VOL=v(xdut.xamplifier.liftmirror)
ELIFTSUPPLY LIFTSUPPLY 0 VOL=v(vin)
XLIFT_1 LIFTDRAIN LIFTGATE LIFTSUPPLY LIFTSUPPLY sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLIFT_2 LIFTDRAIN LIFTGATE LIFTSUPPLY LIFTSUPPLY sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The lift that follows the sink has a gate of its own.
ELIFTSINK LIFTSINKGATE 0 VOL=v(xdut.xamplifier.liftsink)
XLIFTSINK LIFTDRAIN LIFTSINKGATE LIFTSUPPLY LIFTSUPPLY sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
VLIFT LIFTDRAIN 0 1

.control
save v(vout) i(vin) i(vload) i(vboost) i(vclamp) i(vsink) i(vlift)

* Step at most 50 ns
* Every figure is an average over a settled window, and the mismatch rows run this deck 180 times.
* Steps of 20 ns gave the same figures to four digits at the slow corner, in twice the time.
tran 50n 30u

* Measure after settling at 0.1 mA and at 2 mA
meas tran vout_light avg v(vout) from=12u to=14u
meas tran vout_heavy avg v(vout) from=28u to=30u
echo "vout = $&vout_light"
echo "vout = $&vout_heavy"

meas tran ivin avg i(vin) from=12u to=14u
meas tran iload avg i(vload) from=12u to=14u
let iq_ua = (-ivin - iload)*1e6
print iq_ua
meas tran ivin avg i(vin) from=28u to=30u
meas tran iload avg i(vload) from=28u to=30u
let iq_ua = (-ivin - iload)*1e6
print iq_ua

meas tran iboost avg i(vboost) from=12u to=14u
let boost_ua = abs(iboost)*1e6
print boost_ua
meas tran iboost avg i(vboost) from=28u to=30u
let boost_ua = abs(iboost)*1e6
print boost_ua
meas tran iclamp avg i(vclamp) from=12u to=14u
let clamp_ua = abs(iclamp)*1e6
print clamp_ua
meas tran iclamp avg i(vclamp) from=28u to=30u
let clamp_ua = abs(iclamp)*1e6
print clamp_ua
meas tran isink avg i(vsink) from=12u to=14u
let sink_ua = abs(isink)*1e6
print sink_ua
meas tran isink avg i(vsink) from=28u to=30u
let sink_ua = abs(isink)*1e6
print sink_ua
meas tran ilift avg i(vlift) from=12u to=14u
let lift_ua = abs(ilift)*1e6
print lift_ua
meas tran ilift avg i(vlift) from=28u to=30u
let lift_ua = abs(ilift)*1e6
print lift_ua
.endc
.end
