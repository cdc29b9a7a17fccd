| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at 0.1 and 2 mA | at least 1.15, at most 1.25 | 1.2014 | V | fast vdd=1.95 | 1.1999 | 1.2014 | met on the schematic |
| Enable to within 2% of final | at most 5 | 3.7808 | us | slow | 3.7808 | 3.7808 | met on the schematic |
