* LIAS regulation bench
.include environment.spice
.param vdd=1.8

* Load profile
* 0.1 mA until 14 us, then 2 mA after a 2 us edge
VPROFILE ILOAD 0 PWL(0 0.1m 14u 0.1m 16u 2m)

* Boost replicas
* Copies of the boost and lift output mirrors, driven from the amplifier's mirror nodes,
* show the boost current that is available while the loop is settled. Each copy is its own
* instance, as in the amplifier, because copies made with m share one mismatch draw.
EBOOST BOOSTGATE 0 VOL=v(xdut.xamplifier.sd)
XBOOST_1 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOOST_2 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOOST_3 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOOST_4 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOOST_5 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOOST_6 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOOST_7 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOOST_8 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOOST_9 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOOST_10 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOOST_11 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOOST_12 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOOST_13 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOOST_14 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOOST_15 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOOST_16 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOOST_17 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOOST_18 BOOSTDRAIN BOOSTGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
VBOOST BOOSTDRAIN 0 0.8
ELIFT LIFTGATE 0 VOL=v(xdut.xamplifier.su)
XLIFT_1 LIFTDRAIN LIFTGATE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLIFT_2 LIFTDRAIN LIFTGATE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLIFT_3 LIFTDRAIN LIFTGATE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLIFT_4 LIFTDRAIN LIFTGATE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLIFT_5 LIFTDRAIN LIFTGATE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLIFT_6 LIFTDRAIN LIFTGATE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLIFT_7 LIFTDRAIN LIFTGATE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLIFT_8 LIFTDRAIN LIFTGATE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLIFT_9 LIFTDRAIN LIFTGATE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLIFT_10 LIFTDRAIN LIFTGATE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLIFT_11 LIFTDRAIN LIFTGATE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLIFT_12 LIFTDRAIN LIFTGATE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLIFT_13 LIFTDRAIN LIFTGATE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLIFT_14 LIFTDRAIN LIFTGATE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
VLIFT LIFTDRAIN 0 0.8

.control
save v(vout) i(vin) i(vload) i(vboost) i(vlift)

* Step at most 20 ns
* Every figure is an average over a settled window, and the mismatch rows run this deck 180 times.
tran 20n 30u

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
meas tran ilift avg i(vlift) from=12u to=14u
let lift_ua = abs(ilift)*1e6
print lift_ua
meas tran ilift avg i(vlift) from=28u to=30u
let lift_ua = abs(ilift)*1e6
print lift_ua
.endc
.end
