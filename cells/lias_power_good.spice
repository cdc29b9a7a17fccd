* Power-good comparator

.subckt lias_power_good VIN VSS EN VSEL IB VREF PGS PG

* Invert enable
XDISABLEP DISABLE EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static gate
XDISABLEN DISABLE EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static gate

* Take bias current
XBIAS IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode fixed by the bias interface
XBIASOFF IB DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only clamps a dead node

* Combine enable and range
* FOLLOWON is high only while EN and VSEL are both high. Minimum devices, gate loads only.
XFOLLOWNANDP1 FOLLOWOFF EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFOLLOWNANDP2 FOLLOWOFF VSEL VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* VSEL's nfet stands at the top of the stack, so that the inner node sits at VSS while enabled in the
* 1.2 V range and does not rest on picoamperes.
XFOLLOWNANDN1 FOLLOWOFF VSEL FOLLOWNAND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFOLLOWNANDN2 FOLLOWNAND EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFOLLOWONP FOLLOWON FOLLOWOFF VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFOLLOWONN FOLLOWON FOLLOWOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Follow VREF in the 0.9 V range
* A two-stage amplifier in unity gain drives the string, and its only contact with VREF is the
* gate of XFOLLOWPLUS. The pair and loads repeat the comparator's, which keep their headroom at
* the dose corner. The output pfets run near the loads' current density, so FOLLOWGATE rests
* within about 50 mV of FOLLOWMIRROR and the first stage adds under 1 mV of systematic offset.
XFOLLOWTAIL FOLLOWTAILDRAIN IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the diode, tail of IB
XFOLLOWSWITCH FOLLOWTAIL FOLLOWON FOLLOWTAILDRAIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short switch, a few mV at the tail current
XFOLLOWPLUS FOLLOWGATE VREF FOLLOWTAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMINUS, 16 um2 for a 1.2 mV sigma
XFOLLOWMINUS FOLLOWMIRROR FOLLOWOUT FOLLOWTAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XFOLLOWPLUS
XFOLLOWLOAD FOLLOWMIRROR FOLLOWMIRROR VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XLOAD
XFOLLOWLOADOUT FOLLOWGATE FOLLOWMIRROR VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XFOLLOWLOAD
XFOLLOWOUTPUT_1 FOLLOWOUT FOLLOWGATE FOLLOWSUPPLY VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four load units, the string's 1.5 uA near the loads' density
XFOLLOWOUTPUT_2 FOLLOWOUT FOLLOWGATE FOLLOWSUPPLY VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFOLLOWOUTPUT_3 FOLLOWOUT FOLLOWGATE FOLLOWSUPPLY VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFOLLOWOUTPUT_4 FOLLOWOUT FOLLOWGATE FOLLOWSUPPLY VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFOLLOWCAP FOLLOWGATE FOLLOWOUT sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF, about 60 degrees of margin at 1.5 MHz

* Switch the output stage
* Switch the output pfets at their source and hold their gate at VSS while off. The Miller
* capacitor then starts empty, and on enable the output pfets lift FOLLOWOUT and FOLLOWGATE
* together near their final values, so the tap is ready before VOUT. A gate held at VIN instead
* would leave 1.8 V on the capacitor for the 0.5 uA tail to remove, about 3 us. Until IB arrives
* the tap may rise above its final value, which only holds PG low.
XFOLLOWSUPPLYSWITCH FOLLOWSUPPLY FOLLOWOFF VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.5 for low leakage off
XFOLLOWGATEOFF FOLLOWGATE FOLLOWOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clamp

* Hold the follower's inner nodes at a rail while off
* Without these ties the tail, the mirror and the output pfets' sources rest on picoamperes in the
* 1.2 V range, and every bench's transient took about 60% longer.
XFOLLOWTAILOFF FOLLOWTAIL FOLLOWOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clamp
XFOLLOWMIRROROFF FOLLOWMIRROR FOLLOWON VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clamp
XFOLLOWSUPPLYOFF FOLLOWSUPPLY FOLLOWOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clamp

* Divide the follower's output
* Sixteen equal res_high_po units of 37.5 kOhm, 600 kOhm in all, take 1.5 uA at typical and
* 1.35 uA at the slow corner, far above the picoamperes that the tap's junctions leak at 85 C.
* TAP sits one unit below the top, at 0.9375 of VREF. Units are 0.69 um wide, a width the kit
* characterises, and each is a separate instance because copies made with m share one draw.
XSTRING1 STRING1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XSTRING2 STRING2 STRING1 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XSTRING3 STRING3 STRING2 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XSTRING4 STRING4 STRING3 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XSTRING5 STRING5 STRING4 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XSTRING6 STRING6 STRING5 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XSTRING7 STRING7 STRING6 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XSTRING8 STRING8 STRING7 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XSTRING9 STRING9 STRING8 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XSTRING10 STRING10 STRING9 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XSTRING11 STRING11 STRING10 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XSTRING12 STRING12 STRING11 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XSTRING13 STRING13 STRING12 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XSTRING14 STRING14 STRING13 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XSTRING15 TAP STRING14 VSS sky130_fd_pr__res_high_po w=0.69 l=78.4
XSTRING16 FOLLOWOUT TAP VSS sky130_fd_pr__res_high_po w=0.69 l=78.4

