* Leakage case

.subckt lias VIN VSS BIAS OUT
Xleaf VIN VSS BIAS OUT leaf
.ends lias

.subckt leaf VIN VSS BIAS OUT

* Feed MID from three devices
* The drain junctions differ from the source junctions, and the areas from the perimeters.
XP MID BIAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=4 as=1 pd=1 ps=1
XN MID MID VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=10 as=1 pd=2 ps=1
XR MID OUT VSS sky130_fd_pr__res_high_po w=1.41 l=10

* Sink the output
XL OUT BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1 as=1 pd=1 ps=1

* Hold a gate through a switch on a tap
XS HELD BIAS TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=3 as=0 pd=4 ps=0
XUPPER VIN TAP VSS sky130_fd_pr__res_high_po w=1.41 l=10
XLOWER TAP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10
XG VSS HELD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0 as=0 pd=0 ps=0
CHELD HELD VSS 1f

.ends leaf
