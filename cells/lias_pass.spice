* LIAS pass device

.subckt lias_pass VIN GATE VOUT

* Size for 2 mA at 1.30 V source-gate at the dose corner (0.93 mA per 100 um there),
* with about 40% margin. L = 0.18 um keeps fast-corner leakage near 8 nA per 100 um at 85 C.
X1 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=300 l=0.18 nf=60
+ ad=43.5 as=43.5 pd=620 ps=620

* Estimate wiring of the wide fingers
Cgate GATE 0 30f
Cout VOUT 0 60f

.ends lias_pass
