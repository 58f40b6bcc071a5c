| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| deciding path's clock edge to 90% of the h1 step at the other summer output, worse direction | at most 83 | 64.981 | ps | ss_hot_rc08 | 64.981 | 64.981 | met on the schematic |
| from 90% of the h1 step to the other path's next sampling edge, worse direction, bench skew applied | at least 0 | 15.49 | ps | ss_hot_rc08 | 15.49 | 15.49 | met on the schematic |
| h1 loop delay with the summers' wire loads doubled | at most 83 | 70.112 | ps | ss_hot_rc08 | 70.112 | 70.112 | met on the schematic (stretch) |
