* LIAS project test case, written for the dose step's tests, a netlist that uses a subcircuit nobody defines
.subckt top vdd a
xhalf a vdd half_cell
x1 a a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
