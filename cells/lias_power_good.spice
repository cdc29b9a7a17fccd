* Power-good comparator

.subckt lias_power_good VIN VSS EN VSEL IB VREF PGS PG

* Invert enable
XDISABLEP DISABLE EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static gate
XDISABLEN DISABLE EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static gate

* Take bias current
XBIAS IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode fixed by the bias interface
XBIASOFF IB DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only clamps a dead node

* Compare PGS with VREF
XTAIL TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the diode, tail of IB
XPLUS FIRST PGS TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion for gain, 16 um2 for a 1.2 mV sigma
XMINUS MIRROR VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XPLUS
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

.ends lias_power_good