* Select the reference input
* nfet_01v8_lvt switches, because pfets lose their drive at the dose corner. They carry no dc
* current, since REFERENCE drives only the gate of XMINUS. VREF is taken whenever the follower
* is off, in shutdown too.
XREFERENCEVREF REFERENCE FOLLOWOFF VREF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREFERENCETAP REFERENCE FOLLOWON TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Compare PGS with the reference input
XTAIL TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the diode, tail of IB
XPLUS FIRST PGS TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion for gain, 16 um2 for a 1.2 mV sigma
XMINUS MIRROR REFERENCE TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XPLUS
XLOAD MIRROR MIRROR VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 halves the threshold spread, W/L keeps pair headroom at dose
XLOADOUT FIRST MIRROR VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XLOAD

* Add hysteresis in the good state
* The sink pulls FIRST down only while SECOND is high, so PGS must fall about 28 mV below VREF to undo it.
XHOLD FIRST SECOND HOLD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch
XHOLDSINK HOLD IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.3 of the tail, 28 mV at 27 C

* Amplify to a logic level
XGAIN SECOND FIRST VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XLOAD, no systematic offset
XGAINLOAD SECOND IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the tail, balances XGAIN
XBADP BAD SECOND VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static gate
XBADN BAD SECOND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static gate

* Hold comparator off in shutdown
XFIRSTOFF FIRST EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clamp
XSECONDOFF SECOND DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clamp

* Detect missing bias
* The long pfet stack sources about 0.13 uA and the sense nfet sinks a full IB, so UNBIASED rises only while IB is absent.
XUNBIASEDSWITCH STACK0 DISABLE VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeps the long gates off DISABLE
XUNBIASEDPULLUP1 STACK1 VSS STACK0 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, weak pull-up
XUNBIASEDPULLUP2 STACK2 VSS STACK1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, weak pull-up
XUNBIASEDPULLUP3 STACK3 VSS STACK2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, weak pull-up
XUNBIASEDPULLUP4 UNBIASED VSS STACK3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, weak pull-up
XUNBIASEDSENSE UNBIASED IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the diode, wins at every corner
XUNBIASEDSECOND SECOND UNBIASED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clamp
XUNBIASEDTIMER TIMER UNBIASED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clamp

* Mirror charge current
XCHARGESINK CHARGEBIAS IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.25 uA, slews the mirror gates in 0.2 us
XCHARGEDIODE CHARGEBIAS CHARGEBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short, little gate to slew
XCHARGEOFF CHARGEBIAS EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum clamp

* Time falling edge
* Switch the charge mirror at its source, because a pfet switch at the timer passes nothing below its threshold.
* The timer charges only from the mirrored current, so it cannot rise while IB is absent.
XCHARGESWITCH CHARGE BAD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, drops a few mV at 1 uA
XCHARGE_1 TIMER CHARGEBIAS CHARGE VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six diode units, 1.5 uA for a fast rise
XCHARGE_2 TIMER CHARGEBIAS CHARGE VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHARGE_3 TIMER CHARGEBIAS CHARGE VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHARGE_4 TIMER CHARGEBIAS CHARGE VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHARGE_5 TIMER CHARGEBIAS CHARGE VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHARGE_6 TIMER CHARGEBIAS CHARGE VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDISCHARGE TIMER IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 60 nA, an eighth of IB, sets the deglitch
XTIMEROFF TIMER DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, empties the timer in 10 ns
XTIMERCAP TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.26 pF, 5 us at 60 nA over 1.1 V

* Sense timer
XTIMERP EXPIRED TIMER VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, limits current on the slow ramp
XTIMERN EXPIRED TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, limits current on the slow ramp

* Drive output with enable
XOUTPUTP1 OUTPUTSTACK EXPIRED VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, two in series drive the load
XOUTPUTP2 PG DISABLE OUTPUTSTACK VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, two in series drive the load
XOUTPUTN1 PG EXPIRED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load
XOUTPUTN2 PG DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, falls at once with EN

* Estimate wires
CDISABLE DISABLE VSS 2f $ wire estimate
CTAIL TAIL VSS 2f $ wire estimate
CFIRST FIRST VSS 2f $ wire estimate
CMIRROR MIRROR VSS 2f $ wire estimate
CHOLD HOLD VSS 1f $ wire estimate
CSECOND SECOND VSS 2f $ wire estimate
CBAD BAD VSS 2f $ wire estimate
CCHARGEBIAS CHARGEBIAS VSS 2f $ wire estimate
CUNBIASED UNBIASED VSS 2f $ wire estimate
CSTACK0 STACK0 VSS 1f $ wire estimate
CSTACK1 STACK1 VSS 1f $ wire estimate
CSTACK2 STACK2 VSS 1f $ wire estimate
CSTACK3 STACK3 VSS 1f $ wire estimate
CCHARGE CHARGE VSS 1f $ wire estimate
CTIMER TIMER VSS 3f $ wire estimate
CEXPIRED EXPIRED VSS 2f $ wire estimate
COUTPUTSTACK OUTPUTSTACK VSS 1f $ wire estimate
CFOLLOWOFF FOLLOWOFF VSS 2f $ wire estimate
CFOLLOWON FOLLOWON VSS 2f $ wire estimate
CFOLLOWNAND FOLLOWNAND VSS 1f $ wire estimate
CFOLLOWTAILDRAIN FOLLOWTAILDRAIN VSS 1f $ wire estimate
CFOLLOWTAIL FOLLOWTAIL VSS 2f $ wire estimate
CFOLLOWMIRROR FOLLOWMIRROR VSS 2f $ wire estimate
CFOLLOWGATE FOLLOWGATE VSS 2f $ wire estimate
CFOLLOWSUPPLY FOLLOWSUPPLY VSS 2f $ wire estimate
CFOLLOWOUT FOLLOWOUT VSS 5f $ wire estimate
CTAP TAP VSS 3f $ wire estimate
CREFERENCE REFERENCE VSS 3f $ wire estimate

.ends lias_power_good
