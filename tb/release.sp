* LIAS load release bench
.include environment.spice
.param vdd=1.8 select=0

* Load profile
* 2 mA until 14 us, then 0.1 mA after a 2 us edge, held for 50 us
VPROFILE ILOAD 0 PWL(0 2m 14u 2m 16u 0.1m)

.control
save v(vout)
tran 20n 66u

* Output 50 us after the release
* A gate clamp that lets the pass device carry more than the load leaves VOUT climbing here.
meas tran vout_release avg v(vout) from=64u to=66u
meas tran vout_release_high max v(vout) from=16u to=66u
.endc
.end
