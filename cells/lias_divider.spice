* LIAS feedback divider and range switch

.subckt lias_divider VIN VSS VSEL VOUT FB PGS

* Twenty equal res_high_po units of 12 kOhm in a string, 240 kOhm in all, 5 uA at 1.2 V.
* Units are 1.41 um wide, a width the kit characterises, so body and head mismatch stay
* inside the 3 mV budget line.
* Each unit is a separate instance because copies made with m share one mismatch draw.
XR1 n1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR2 n2 n1 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR3 n3 n2 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR4 n4 n3 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR5 n5 n4 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR6 n6 n5 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR7 n7 n6 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR8 n8 n7 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR9 n9 n8 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR10 n10 n9 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR11 n11 n10 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR12 n12 n11 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR13 n13 n12 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR14 n14 n13 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR15 TAPFB n14 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR16 TAPPGS TAPFB VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR17 n17 TAPPGS VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR18 n18 n17 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR19 n19 n18 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR20 VOUT n19 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22

* Decode the range select
* VSEL high selects the 0.9 V range. Both inverters see only static gates.
XSELECTLOWP RANGEHIGH VSEL VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSELECTLOWN RANGEHIGH VSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSELECTHIGHP RANGELOW RANGEHIGH VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSELECTHIGHN RANGELOW RANGEHIGH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Select the taps
* nfet_01v8_lvt switches, because pfets lose their drive at the dose corner. They carry no dc
* current, since FB and PGS drive only gates. An off switch has its gate at VSS and its
* source on the lower tap, so its gate sits 0.67 V or more below its source.
XFBHIGH FB RANGEHIGH TAPFB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFBLOW FB RANGELOW VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPGSHIGH PGS RANGEHIGH TAPPGS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPGSLOW PGS RANGELOW VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lias_divider
