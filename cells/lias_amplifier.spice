* LIAS error amplifier

.subckt lias_amplifier VIN VSS EN VSEL IB INP INN GATE VOUT

* Take the bias current
* 1 uA from the reference; L = 4 um sets the mirror accuracy for every branch below.
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mirror the branch sinks
* Tail of 1 uA keeps the pair near 11 uS, under the 15 uS that the light-load output pole allows.
* Four units of a quarter each, so that one can be switched out in the 0.9 V range. W = 1.05 um
* matches the four to the diode within 1 to 6% over the corners, where 1 um gave 5.6% less at
* the slow corner and slowed its light-load wake-up.
XNT_1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=8 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XNT_2 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=8 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XNT_3 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=8 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XNT_4 TAILSWITCHED IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=8 ad=0.3045 as=0.3045 pd=2.68 ps=2.68

* Scale the tail by 0.75 in the 0.9 V range
* The feedback factor is 1 there instead of 0.75, so a tail of three quarters keeps the loop's
* crossover where it is in the 1.2 V range.
XRANGEP RANGEHIGH VSEL VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRANGEN RANGEHIGH VSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNTS TAIL RANGEHIGH TAILSWITCHED VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

* Sense the pass current
* The sense device and the clamp replica sit in the amplifier, which is drawn and extracted,
* so the pass device keeps its three ports. The sense ratio need only hold to about 30%.
* Two short pfets on the cascode bias cap the sense current at a few microamperes.
XSL_1 SENSESOURCE PC VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL_2 SENSESOURCE PC VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Four fingers of the pass device's own size in series carry 1/500 to 1/1000 of its current.
* A narrow single device would not do, because narrow pfets have a lower threshold and its
* share of the current would swing fourfold between weak and strong inversion.
XSN_1 SENSE GATE SENSESTACK1 VIN sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN_2 SENSESTACK1 GATE SENSESTACK2 VIN sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN_3 SENSESTACK2 GATE SENSESTACK3 VIN sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSN_4 SENSESTACK3 GATE SENSESOURCE VIN sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Subtract 0.5 uA before the mirror
* Two bias units in series sink half of the bias, so the tail grows only above about
* 0.15 mA of load and the light-load phase margin is kept.
XSS_1 SENSE IB SUBTRACT1 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSS_2 SUBTRACT1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mirror a quarter of the excess into the tail and the folding sources
* A half or more lowered the gain into the gate to 40 dB at the fast corner, because the load
* mirror's output leaves saturation once the branches carry several microamperes.
XSD_1 SENSE SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD_2 SENSE SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD_3 SENSE SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD_4 SENSE SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA_1 TAIL SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFA_1 ADAPT SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Equal to the adaptive tail on each side, so a branch never starves and grows by only half of it
XPA_1 ADAPT ADAPT VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPA_2 ADAPT ADAPT VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPFA1_1 FL ADAPT VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPFA1_2 FL ADAPT VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPFA2_1 FR ADAPT VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPFA2_2 FR ADAPT VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Bias the switched sources
* Small units of W/L = 1 at 0.5 uA, so this node settles within tens of nanoseconds of the bias.
XNS PS IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS_1 PS PS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS_2 PS PS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Replicate the pass device at its current floor
* Four fingers of the pass device's own size, about 1/10 of its current, against a sink of a
* quarter of the bias. REPLICA falls only while the pass device carries less than about 2.5 uA.
XRP_1 REPLICA GATE VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRP_2 REPLICA GATE VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRP_3 REPLICA GATE VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRP_4 REPLICA GATE VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRS_1 REPLICA IB FLOOR1 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS_2 FLOOR1 IB FLOOR2 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS_3 FLOOR2 IB FLOOR3 VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS_4 FLOOR3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Clamp the gate at the floor
* A pfet switch steers 0.5 uA into a mirror of 32 while REPLICA is low. At the dose corner the
* gate at the floor is too low for a clamp device with its source on the gate. The mirror's 16 uA
* holds the gate against the amplifier and a starting lift. With FB far above VREF the lift gives
* more and holds the gate above the floor, and the clamp takes over once VOUT is back.
XCL CLAMPSOURCE PS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCW CLAMP REPLICA CLAMPSOURCE VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD CLAMP CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_1 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_2 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_3 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_4 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_5 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_6 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_7 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_8 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_9 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_10 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_11 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_12 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_13 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_14 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_15 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_16 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_17 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_18 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_19 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_20 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_21 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_22 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_23 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_24 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_25 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_26 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_27 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_28 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_29 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_30 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_31 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK_32 GATE CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Detect FB some 20 to 40 mV below VREF
* A 2 to 3 pair on a 2 uA tail against a 0.5 uA source. The folding node rises once the FB
* side carries less than a quarter of the tail, and the rest folds into the boost diode.
XBT1_1 TAILSMALL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBT1_2 TAILSMALL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBA1_1 FOLDSMALL INN TAILSMALL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBA1_2 FOLDSMALL INN TAILSMALL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBB1_1 VIN INP TAILSMALL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBB1_2 VIN INP TAILSMALL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBB1_3 VIN INP TAILSMALL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBF1 FOLDSMALL PS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBC1 BOOSTSMALL PC FOLDSMALL VIN sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBD1 BOOSTSMALL BOOSTSMALL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sink the small boost
* Three short units, about 2 uA at typical. A larger step here raised the light-load wake-up
* peak at the fast corner past 1.3 V, since the pass current left when it ends must be shed
* by the Miller capacitor alone.
XBS_1 GATE BOOSTSMALL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS_2 GATE BOOSTSMALL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS_3 GATE BOOSTSMALL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Detect FB about 200 mV below VREF
* The VREF side's source sits 87 kOhm above the tail, so the 2 uA that it carries at the trip
* point shifts it by about 175 mV less the pair's own imbalance. The drop scales with the bias
* as the reference's own resistor voltage does, and it spreads the taper over some 150 mV.
XBT2_1 TAILLARGE IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBT2_2 TAILLARGE IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBT2_3 TAILLARGE IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBA2_1 FOLDLARGE INN TAILLARGE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBA2_2 FOLDLARGE INN TAILLARGE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBB2_1 VIN INP SHIFT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBB2_2 VIN INP SHIFT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBR_1 SHIFT SHIFT1 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XBR_2 SHIFT1 SHIFT2 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XBR_3 SHIFT2 SHIFT3 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XBR_4 SHIFT3 SHIFT4 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XBR_5 SHIFT4 SHIFT5 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XBR_6 SHIFT5 SHIFT6 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XBR_7 SHIFT6 SHIFT7 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XBR_8 SHIFT7 TAILLARGE VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XBF2_1 FOLDLARGE PS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBF2_2 FOLDLARGE PS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBF2_3 FOLDLARGE PS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBF2_4 FOLDLARGE PS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBC2 BOOSTLARGE PC FOLDLARGE VIN sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Degenerate the diode and its outputs alike
* Eight units under the diode's 2 uA and one under the sixteen outputs, each about 0.17 V, so the
* ratio is the resistors' and the short devices' threshold mismatch is divided by about five.
XBD2_1 BOOSTLARGE BOOSTLARGE BOOSTDIODE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBD2_2 BOOSTLARGE BOOSTLARGE BOOSTDIODE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBE_1 BOOSTDIODE BOOSTDIODE1 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XBE_2 BOOSTDIODE1 BOOSTDIODE2 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XBE_3 BOOSTDIODE2 BOOSTDIODE3 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XBE_4 BOOSTDIODE3 BOOSTDIODE4 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XBE_5 BOOSTDIODE4 BOOSTDIODE5 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XBE_6 BOOSTDIODE5 BOOSTDIODE6 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XBE_7 BOOSTDIODE6 BOOSTDIODE7 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XBE_8 BOOSTDIODE7 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XBG BOOSTSOURCE VSS VSS sky130_fd_pr__res_high_po w=1.41 l=45.5

