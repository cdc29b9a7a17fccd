* LIAS project test case, written for the dose step's tests, the deck that sets the top level for dose_extracted.spice
.include dose_extracted.spice
vdd vdd 0 1.8
ven en 0 1.8
xleft vdd 0 en a bias_cell
xright vdd 0 en b bias_cell
.control
op
.endc
.end
