* LIAS current reference

.subckt lias_reference VIN VSS EN IBAMP IBPG

* Invert the enable
* Minimum devices, the inverter drives only gates.
XIN1 ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Restore the enable
* Minimum devices, the inverter drives only the pfet clamp.
XIN3 ENA ENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN4 ENA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Mirror the core current
* Units of W/L = 1 at 0.5 uA, two a side. Every mirror pfet is this unit, because narrow pfets
* do not scale with width. Weak inversion keeps Vsg near 1.3 V at the dose corner.
XP1A NG PG VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B NG PG VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2A PG PG VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2B PG PG VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Set the current
* W/L = 2 keeps the pair in weak inversion. Ratio K = 8 puts about 80 mV across the resistor.
* The wide side is eight units of XN1's size, as drawn, because one w=32 device falls in another
* model bin and carries about 7% more current than the drawn units.
XN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_1 PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_2 PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_3 PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_4 PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_5 PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_6 PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_7 PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_8 PG NG RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Degenerate the wide nfet
* Seven units of 10.8 kOhm, 75 kOhm in all, set 1.0 uA at typical. Units are 1.41 um wide,
* a width the kit characterises, and separate instances so that each draws its own mismatch.
XR1 RS R1 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XR4 R3 R4 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XR5 R4 R5 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XR6 R5 R6 VSS sky130_fd_pr__res_high_po w=1.41 l=45.5
XR7 R6 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=45.5

* Source the outputs
* Two units, 1 uA into the amplifier.
XPA1 IBAMP PG VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA2 IBAMP PG VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* One unit, 0.5 uA into the power-good comparator.
XPB IBPG PG VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sense the running core
* Two units charge SENSE once the core carries current. Nothing pulls SENSE down while the
* core runs, so it rests at VIN and the start-up draws no static current.
XPS1 SENSE PG VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS2 SENSE PG VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold SENSE near VSS on a supply ramp
* Add 40 fF of MIM to VSS, because the sense pfets alone couple SENSE to about 0.45 of VIN
* while the core is off. At the dose corner that turns the NOR's pfets off and the kick never
* starts. The capacitor delays the trip by about 15 ns.
XCS SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* Clear SENSE in shutdown
* Minimum nfet, it arms the next start.
XNS SENSE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Drive the kick while SENSE is low
* NOR of SENSE and ENB, minimum devices, gate loads only.
XK1 KN SENSE VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2 KICK ENB KN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK3 KICK SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK4 KICK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Kick the core
* Source follower into NG, so both nfets conduct at once and the wide one pulls PG down.
* L = 2 um keeps the kick near 20 uA, and it fades as NG rises.
XNI VIN KICK NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold SENSE low while kicking
* A minimum switch on eight L = 15 um nfets sinks 0.34 to 0.52 uA over the corners. SENSE trips
* only once each sense pfet carries half of that, so the kick stays on while the supply is too
* low for the mirror. The stack sits below the switch so that its large gates do not couple the
* kick into SENSE. L stays at 15 um because two L = 20 um nfets in series failed the operating
* point at ss.
XNB0 SENSE KICK HOLD1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB1 HOLD1 VIN HOLD2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB2 HOLD2 VIN HOLD3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB3 HOLD3 VIN HOLD4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB4 HOLD4 VIN HOLD5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB5 HOLD5 VIN HOLD6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB6 HOLD6 VIN HOLD7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB7 HOLD7 VIN HOLD8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB8 HOLD8 VIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Clamp the core in shutdown
* Minimum devices, they only hold gates. PG goes to VIN, so the outputs source nothing.
XCP PG ENA VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCN NG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends lias_reference
