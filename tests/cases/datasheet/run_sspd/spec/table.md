| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static phase error between the reference sampling instant and the oscillator crossing, untrimmed, under mismatch | at least -3, at most 3 | 4.0445 | ps | typ sample 1 | 1.7642 | 4.0445 | missed on the schematic |
