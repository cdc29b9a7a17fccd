* LIAS error amplifier

.subckt lias_amplifier VIN VSS EN IB INP INN GATE VOUT

* Take the bias current
* 1 uA from the reference; L = 4 um sets the mirror accuracy for every branch below.
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mirror the branch sinks
* Tail of 1 uA keeps the pair near 11 uS, under the 15 uS that the light-load output pole allows.
XNT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA into the folding pfet diode
XNP PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA into the cascode bias stack
XNC PC IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair
* nfet_01v8_lvt, W L = 32 um2 for 1.4 mV sigma of difference, weak inversion (gm/ID near 25).
* INN takes the left branch, so a rising FB lifts the gate and turns the pass device off.
* Every device below is written as the fingers that the layout draws, because a finger's
* width picks its model bin, and a merged device would simulate another bin.
XM1_1 FL INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1_2 FL INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_1 FR INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2_2 FR INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Folding sources
* 1.5 uA each by ratio, 1.39 uA at their low drain voltage, so 0.9 uA is left for each output
* branch. W/L = 2.25 keeps the overdrive near 0.15 V at typical and under 0.25 V at the dose
* corner. W L = 36 um2 puts their offset at 8.5 mV at the output, over its 6 mV line.
XPB_1 PB PB VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPB_2 PB PB VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPF1_1 FL PB VIN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPF1_2 FL PB VIN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPF2_1 FR PB VIN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58
XPF2_2 FR PB VIN VIN sky130_fd_pr__pfet_01v8 w=4.5 l=4 ad=1.305 as=1.305 pd=9.58 ps=9.58

* Bias the pfet cascodes
* Four short pfets in series act as one weak diode of W/L = 0.58 with the threshold of
* L = 0.18 um. Its extra overdrive, about 0.2 V, is what the folding sources get as drain voltage.
XPC1 PC1 PC VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPC2 PC2 PC PC1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPC3 PC3 PC PC2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPC4 PC PC PC3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Fold into the output branches
* Short pfet cascodes of L = 0.18 um, so their threshold matches the bias stack.
XCS1 ML PC FL VIN sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS2 GATE PC FR VIN sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Load mirror
* Long nfets without cascode. The amplifier still gives 51 dB into the gate, and the gate can
* swing down to 0.2 V, which the pass device needs at the dose corner and 2 mA.
XMN1_1 ML ML VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN1_2 ML ML VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN2_1 GATE ML VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN2_2 GATE ML VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Compensate onto the gate
* Four MIM units, 9.9 pF in all. The bottom plate goes to VOUT, the low-impedance side.
XCC1 GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCC2 GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCC3 GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCC4 GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* Compare the left branch with two thresholds
* The boost watches the branch that the loop balances, so it sees the loop's own balance
* point and the static output error does not move its thresholds. Each replica sinks the
* left branch current against a pfet source. The folding sources give 1.39 uA at their low
* drain voltage, so the branch rests at 0.9 uA. XTD and XTU were sized for thresholds 0.25 uA
* either side of that rest current.
XRD_1 BD ML VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRD_2 BD ML VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTD BD PB VIN VIN sky130_fd_pr__pfet_01v8 w=7.25 l=4 ad=2.10 as=2.10 pd=15.08 ps=15.08
XRU_1 BU ML VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRU_2 BU ML VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTU BU PB VIN VIN sky130_fd_pr__pfet_01v8 w=3.5 l=4 ad=1.02 as=1.02 pd=7.58 ps=7.58

* Sink the gate while the left branch exceeds its threshold
* That is FB about 40 mV below VREF. The excess over the detector source reaches a few tenths
* of a microampere with the pair fully switched. Mirrors of 10 and 18 make it about 50 uA at
* typical, and the boost grows in proportion to the excess, so the loop is never slammed at
* light load. A boost switched to a fixed size did that at the fast corner and 1.7 V, see the
* design failure notes.
XDD1 BD BD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1_1 SD BD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1_2 SD BD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1_3 SD BD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1_4 SD BD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1_5 SD BD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1_6 SD BD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1_7 SD BD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1_8 SD BD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1_9 SD BD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1_10 SD BD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mirror the boost by 18
* Unit devices, each its own instance as drawn, so the mirror's mismatch averages over its units.
* 18 rather than 26 units, because the drawn fingers' model bins give a larger excess, and the
* light-load wake-up peak at the fast corner must stay where it was.
XDD2 SD SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_1 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_2 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_3 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_4 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_5 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_6 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_7 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_8 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_9 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_10 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_11 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_12 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_13 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_14 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_15 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_16 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_17 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2_18 STEER SD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Steer the boost by VOUT itself
* The detector above is slow, so a pair in strong inversion (overdrive near 0.2 V) shares the
* boost between the gate and VIN by comparing VOUT with VREF. The boost tapers from full at
* VOUT = 0.6 V to nothing near 1.18 V, so the wake-up ramp slows before the loop takes over.
XSG GATE INP STEER VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XSV VIN VOUT STEER VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* Lift the gate while the left branch is under 0.65 uA
* That is FB about 40 mV above VREF. The lift is kept near 9 uA, nine times the amplifier's own
* slew current, because a lift that slams the gate to VIN sets up a relaxation oscillation at
* light load with the slow boost detector.
XDU1 BU BU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1_1 SU BU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1_2 SU BU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDU2 SU SU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_1 GATE SU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_2 GATE SU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_3 GATE SU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_4 GATE SU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_5 GATE SU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_6 GATE SU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_7 GATE SU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_8 GATE SU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_9 GATE SU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_10 GATE SU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_11 GATE SU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_12 GATE SU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_13 GATE SU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_14 GATE SU VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Detect that the bias is present
* Two pfets of L = 20 um in series pull READY high with no bias. They draw 0.2 to 0.4 uA once
* the mirror sinks its 1 uA and READY falls.
XWK1 WEAK VSS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWK2 READY VSS WEAK VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRY READY IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP HOLDB READY VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN HOLDB READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold the gate at VIN
* While EN is low or the bias is absent, so a supply ramp cannot turn the pass device on.
XHE GATE EN VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHB GATE HOLDB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lias_amplifier
