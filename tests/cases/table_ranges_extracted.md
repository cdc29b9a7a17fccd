| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at 0.1 and 2 mA | at least 1.15, at most 1.25 | 1.2021 | V | slow vdd=1.7 | 1.1990 | 1.2021 | met |
| Enable to within 2% of final | at most 5 | 4.9513 | us | slow | 4.9513 | 4.9513 | met |
| Enable to within 2% of final | at most 1 | 4.9513 | us | slow | 4.9513 | 4.9513 | missed (stretch) |
| Output in the 0.9 V range at 0.1 and 2 mA | at least 0.8625, at most 0.9375 | 0.9034 | V | fast vdd=1.95 | 0.8991 | 0.9034 | met |
| VSEL changed from 0.9 to 1.2 V while enabled, until VOUT enters 1.15 to 1.25 V | at most 10 | 0.61 | us | slow | 0.52 | 0.61 | met |
| Undershoot in the 0.9 V range for a 0.1 to 2 mA step | at most 150 | 96.21 | mV | fast | 80.4 | 96.21 | met |
| Enable to within 2% of final in the 0.9 V range | at most 5 | 3.214 | us | slow | 1.1 | 3.214 | met |
