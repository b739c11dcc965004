| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gm at the trimmed code at 0.60 and 0.70 V input common mode, against 20 uS | at least -3, at most 3 | -4.73 | % | ff_85c_1v89_rhigh | -4.73 | -4.73 | missed |
| Gm after trim against 20 uS | at least -3, at most 3 | -4.04 | % | ff_85c_1v89_rhigh | -4.04 | -4.04 | missed |
| bias current after supply ramps of 1 us and 1 ms and an enable pulse, of its operating-point value | at least 95, at most 105 | 100 | % | ff_85c_1v89_rhigh | 100 | 100 | met |
