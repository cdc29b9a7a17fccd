* LIAS cells for benches

.include ../cells/lias_reference.spice
.include ../cells/lias_amplifier.spice
.include ../cells/lias_pass.spice
.include ../cells/lias_divider.spice
.include ../cells/lias_power_good.spice
.include ../cells/lias.spice

