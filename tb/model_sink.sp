* LIAS model bench, output sink and gate lift
.include cells.spice
.param vdd=1.8

* Supply, enable and reference input
VIN VIN 0 {vdd}
REN VIN EN 1k
VINP INP 0 0.9

* Range select low, 1.2 V
VSELSOURCE SELSOURCE 0 0
RSEL SELSOURCE VSEL 1k

* Amplifier with FB from the divider and its gate held
* VOUT sweeps FB through the divider. VSENSE carries the sink's current from VOUT into the
* amplifier, and VGATE runs from VIN to GATE, so i(vgate) is the current that the amplifier
* sinks from the gate and the lift makes it negative. The gate sits 0.9 V below VIN, clear of
* the clamp.
Xreference VIN 0 EN IB IBPG lias_reference
Xamplifier VIN 0 EN VSEL IB INP FB GATE SINK lias_amplifier
Xdivider VIN 0 VSEL VOUT FB PGS lias_divider
VOUT VOUT 0 1.2
VSENSE VOUT SINK 0
VGATE VIN GATE 0.9
RPG IBPG 0 100k

.control
* Sweep FB from below VREF to beyond the sink's limit
echo "model_sink: sweep"
dc VOUT 1.15 1.55 0.002
write model_sink.raw v(fb) i(vsense) i(vgate)
.endc
.end
