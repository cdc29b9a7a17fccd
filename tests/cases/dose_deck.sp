* LIAS project test case, written for the dose step's tests, the deck that sets the top level for dose_hierarchy.spice
.include dose_hierarchy.spice
vdd vdd 0 1.8
xdut vdd a b c core
.control
op
.endc
.end
