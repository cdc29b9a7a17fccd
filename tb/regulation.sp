* LIAS regulation bench
.include environment.spice
.param vdd=1.8

* Load profile
* 0.1 mA until 14 us, then 2 mA after a 2 us edge
VPROFILE ILOAD 0 PWL(0 0.1m 14u 0.1m 16u 2m)

* Boost and clamp replicas
* Copies of the boost and clamp output mirrors, driven from the amplifier's diode nodes, show the
* current that each could sink from the gate while the loop is settled. Each copy is its own
* instance, as in the amplifier, because copies made with m share one mismatch draw.
ESMALL SMALLGATE 0 VOL=v(xdut.xamplifier.boostsmall)
XSMALL_1 BOOSTDRAIN SMALLGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSMALL_2 BOOSTDRAIN SMALLGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSMALL_3 BOOSTDRAIN SMALLGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ELARGE LARGEGATE 0 VOL=v(xdut.xamplifier.boostlarge)
XLARGE_1 BOOSTDRAIN LARGEGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_2 BOOSTDRAIN LARGEGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_3 BOOSTDRAIN LARGEGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_4 BOOSTDRAIN LARGEGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_5 BOOSTDRAIN LARGEGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_6 BOOSTDRAIN LARGEGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_7 BOOSTDRAIN LARGEGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_8 BOOSTDRAIN LARGEGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_9 BOOSTDRAIN LARGEGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_10 BOOSTDRAIN LARGEGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_11 BOOSTDRAIN LARGEGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_12 BOOSTDRAIN LARGEGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_13 BOOSTDRAIN LARGEGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_14 BOOSTDRAIN LARGEGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_15 BOOSTDRAIN LARGEGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLARGE_16 BOOSTDRAIN LARGEGATE 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

.control
save v(vout) i(vin) i(vload) i(vboost) i(vclamp)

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
meas tran iclamp avg i(vclamp) from=12u to=14u
let clamp_ua = abs(iclamp)*1e6
print clamp_ua
meas tran iclamp avg i(vclamp) from=28u to=30u
let clamp_ua = abs(iclamp)*1e6
print clamp_ua
.endc
.end
