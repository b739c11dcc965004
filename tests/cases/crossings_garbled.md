| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gm after trim against 20 uS | at least -3, at most 3 | -4.8256 | % | tt_m40c_1v71_rhigh | -4.8256 | -4.8256 | missed |
| highest Gm over the 16 trim codes | at least 28 | 31.815 | uS | tt_m40c_1v71_rhigh
