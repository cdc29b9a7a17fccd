| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at 0.1 and 2 mA | at least 1.15, at most 1.25 | 1.2014 | V | fast vdd=1.95 | 1.1999 | 1.2014 | met on the schematic |
| Enable to within 2% of final | at most 5 | 3.7808 | us | slow | 3.7808 | 3.7808 | met on the schematic |
| Enable to within 2% of final | at most 1 | 3.7808 | us | slow | 3.7808 | 3.7808 | missed on the schematic (stretch) |
| Output in the 0.9 V range at 0.1 and 2 mA | at least 0.8625, at most 0.9375 | 0.9029 | V | fast vdd=1.95 | 0.8993 | 0.9029 | met on the schematic |
| VSEL changed from 0.9 to 1.2 V while enabled, until VOUT enters 1.15 to 1.25 V | at most 10 | 0.58 | us | slow | 0.5 | 0.58 | met on the schematic |
| Undershoot in the 0.9 V range for a 0.1 to 2 mA step | at most 150 | 92.7 | mV | fast | 78.9 | 92.7 | met on the schematic |
| Enable to within 2% of final in the 0.9 V range | at most 5 | 3.102 | us | slow | 1.05 | 3.102 | met on the schematic |
