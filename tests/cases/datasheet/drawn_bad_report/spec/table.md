| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static phase error of the drawn sampler and pump cell, extracted (capacitance only), untrimmed, nominal devices | at least -3, at most 3 | 3.5 | ps | fast | -0.5 | 3.5 | missed |
