* LIAS model bench, amplifier and pass device drive
.include cells.spice
.param vdd=1.8

* Supply, enable and reference input
* EN is high for the sweeps and rises at 1 us in the transient.
VIN VIN 0 {vdd}
VEN ENSOURCE 0 dc {vdd} PWL(0 0 1u 0 1.01u {vdd})
REN ENSOURCE EN 1k
VINP INP 0 0.9

* Amplifier with its gate held at 0.85 V
* INN steps 0.15 V low at 4 us in the transient, with VOUT at 0.6 V.
Xreference VIN 0 EN IBOUT IBPG lias_reference
VIB IBOUT IB 0
Xamplifier VIN 0 EN IB INP INN GATE VOUT lias_amplifier
VGATE GATE 0 0.85
VINN INN 0 dc 0.9 PWL(0 0.9 4u 0.9 4.01u 0.75)
VOUT VOUT 0 1.2
RPG IBPG 0 100k

* Pass device
Xpass VIN GATEPASS VOUTPASS lias_pass
VGATEPASS GATEPASS 0 {vdd-0.95}
VOUTPASS VOUTPASS 0 1.2

* Divider at 1.2 V
Xdivider VOUTDIVIDER FB PGS 0 lias_divider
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

* Gate current against INN, boost steered off and on
echo "model_drive: amplifier sweeps"
alter VOUT dc = 1.3
dc VINN 0.6 1.2 0.002
write model_drive_off.raw i(vgate)
alter VOUT dc = 0.6
dc VINN 0.6 1.2 0.002
write model_drive_on.raw i(vgate)

* Gate current against VOUT, boost fully and partly detected
alter VINN dc = 0.75
dc VOUT 0.5 1.35 0.01
write model_drive_steer.raw i(vgate)
alter VINN dc = 0.86
dc VOUT 0.5 1.35 0.01
write model_drive_steer_part.raw i(vgate)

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
