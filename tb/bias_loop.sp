* LIAS adaptive bias loop bench
.include environment.spice
.param vdd=1.8 select=0

* Load profile
* Every level holds for 30 us after a 1 us edge. Small steps at 0.1, 0.5 and 2 mA, then the
* large step from 0.1 to 2 mA and its release.
VPROFILE ILOAD 0 PWL(0 0.1m
+ 30u 0.1m 31u 0.15m 60u 0.15m 61u 0.1m
+ 90u 0.1m 91u 0.5m 120u 0.5m 121u 0.6m 150u 0.6m 151u 0.5m
+ 180u 0.5m 181u 2m 210u 2m 211u 1.8m 240u 1.8m 241u 2m
+ 270u 2m 271u 0.1m 300u 0.1m 301u 2m 330u 2m 331u 0.1m)

.control
save v(vout) v(xdut.gate) v(iload)
+ @m.xdut.xamplifier.xta_1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xamplifier.xnt.msky130_fd_pr__nfet_01v8[id]
tran 10n 360u 0 20n

* Sum the tail currents
* XTA_1 is the one unit of the adaptive tail, XNT the fixed 1 uA.
let tail_adaptive = @m.xdut.xamplifier.xta_1.msky130_fd_pr__nfet_01v8[id]
let tail_fixed = @m.xdut.xamplifier.xnt.msky130_fd_pr__nfet_01v8[id]

* Write the waveforms for the bias loop record
* python3 -m lias.records bias reads this file from the run folder.
write bias_loop.raw v(vout) v(xdut.gate) v(iload) tail_adaptive tail_fixed

* Measure the settled tail and output
* The windows are the last 5 us of the levels at 0.1, 0.5 and 2 mA, and follow the profile.
meas tran tail_light avg tail_adaptive from=25u to=30u
meas tran tail_middle avg tail_adaptive from=175u to=180u
meas tran tail_heavy avg tail_adaptive from=265u to=270u
meas tran tail_fixed_heavy avg tail_fixed from=265u to=270u
meas tran vout_light avg v(vout) from=25u to=30u
meas tran vout_middle avg v(vout) from=175u to=180u
meas tran vout_heavy avg v(vout) from=265u to=270u
.endc
.end
