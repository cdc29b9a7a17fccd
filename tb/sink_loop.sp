* LIAS output sink loop bench
.include cells.spice
.param vdd=1.8

* Supply, reference, enable tied high
VIN VIN 0 {vdd}
VREFSOURCE VREFSOURCE 0 0.9
RREF VREFSOURCE VREF 10k
REN VIN EN 1k

* Range select low, 1.2 V
VSELSOURCE SELSOURCE 0 0
RSEL SELSOURCE VSEL 1k

* Leaf cells wired as the top level, with the loop broken at INN
* LBREAK closes the loop for the operating point, and CINJECT carries the test signal onto INN.
Xreference VIN 0 EN IBAMP IBPG lias_reference
Xamplifier VIN 0 EN VSEL IBAMP VREF INN GATE VOUT lias_amplifier
Xpass VIN GATE VOUT lias_pass
Xdivider VIN 0 VSEL VOUT FB PGS lias_divider
Xpower_good VIN 0 EN VSEL IBPG VREF PGS PG lias_power_good
LBREAK FB INN 1g
CINJECT INJECT INN 1
VINJECT INJECT 0 dc 0 ac 1

* Load, and a current pushed into VOUT that the sink must take
* With the pass device held at its floor by the clamp, the sink carries the pushed current
* less the load, so the operating point is the sink's at that current.
CL VOUT 0 1n
ILOAD VOUT 0 0.1m
IPUSH 0 VOUT 0.3m
CPG PG 0 50f
RPG PG 0 1meg

.control
* Hold the sink at three currents up to its largest
foreach push 0.3m 0.8m 1.4m
  alter IPUSH dc = $push
  op
  print v(vout) v(gate)
  ac dec 20 1k 1g

  * Write one raw file a current
  write sink_loop_{$push}.raw v(fb) v(inn)
  destroy all
end
.endc
.end
