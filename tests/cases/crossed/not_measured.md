| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| inner eye height at an estimated 1e-12, both aggressors and even/odd skew | at least 30 |  | mVppd |  |  |  | not measured |
| inner eye width at an estimated 1e-12, both aggressors and even/odd skew | at least 0.2 |  | UI |  |  |  | not measured |
| training from reset to trained, the logic's own sequence on the model | at most 200 |  | us |  |  |  | not measured |
| input-referred noise that the eye estimate assumes | no limit |  | mV rms |  |  |  | not measured (stretch) |
| random sampling jitter that the eye estimate assumes | no limit |  | ps rms |  |  |  | not measured (stretch) |
| inner eye height at 14 Gb/s, estimated 1e-12 | at least 30 |  | mVppd |  |  |  | not measured (stretch) |
| inner eye width at 14 Gb/s, estimated 1e-12 | at least 0.2 |  | UI |  |  |  | not measured (stretch) |
| worst eye height with per-path taps over gain, offset and skew spreads | no limit |  | mVppd |  |  |  | not measured (stretch) |
| worst eye height with one shared tap set over the same spreads | no limit |  | mVppd |  |  |  | not measured (stretch) |
| inner eye height at an estimated 1e-12 at ss_hot, both aggressors and even/odd skew | at least 30 |  | mVppd |  |  |  | not measured |
