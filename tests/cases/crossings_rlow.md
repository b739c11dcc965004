| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gm after trim against 20 uS | at least -3, at most 3 | 0.8317 | % | tt_m40c_1v71_rlow | 0.8317 | 0.8317 | met |
| highest Gm over the 16 trim codes | at least 28 | 45.269 | uS | tt_m40c_1v71_rlow | 45.269 | 45.269 | met |
| output current against its best-fit line over +-100 mV, of full scale | at most 1 |  | % |  |  |  | not measured |
| bias current after supply ramps of 1 us and 1 ms and an enable pulse, of its operating-point value | at least 95, at most 105 | 100 | % | tt_m40c_1v71_rlow | 100 | 100 | met |
| Gm at the trimmed code at 0.60 and 0.70 V input common mode, against 20 uS | at least -3, at most 3 | 2.9774 | % | tt_m40c_1v71_rlow | 2.9774 | 2.9774 | met |
