* LIAS project test case, written for the dose step's tests in the form of a flat extracted cell
.subckt bias_cell VIN VSS EN OUT
X0 nb EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X1 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8 ad=0.62 pd=4.62 as=0.62 ps=4.62 w=2 l=2
X2 pg pg VIN VIN sky130_fd_pr__pfet_01v8 ad=0.62 pd=4.62 as=0.62 ps=4.62 w=2 l=2
X3 OUT pg VIN VIN sky130_fd_pr__pfet_01v8 ad=0.62 pd=4.62 as=0.62 ps=4.62 w=2 l=2
X4 net_3_82_47_5 pg VSS sky130_fd_pr__res_high_po_1p41 l=45.5
X5 net_3_82_47_5 nb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
Cw0 EN VIN 5.2971e-16
Cw1 pg VSS 1.2e-15
C2 OUT VSS 3.1e-15
.ends
