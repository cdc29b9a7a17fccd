Amplifier block bench
.include ../cells/lias_amplifier.spice

.param vdd=1.8

* Drive supply, enable, bias and reference input
* The bias source steps on at 1 us with a 10 ns edge in a transient. The operating point
* and the ac sweep take its dc value of 1 uA.
VIN VIN 0 {vdd}
REN VIN EN 1k
IBIAS VIN IB dc 1u PWL(0 0 1u 0 1.01u 1u)
VINP INP_SOURCE 0 0.9
RINP INP_SOURCE INP 10k
VOUT VOUT 0 1.2

* Range select low, 1.2 V
VSELSOURCE SELSOURCE 0 0
RSEL SELSOURCE VSEL 1k

* Load the gate with the pass device
XPASS VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=300 l=0.18 nf=60
+ ad=43.5 as=43.5 pd=620 ps=620

* Hold the gate at 0.85 V by a slow servo on INN
* The servo integrates the gate error on CSERVO for the operating point and is shorted for ac.
XDUT VIN 0 EN VSEL IB INP INN GATE VOUT lias_amplifier
GSERVO SERVO 0 GATE TARGET 1m
VTARGET TARGET 0 0.85
CSERVO SERVO 0 1
RSERVO SERVO 0 1T
BINN INN 0 V=0.9+v(SERVO)+v(TEST)
VTEST TEST 0 dc 0 ac 1

.control
echo "amplifier_block: operating point"
op
let offset_mv = (v(inn) - v(inp)) * 1000
let tail_v = v(xdut.tail)
let gate_v = v(gate)
print offset_mv tail_v gate_v

* Sweep the open-loop gain from INN to GATE
echo "amplifier_block: ac sweep"
ac dec 20 1 1g
let gain_db = db(v(gate) / v(test))
meas ac a0_db find gain_db at=1
meas ac fu_hz when gain_db=0 fall=1
echo "amplifier_block: results"
print a0_db fu_hz
.endc

.end
