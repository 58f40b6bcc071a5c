| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| inner eye height at an estimated 1e-12, both aggressors and even/odd skew | at least 30 | 37.214 | mVppd | ss_hot_rc08 | 37.214 | 37.214 | met on the schematic |
| inner eye width at an estimated 1e-12, both aggressors and even/odd skew | at least 0.2 | 0.5213 | UI | ss_hot_rc08 | 0.5213 | 0.5213 | met on the schematic |
| training from reset to trained, the logic's own sequence on the model | at most 200 | 6.9 | us | ss_hot_rc08 | 6.9 | 6.9 | met on the schematic |
| input-referred noise that the eye estimate assumes | no limit | 3.9116 | mV rms | ss_hot_rc08 | 3.9116 | 3.9116 | measured on the schematic (stretch) |
| random sampling jitter that the eye estimate assumes | no limit | 0.5 | ps rms | ss_hot_rc08 | 0.5 | 0.5 | measured on the schematic (stretch) |
| inner eye height at 14 Gb/s, estimated 1e-12 | at least 30 | 21.402 | mVppd | ss_hot_rc08 | 21.402 | 21.402 | missed on the schematic (stretch) |
| inner eye width at 14 Gb/s, estimated 1e-12 | at least 0.2 | 0.3867 | UI | ss_hot_rc08 | 0.3867 | 0.3867 | met on the schematic (stretch) |
| worst eye height with per-path taps over gain, offset and skew spreads | no limit | 33.08 | mVppd | ss_hot_rc08 | 33.08 | 33.08 | measured on the schematic (stretch) |
| worst eye height with one shared tap set over the same spreads | no limit | 28.51 | mVppd | ss_hot_rc08 | 28.51 | 28.51 | measured on the schematic (stretch) |
| inner eye height at an estimated 1e-12 at ss_hot, both aggressors and even/odd skew | at least 30 | 37.214 | mVppd | ss_hot_rc08 | 37.214 | 37.214 | met on the schematic |
