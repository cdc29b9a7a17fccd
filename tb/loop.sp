* LIAS loop gain bench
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

* Load
CL VOUT 0 1n
ILOAD VOUT 0 0.1m
CPG PG 0 50f
RPG PG 0 1meg

* Second loop in the 0.9 V range, broken at its own INN
* It has its own supply source and VREF resistor, and the same loads.
VIN0V9 VIN0V9 0 {vdd}
RREF0V9 VREFSOURCE VREF0V9 10k
REN0V9 VIN0V9 EN0V9 1k
RSEL0V9 VIN0V9 VSEL0V9 1k
Xreference0v9 VIN0V9 0 EN0V9 IBAMP0V9 IBPG0V9 lias_reference
Xamplifier0v9 VIN0V9 0 EN0V9 VSEL0V9 IBAMP0V9 VREF0V9 INN0V9 GATE0V9 VOUT0V9 lias_amplifier
Xpass0v9 VIN0V9 GATE0V9 VOUT0V9 lias_pass
Xdivider0v9 VIN0V9 0 VSEL0V9 VOUT0V9 FB0V9 PGS0V9 lias_divider
Xpower_good0v9 VIN0V9 0 EN0V9 VSEL0V9 IBPG0V9 VREF0V9 PGS0V9 PG0V9 lias_power_good
LBREAK0V9 FB0V9 INN0V9 1g
CINJECT0V9 INJECT INN0V9 1
CL0V9 VOUT0V9 0 1n
ILOAD0V9 VOUT0V9 0 0.1m
CPG0V9 PG0V9 0 50f
RPG0V9 PG0V9 0 1meg

.control
* Measure at the ends of the load range and between
foreach load 0.1m 2m 0.5m 1m
  alter ILOAD dc = $load
  alter ILOAD0V9 dc = $load
  op
  ac dec 20 10 100meg

  * Write one raw file a load
  * python3 -m lias.post loop reads them and prints pm_deg, unity_khz and pm_middle_deg, and the
  * same with _0v9 for the second loop. The braces end the variable's name, which ngspice would
  * otherwise run on into the suffix.
  write loop_{$load}.raw v(fb) v(inn) v(fb0v9) v(inn0v9)

  * Measure the low-frequency loop gain
  let loopgain = -v(fb)/v(inn)
  let magnitude = db(loopgain)
  meas ac dc_gain_db find magnitude at=10
  destroy all
end
.endc
.end
