* LIAS project test case, written for the dose step's tests, a two-level netlist for the dose step's hierarchy walk
* Five pfets are reached from xdut: two in each mirror instance and one in core.

.subckt mirror in out vdd
X1 in in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58   $ diode
XM2 out in vdd vdd
+ sky130_fd_pr__pfet_01v8 w = 2 l = 1 ad=0.58 as=0.58 pd=4.58 ps=4.58
x3 in in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nfet, not counted
.ends mirror

.SUBCKT Core vdd a b c
Xleft a b vdd mirror
Xright b c
+ vdd MIRROR
xr1 a 0 0 sky130_fd_pr__res_high_po w=1 l=10
* x9 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XP c c vdd vdd Sky130_FD_PR__pfet_01v8 w={2 * 1} l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt unused a
x1 a a 0 0 sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
