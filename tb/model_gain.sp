* LIAS model bench, amplifier gain
.include cells.spice
.param vdd=1.8

* Supply, enable and reference input
VIN VIN 0 {vdd}
REN VIN EN 1k
VINP INP 0 0.9

* Range select low, 1.2 V
VSELSOURCE SELSOURCE 0 0
RSEL SELSOURCE VSEL 1k

* Open amplifier, held at 0.1 mA of pass current by a slow servo on INN
* The servo integrates the pass current's excess on CSERVO for the operating point and is open
* for ac. At 0.1 mA the load-adaptive bias has barely started, so the gain is the light-load one.
Xreference VIN 0 EN IB IBPG lias_reference
Xamplifier VIN 0 EN VSEL IB INP INN GATE VOUT lias_amplifier
Xpass VIN GATE VOUT lias_pass
VOUT VOUT 0 1.2
FSERVO 0 SERVO VOUT 1
ISERVO SERVO 0 0.1m
CSERVO SERVO 0 1
RSERVO SERVO 0 1T
BINN INN 0 V=0.9+v(SERVO)+v(TEST)
* Start the servo at rest
* At the slow corner the operating point otherwise found a false solution with the gate at VSS,
* 21 mA in the pass device and the servo 30 V below VREF.
.nodeset v(SERVO)=0
VTEST TEST 0 dc 0 ac 1
RPG IBPG 0 100k

.control
* Offset and gate at the light-load operating point
echo "model_gain: operating point"
op
let offset_mv = (v(inn) - 0.9)*1000
let gate_rest = v(gate)
let pass_current_ma = i(vout)*1000
print offset_mv gate_rest pass_current_ma

* Gain from INN, then from VIN
echo "model_gain: ac sweeps"
ac dec 20 1 1g
write model_gain.raw v(gate) v(test)
alter @vtest[acmag] = 0
alter @vin[acmag] = 1
ac dec 10 1 100
write model_supply.raw v(gate) v(vin)
.endc
.end
