* LIAS loop gain bench
.include cells.spice
.param vdd=1.8

* Supply, reference, enable tied high
VIN VIN 0 {vdd}
VREFSOURCE VREFSOURCE 0 0.9
RREF VREFSOURCE VREF 10k
REN VIN EN 1k

* Leaf cells wired as the top level, with the loop broken at INN
* LBREAK closes the loop for the operating point, and CINJECT carries the test signal onto INN.
Xreference VIN 0 EN IBAMP IBPG lias_reference
Xamplifier VIN 0 EN IBAMP VREF INN GATE VOUT lias_amplifier
Xpass VIN GATE VOUT lias_pass
Xdivider VOUT FB PGS 0 lias_divider
Xpower_good VIN 0 EN IBPG VREF PGS PG lias_power_good
LBREAK FB INN 1g
CINJECT INJECT INN 1
VINJECT INJECT 0 dc 0 ac 1

* Load
CL VOUT 0 1n
ILOAD VOUT 0 0.1m
CPG PG 0 50f
RPG PG 0 1meg

.control
* Measure at the ends of the load range and between
foreach load 0.1m 2m 0.5m 1m
  alter ILOAD dc = $load
  op
  ac dec 20 10 100meg

  * Write one raw file a load
  * python3 -m lias.post loop reads them and prints pm_deg, unity_khz and pm_middle_deg. The braces end the
  * variable's name, which ngspice would otherwise run on into the suffix.
  write loop_{$load}.raw v(fb) v(inn)

  * Measure the low-frequency loop gain
  let loopgain = -v(fb)/v(inn)
  let magnitude = db(loopgain)
  meas ac dc_gain_db find magnitude at=10
  destroy all
end
.endc
.end