* Sink the large boost
* Sixteen short units, 16 uA at typical, short so that the diode node is small and the boost
* stops within tens of nanoseconds of its comparator.
XBL_1 GATE BOOSTLARGE BOOSTSOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL_2 GATE BOOSTLARGE BOOSTSOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL_3 GATE BOOSTLARGE BOOSTSOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL_4 GATE BOOSTLARGE BOOSTSOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL_5 GATE BOOSTLARGE BOOSTSOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL_6 GATE BOOSTLARGE BOOSTSOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL_7 GATE BOOSTLARGE BOOSTSOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL_8 GATE BOOSTLARGE BOOSTSOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL_9 GATE BOOSTLARGE BOOSTSOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL_10 GATE BOOSTLARGE BOOSTSOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL_11 GATE BOOSTLARGE BOOSTSOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL_12 GATE BOOSTLARGE BOOSTSOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL_13 GATE BOOSTLARGE BOOSTSOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL_14 GATE BOOSTLARGE BOOSTSOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL_15 GATE BOOSTLARGE BOOSTSOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL_16 GATE BOOSTLARGE BOOSTSOURCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Compare FB with VREF for the output sink and the gate lift
* A pair with split tails of 2 uA and 11 kOhm between its sources, so its gain does not grow
* with current. The VREF side folds against 2.3 uA, so the cascode and its diode carry about
* 0.3 uA in regulation and answer within nanoseconds. The offset is set below, at the pfet
* diode, as a difference of bias currents.
XKT_1 SINKA IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKT_2 SINKA IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKU_1 SINKB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKU_2 SINKB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKA_1 VIN INN SINKA VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKA_2 VIN INN SINKA VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKB_1 LIFTFOLD INP SINKB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKB_2 LIFTFOLD INP SINKB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKR SINKA SINKB VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XKF_1 LIFTFOLD PB VIN VIN sky130_fd_pr__pfet_01v8 w=3.45 l=4 ad=1.0 as=1.0 pd=7.48 ps=7.48
XKF_2 LIFTFOLD PB VIN VIN sky130_fd_pr__pfet_01v8 w=3.45 l=4 ad=1.0 as=1.0 pd=7.48 ps=7.48
XKF_3 LIFTFOLD PB VIN VIN sky130_fd_pr__pfet_01v8 w=3.45 l=4 ad=1.0 as=1.0 pd=7.48 ps=7.48
XKF_4 LIFTFOLD PB VIN VIN sky130_fd_pr__pfet_01v8 w=3.45 l=4 ad=1.0 as=1.0 pd=7.48 ps=7.48
* Catch the fold node at the cascode's turn-on
* While FB is far below VREF the VREF side takes up to 4 uA, more than the fold gives, and
* without the catch the fold node falls to the pair's source and must swing about 1 V back.
* The lvt catch holds it where the cascode still passes a trickle, so the fold and its diode
* answer at once when FB nears VREF. The trickle is far below the 1.8 uA that sets the onset below.
XKS VIN VIN LIFTFOLD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKC LIFTDIODE PC LIFTFOLD VIN sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKD LIFTDIODE LIFTDIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mirror the excess into the lift
* Four copies of the cascode's current pull on a pfet diode, and 1.8 uA from PB feeds the same
* node, so the diode conducts only once FB is 19 to 23 mV above VREF over the corners. With the
* fold and its diode warm, only this node and the sink's start from off, which took some 17 mV
* off the light-load wake-up peak at the fast corner. Two copies of twice the diode lift the
* gate, about 0.16 uA per mV of FB, and ten feed the sink's diode. A third lift copy dipped the
* light-load wake-up to 1.189 V at typical, because the gate then overshoots the load's point.
XKM_1 LIFTMIRROR LIFTDIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKM_2 LIFTMIRROR LIFTDIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKM_3 LIFTMIRROR LIFTDIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKM_4 LIFTMIRROR LIFTDIODE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLD LIFTMIRROR LIFTMIRROR VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLP_1 LIFTMIRROR PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.8 l=4 ad=0.52 as=0.52 pd=4.18 ps=4.18
XLP_2 LIFTMIRROR PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.8 l=4 ad=0.52 as=0.52 pd=4.18 ps=4.18
XLP_3 LIFTMIRROR PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.8 l=4 ad=0.52 as=0.52 pd=4.18 ps=4.18
XLP_4 LIFTMIRROR PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.8 l=4 ad=0.52 as=0.52 pd=4.18 ps=4.18
XLP_5 LIFTMIRROR PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.8 l=4 ad=0.52 as=0.52 pd=4.18 ps=4.18
XLP_6 LIFTMIRROR PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.8 l=4 ad=0.52 as=0.52 pd=4.18 ps=4.18
XLG_1 GATE LIFTMIRROR VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLG_2 GATE LIFTMIRROR VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLS_1 SINKGATE LIFTMIRROR VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLS_2 SINKGATE LIFTMIRROR VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLS_3 SINKGATE LIFTMIRROR VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLS_4 SINKGATE LIFTMIRROR VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLS_5 SINKGATE LIFTMIRROR VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLS_6 SINKGATE LIFTMIRROR VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLS_7 SINKGATE LIFTMIRROR VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLS_8 SINKGATE LIFTMIRROR VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLS_9 SINKGATE LIFTMIRROR VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLS_10 SINKGATE LIFTMIRROR VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Subtract 9 uA before the sink
* The sink's diode conducts only once the pfet diode passes 0.45 uA, so the sink takes 100 uA
* some 13 mV of FB above the lift's onset, at 1.245 to 1.247 V of VOUT over the corners. The
* subtraction has a diode of its own, because its units sit in triode while the sink is off,
* and their channel capacitance kicked IB, and with it every tail and both inputs, each time
* SINKGATE rose.
XSB_1 SINKBIAS PS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB_2 SINKBIAS PS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN SINKBIAS SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSI_1 SINKGATE SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSI_2 SINKGATE SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSI_3 SINKGATE SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSI_4 SINKGATE SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSI_5 SINKGATE SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSI_6 SINKGATE SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSI_7 SINKGATE SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSI_8 SINKGATE SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSI_9 SINKGATE SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sink the output
* 34 units of the diode's size, about 40 mS from FB in all, so the sink takes over 0.5 mA at
* 1.28 V in a sample whose onset is 3 sigma high. The local loop through FB and the 1 nF rings
* when current is pushed into VOUT, which the output sink loop record's ideal source on INN hides.
* More units move the crossover up toward FB's own pole.
XSD SINKGATE SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_1 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_2 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_3 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_4 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_5 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_6 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_7 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_8 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_9 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_10 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_11 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_12 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_13 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_14 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_15 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_16 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_17 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_18 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_19 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_20 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_21 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_22 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_23 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_24 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_25 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_26 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_27 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_28 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_29 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_30 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_31 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_32 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_33 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK_34 VOUT SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Lift the gate with the sink
* A copy of about 1/57 of the sink's current, turned by a pfet mirror into the gate, so the
* excess that the sink takes also turns the pass device down.
XKL LIFTSINK SINKGATE VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XLQ LIFTSINK LIFTSINK VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR GATE LIFTSINK VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold the sink and lift off without bias
XKH SINKGATE READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKI LIFTDIODE READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
