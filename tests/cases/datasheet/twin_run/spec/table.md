| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static phase error between the reference sampling instant and the oscillator crossing, untrimmed, under mismatch | at least -3, at most 3 | 2.25 | ps | slow | -1.75 | 2.25 | met |
