| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at 0.1 and 2 mA | at least 1.15, at most 1.25 | 1.2021 | V | slow vdd=1.7 | 1.1990 | 1.2021 | met |
| Enable to within 2% of final | at most 5 | 4.9513 | us | slow | 4.9513 | 4.9513 | met |
