| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest oscillator frequency over all bands, control voltage at its lowest usable level | at most 9.8 | 9.25 | GHz | typ | 9.25 | 9.25 | met on the schematic |
| Closed-loop -3 dB bandwidth after the gain trim | at least 2, at most 5 | 3.25 | MHz | typ | 3.25 | 3.25 | met on the schematic |
| Lock on transistors at every corner: largest phase error over the last 10 reference cycles | at most 3 | 2.75 | ps | slow | 1.75 | 2.75 | met on the schematic |
| Static phase error between the reference sampling instant and the oscillator crossing, untrimmed, under mismatch | at least -3, at most 3 | 2.25 | ps | typ sample 2 | 1.5 | 2.25 | met on the schematic |
| Failed checks of the logic's self-checking bench, which closes its loops around the model and holds a target that no band reaches | at most 0 | 0 | failures | typ | 0 | 0 | met |
