| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst CML tail (CTLE, summer main, three taps at code 0 and the h1 tap at codes 8 to 63 in steps of 8 and at 63) against its share of 0.26 vdd across its load | at most 5 | 10.427 | % | ss_hot_rc08 | 10.427 | 10.427 | missed on the schematic |
