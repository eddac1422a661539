| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest LDO output over VDDR 2.2 to 4.0 V and 0 to 2 mA | at least 1.746 | 1.7773 | V | ff_passive_high | 1.7773 | 1.7773 | met on the schematic |
| LDO loop phase margin at VDDR 2.2 and 4.0 V, 0 and 2 mA | at least 45 | 31.2 | deg | ss_cold iload=0.002 vdd=4.0 | 31.2 | 89.7 | missed |
