# sevrx

sevrx is a 12 Gb/s NRZ receiver slice for board links between accelerator dies, designed pre-layout on ASAP7 low-threshold FinFETs at 0.7 V. It takes the differential signal from the pad, equalises it with one CTLE stage and a two-tap half-rate DFE, and delivers 8-bit words at 1.5 GHz to the logic, which widens them to 32 bits at 375 MHz.

We treat the even and odd paths of the half-rate slicer as a two-way time-interleaved sampler. Each path has its own h1 and h2 taps, its own error level and its own offset DAC after the equaliser, so the even/odd mismatch in offset, gain and sampling instant is corrected per path. The taps, levels and offsets are adapted by sign-sign LMS from each path's own error slicer. The correction follows the per-channel gain, offset and timing calibration of interleaved ADC receivers (Tsai, Hurst and Lewis, "Time-interleaved analog-to-digital converters for digital communications", section 2).

## Block diagram

```
   bench                         | sevrx lane (transistors)
   PRBS7 -> tx_model -+          |
   PRBS  -> tx_model -+ channel3 | rx_pad -> rx_term -> ctle -+-> summer_e -> slicer (data)  -> sr_latch -+-> demux -> d[7:0]
   PRBS  -> tx_model -+ (3 lanes)|  150 fF   2 x 50 ohm       |    ^  ^  ^ \-> slicer (error) -> sr_latch -+-> demux -> e[7:0]
                                 |           cal isolation    |   h1 h2 off       thr_dac (+L/-L), trim
   6 GHz clock, odd leg 5% UI late ---------> clkbuf -> ck_e, ck_o                     |
   100 uA ------------------------------------> bias (replica of the CML loads)       +-> summer_o, slicers (odd path, mirror)
                                 | h1 of each summer comes from the other path's latch, h2 from its own
```

## Results

Every figure below comes from a pre-layout transistor simulation of the schematics; no layout exists and the bit model is not built yet. The lane figures are from `signoff run signoff/sevrx.toml` (151 bits sent, 16 start-up bits left out, 135 compared, 1110 to 1160 s of CPU a corner), the block figures from `signoff sim` of the input, ctle and h1loop benches at each corner. The DFE and level codes come from the lane's own pulse response at each corner, because the training logic is not built. A transient of 135 bits has no device noise and proves no error rate.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| PRBS7 bit errors, data and error slicers (lane) | 0 | 0 | 0 | 0 | 0 |
| Bits compared (lane) | 135 | 135 | 135 | 135 | at least 127 |
| Latency, pad to word (lane) | 26.0 bits | 26.2 bits | 26.1 bits | 25.9 bits | |
| Eye height at the slicer input (lane) | 154 mV | 124 mV | 120 mV | 137 mV | at least 40 mVppd at ss |
| Energy per bit, clock buffers and demux included (lane) | 0.555 pJ | 0.412 pJ | 0.393 pJ | 0.784 pJ | at most 1.2 pJ at tt |
| Input return loss, 10 MHz to 6 GHz (input) | 15.9 dB | 13.2 dB | 13.1 dB | 16.0 dB | at least 10 dB |
| CTLE boost at 6 GHz over DC (ctle) | 9.5 dB | 8.8 dB | 9.7 dB | 8.6 dB | at least 6 dB at ss |
| h1 loop, clock edge to 90% of the step (h1loop) | 39.7 ps | 55.2 ps | 50.8 ps | 30.8 ps | at most 83 ps at ss |
| h1 loop slack to the next sampling edge (h1loop) | 39.9 ps | 24.5 ps | 28.8 ps | 48.8 ps | at least 0 ps at ss |

The rows of the specification that rest on the bit model, the logic, the offset bench and the flow are not built yet and stand in `signoff/pending`. `doc/datasheet.rst` has the full tables, and `doc/eye_tt.png` shows the slicer inputs of the lane at tt.

![Slicer inputs of the transistor lane at tt](doc/eye_tt.png)

## Tools and set-up

The project needs `signoff`, the sign-off command installed on the design machine. It runs the project's benches at every corner and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is listed in `signoff/pending`. It also needs ngspice, xschem and the ASAP7 kit under `$PDK_ROOT`, which the machine provides, and the Python packages in `requirements.txt`, which both commands below install.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make lane` | builds the netlists and runs the transistor lane at tt, printing its errors, compared bits, latency, eye height, energy per bit and CPU time |
| `make check` | runs the tests, then `signoff run` on every configuration in `signoff/` |

CI runs `.ci/run`, which calls `make check` and prints `signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each, with a reason beside every device size |
| `spice/` | hand-written levels above the leaves: one path, the demux tree and the lane top |
| `bench/` | ngspice benches, the transmitter and channel models, and behavioural stand-ins for closing the lane |
| `sevrx/` | the lane bench, channel generator, PRBS, and the measurements with their tests |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | blocks and ports, design review, adaptation rules, failures and plots |
