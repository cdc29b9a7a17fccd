* LIAS regulator top level

.subckt lias VIN VSS EN VSEL VREF VOUT PG

* Bias
Xreference VIN VSS EN IBAMP IBPG lias_reference

* Regulation loop
Xamplifier VIN VSS EN VSEL IBAMP VREF FB GATE VOUT lias_amplifier
Xpass VIN GATE VOUT lias_pass
Xdivider VIN VSS VSEL VOUT FB PGS lias_divider

* Supervision
Xpower_good VIN VSS EN VSEL IBPG VREF PGS PG lias_power_good

* Estimate wiring between blocks
Cwire_ibamp IBAMP VSS 10f
Cwire_ibpg IBPG VSS 10f
Cwire_fb FB VSS 10f
Cwire_pgs PGS VSS 10f

.ends lias
