| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock on transistors at typical: largest phase error between the reference sampling instant and the oscillator crossing over the last 10 reference cycles, from a preset start within 20 ps of lock | at most 3 | 2.7 | ps | typ | 2.7 | 2.7 | met on the schematic |
| Lock on transistors at every corner: largest phase error over the last 10 reference cycles | at most 3 | 2.5 | ps | fast, vdd=1.2 | 1.5 | 2.5 | met |
| Closed-loop -3 dB bandwidth after the gain trim | at least 2, at most 5 | 2.6 | MHz | slow | 2.6 | 3.9 | met on the schematic |
| Difference between model and transistors on the phase-step response of the loop | at most 20 | 12.5 | % | typ | 12.5 | 12.5 | met on the schematic |
