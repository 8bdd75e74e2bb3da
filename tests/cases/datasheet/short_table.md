| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency | at most 4.0 | 3.9 | GHz | ff_cold | pass |
