* LIAS feedback divider

.subckt lias_divider VOUT FB PGS VSS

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
XR15 FB n14 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR16 PGS FB VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR17 n17 PGS VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR18 n18 n17 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR19 n19 n18 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22
XR20 VOUT n19 VSS sky130_fd_pr__res_high_po w=1.41 l=51.22

.ends lias_divider
