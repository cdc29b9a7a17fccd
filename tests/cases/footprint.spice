* LIAS test case, three devices of known footprint
.subckt footprint A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 $ two fingers of 1 um
XR1 A B VSS sky130_fd_pr__res_high_po w=1.41 l=10
XC1 A B sky130_fd_pr__cap_mim_m3_1 w=2 l=3
.ends footprint
