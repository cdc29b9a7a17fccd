* LIAS second regulator in the 0.9 V range

* Supply and range select
* The second regulator has a supply source of its own, so that each range's input current is
* measured apart. VSEL0V9 is held high through 1 kOhm, and VREF has its own 10 kOhm.
VIN0V9 VIN0V9 0 {vdd}
RSEL0V9 VIN0V9 VSEL0V9 1k
RREF0V9 VREFSOURCE VREF0V9 10k

* Regulator
X0v9 VIN0V9 0 EN VSEL0V9 VREF0V9 VOUT0V9 PG0V9 lias

* Load
* The same load as the first regulator's, following v(ILOAD).
CL0V9 VOUT0V9 0 1n
VLOAD0V9 VOUT0V9 SINK0V9 0
BLOAD0V9 SINK0V9 0 I=v(ILOAD)*min(1, max(v(SINK0V9), 0)/0.2)
CPG0V9 PG0V9 0 50f
RPG0V9 PG0V9 0 1meg
