| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency | at most 4.0 | 3.9 | GHz | ff_cold | 3.5 | 3.9 | pass |
| pump zero crossing \| mid-window | at most 5 | 7.2 | ps | ss_hot | 6.6 | 7.2 | fail |
