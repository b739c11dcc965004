| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gm after trim against 20 uS | at least -3, at most 3 | -4.8256 | % | tt_m40c_1v71_rhigh | -4.8256 | -4.8256 | missed |
| highest Gm over the 16 trim codes | at least 28 | 31.815 | uS | tt_m40c_1v71_rhigh | 31.815 | 31.815 | met |
| output current against its best-fit line over +-100 mV, of full scale | at most 1 |  | % |  |  |  | not measured |
| bias current after supply ramps of 1 us and 1 ms and an enable pulse, of its operating-point value | at least 95, at most 105 | 100 | % | tt_m40c_1v71_rhigh | 100 | 100 | met |
| Gm at the trimmed code at 0.60 and 0.70 V input common mode, against 20 uS | at least -3, at most 3 | -6.6159 | % | tt_m40c_1v71_rhigh | -6.6159 | -6.6159 | missed |
