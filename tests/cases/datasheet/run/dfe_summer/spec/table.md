| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| T: extracted summer output at 90% of a full-scale tap 1 step | at most 350 | 318.4 | ps | ss_hot | 262.21 | 318.4 | met |
