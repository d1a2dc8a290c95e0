| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| T: clock to SR latch output for a 10 mV input on the worse edge into the lane's load | at most 250 | 281.7 | ps | ss_hot | 176.9 | 281.7 | missed |
