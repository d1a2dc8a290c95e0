| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| extracted front end's load on one pad at 1.28 GHz | at most 550 | 488.57 | fF | ff_cold vcm=0.6 | 224.09 | 488.57 | met |
