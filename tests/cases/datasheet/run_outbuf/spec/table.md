| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output buffer duty cycle, untrimmed, under mismatch | at least 47, at most 53 |  | % |  |  |  | not measured |
| Output buffer duty cycle, untrimmed, under mismatch (stretch) | at least 49, at most 51 |  | % |  |  |  | not measured (stretch) |
