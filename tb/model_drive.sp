* LIAS model bench, amplifier and pass device drive
.include cells.spice
.param vdd=1.8

* Supply, enable and reference input
* EN is high for the sweeps and rises at 1 us in the transient.
VIN VIN 0 {vdd}
VEN ENSOURCE 0 dc {vdd} PWL(0 0 1u 0 1.01u {vdd})
REN ENSOURCE EN 1k
VINP INP 0 0.9

* Range select low, 1.2 V
VSELSOURCE SELSOURCE 0 0
RSEL SELSOURCE VSEL 1k

* Amplifier with its gate held below VIN
* VGATE sets the source-gate voltage that the sense stack and the clamp replica see, so each
* sweep reads the amplifier at one pass current. It runs from VIN to GATE, so i(vgate) is the
* current that the amplifier sinks. INN steps 0.5 V low at 4 us in the transient.
Xreference VIN 0 EN IBOUT IBPG lias_reference
VIB IBOUT IB 0
Xamplifier VIN 0 EN VSEL IB INP INN GATE VOUT lias_amplifier
VGATE VIN GATE 0.8
VINN INN 0 dc 0.9 PWL(0 0.9 4u 0.9 4.01u 0.4)
VOUT VOUT 0 1.2
RPG IBPG 0 100k

* Pass device
Xpass VIN GATEPASS VOUTPASS lias_pass
VGATEPASS GATEPASS 0 {vdd-0.95}
VOUTPASS VOUTPASS 0 1.2

* Divider at 1.2 V
Xdivider VIN 0 VSEL VOUTDIVIDER FB PGS lias_divider
VOUTDIVIDER VOUTDIVIDER 0 1.2

.control
* Divider ratio and resistance
echo "model_drive: operating point"
op
let divider_ratio = v(fb)/1.2
let divider_resistance = -1.2/i(voutdivider)
print divider_ratio divider_resistance

* Pass device capacitance at a source-gate voltage of 0.95 V
echo "model_drive: pass device capacitance"
alter @vgatepass[acmag] = 1
ac lin 1 1meg 1meg
let gate_capacitance_pf = imag(-i(vgatepass))/(2*pi*1meg)*1e12
let drain_capacitance_pf = imag(i(voutpass))/(2*pi*1meg)*1e12
print gate_capacitance_pf drain_capacitance_pf

* Gate current against INN, from deep boost to past the lift's start, at each source-gate voltage
echo "model_drive: amplifier sweeps"
dc VINN 0.25 0.94 0.01 VGATE 0.5 1.5 0.2
write model_drive_amplifier.raw i(vgate)

* Gate current against the source-gate voltage through the clamp, INN at VREF
echo "model_drive: clamp sweep"
dc VGATE 0.2 1.1 0.005
write model_drive_clamp.raw i(vgate)

* Pass device current against gate and drain
echo "model_drive: pass device sweep"
dc VGATEPASS 0 1.6 0.02 VOUTPASS 0.8 1.5 0.1
write model_drive_pass.raw i(voutpass)

* Wake-up and boost delays
echo "model_drive: transient"
tran 5n 7u
write model_drive_tran.raw v(en) v(vin) i(vib) i(vgate)
.endc
.end
