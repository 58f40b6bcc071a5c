# sevrx

sevrx is a 12 Gb/s NRZ receiver slice for board links between accelerator dies, designed pre-layout on ASAP7 low-threshold FinFETs at 0.7 V. It takes the differential signal from the pad, equalises it with one CTLE stage and a two-tap half-rate DFE, and delivers 8-bit words at 1.5 GHz to the logic, which widens them to 32 bits at 375 MHz.

We treat the even and odd paths of the half-rate slicer as a two-way time-interleaved sampler. Each path has its own h1 and h2 taps, its own error level and its own offset DAC after the equaliser, so the even/odd mismatch in offset, gain and sampling instant is corrected per path. The taps, levels and offsets are adapted by sign-sign LMS from each path's own error slicer. The correction follows the per-channel gain, offset and timing calibration of interleaved ADC receivers (Tsai, Hurst and Lewis, "Time-interleaved analog-to-digital converters for digital communications", section 2).

## Block diagram

```
 bench models               |  sevrx lane (transistors)
                            |                                 h1 h2 offset
 PRBS7 -> tx -+             |                                      v
 PRBS7 -> tx -+-> channel3 -|-> rx_pad -> rx_term -> ctle -+-> summer_e -+-> data slicer  -> sr_latch -+-> demux
 PRBS9 -> tx -+  (victim,   |   150 fF    2 x 50 ohm,      |             +-> error slicer -> sr_latch -+     |
                  a1, a2)   |             cal isolation    |                 ^ thr_dac (+L/-L), trims  |     v
                            |                              +-> summer_o -> odd path, the mirror -------+  d[7:0], e[7:0]
 6 GHz clock, odd leg       |                                                                             clk_word 1.5 GHz
 5% UI late ----------------|-> clkbuf -> ck_e, ck_o
 iref 100 uA ---------------|-> bias (a replica of each CML load)
                            |
                            |   logic (SystemVerilog): 32-bit words at 375 MHz, training, registers
                            |     -> h1, h2, offset, level and trim codes of each path, and cal
```

The h1 tap of each summer is driven by the other path's latch and the h2 tap by its own. Each path has its own data slicer, error slicer, offset DAC, level and trims.

## Results

Every figure here comes from one run, the `signoff run signoff/sevrx.toml` that `.ci/run` made on a clean clone of commit 04875d2. The last whole `.ci/run`, on a clean clone of 8005171, whose code differs only in the offset bench's start from a Sparse operating point (which no seed of the four corners needs), printed every figure of its spec check the same to the last digit and ended with the same line, and so did the whole run on a clean clone of 9ec3065, whose circuits and code are those of 8005171 again. That line is `SIGNOFF OPEN sevrx (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. The spec check passed 34 of 35 rows, and the one row that failed, our own `tap_source_margin`, stands in `signoff/pending`. The faults check caught 4 of 4. The run is a pre-layout transistor simulation of the schematics with junction areas and estimated wire loads; no layout exists. Each lane run sends 143 bits, leaves out 16 start-up bits and compares 127, on the DFE, level, offset and trim codes that the RTL (in Verilator) trained on the bit model of the same corner. A transient of 127 bits has no device noise and proves no error rate. The model figures are estimates from the bit model, whose parameters come from block simulations of the schematics at the same corner, with the noise in the table and 0.5 ps rms of random jitter at the sampling clock.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| PRBS7 bit errors, data and error slicers (lane) | 0 | 0 | 0 | 0 | 0 |
| Bits compared (lane) | 127 | 127 | 127 | 127 | at least 127 |
| Eye height at the slicer input (lane) | 197 mV | 165 mV | 198 mV | 197 mV | at least 40 mVppd at ss |
| Eye height with the summers' wire loads doubled (lane_wires2x) | | 164 mV | 195 mV | | stretch, 40 mVppd |
| Energy per bit, clock buffers, demux and iref included (lane) | 0.583 pJ | 0.445 pJ | 0.443 pJ | 0.793 pJ | at most 1.2 pJ at tt |
| Model against lane on eye height, same bits and codes (lane) | 12.4% | 7.3% | 6.2% | 10.4% | at most 20% |
| Eye height at 1e-12, worse path, both aggressors and the skew (model) | 140 mV | 110 mV | 159 mV | 144 mV | at least 30 mVppd |
| Eye width at 1e-12 (model) | 0.77 UI | 0.71 UI | 0.81 UI | 0.77 UI | at least 0.2 UI |
| Eye height at 1e-12 and 14 Gb/s (model) | 120 mV | 90 mV | 142 mV | 123 mV | stretch, 30 mVppd |
| Noise assumed, front end and slicer (model) | 3.2 mV rms | 3.8 mV rms | 2.9 mV rms | 3.1 mV rms | |
| Training from reset, the logic's own sequence (model) | 6.9 us | 6.9 us | 5.6 us | 5.6 us | at most 200 us |
| Input return loss, 10 MHz to 6 GHz (input) | 15.7 dB | 13.1 dB | 13.0 dB | 15.6 dB | at least 10 dB |
| CTLE boost at 6 GHz over DC (ctle) | | 8.6 dB | 8.7 dB | | at least 6 dB at ss |
| CTLE boost with every resistor and capacitor at 0.8 (ctle) | | 6.1 dB | 6.1 dB | | at least 6 dB |
| h1 loop, clock edge to 90% of the step (h1loop) | | 70.1 ps | 64.4 ps | | at most 83 ps at ss |
| h1 loop with the wire loads doubled (h1loop) | | 77.9 ps | 71.7 ps | | stretch, 83 ps |
| Worst CML tail, h1 tap over its codes (bias) | 0.5% | 0.8% | 0.6% | 0.5% | at most 5% |
| Tap DAC unit sources over their saturation voltage (bias) | 27 mV | -30 mV | -0.6 mV | 59 mV | at least 50 mV, our row, pending |
| Error-slicer switching point against L x LSB (threshold) | 1.3 mV | 1.4 mV | 0.9 mV | 1.2 mV | at most 5 mV |
| Worst slicer offset after trim, 8 mismatch seeds (offset) | 6.1 mV | 4.2 mV | 7.7 mV | 7.1 mV | at most 12 mV |

The logic bench passes 25 of 25 cases: 18 in Verilator around the bit model at tt, the clock-crossing check in Icarus and six SymbiYosys proofs of the training logic (`doc/proofs.rst`). Its reset test in Icarus leaves no output bit unknown. The C training code brings the lane up at all four characterisations and once on the RTL, and reports every failure case by name (9 of 9 cases, `doc/driver.rst`). The logic's OpenROAD flow routes with no violations and meets setup and hold at both libraries (`doc/flow.rst`). What is still open stands in `signoff/pending`: the flow's CPU time and cell count against the plan, the CI's CPU time, the bias tails at ss_hot_rc08 (6.8%), and the tap DAC's unit sources, which sit below their saturation voltage at the slow corners (`doc/failures/crossed_bias_tails.rst`). `doc/datasheet.rst` has the full tables, and `doc/corners.rst` and `doc/offset.rst` the crossings of process, supply, temperature and passives from `make crossed`. The plots are in `doc/`:

| Plot | Shows | Source |
|---|---|---|
| `eye_tt.png`, `eye_ss_hot.png` | slicer inputs of the lane at tt and ss_hot | schematic |
| `stateye_tt.png` | statistical eye and bathtub at tt, 0.5 ps rms jitter | model |
| `training_tt.png` | codes of both paths while the RTL trains the model at tt | model |
| `margin_ss_hot.png` | eye height at ss_hot against sampling offset, wire loads 1x and 2x | schematic |
| `channel_loss.png` | through loss and far-end crosstalk of the channel | bench model |
| `logic_routed.png` | the logic routed by the stock OpenROAD flow | flow |

![Slicer inputs of the transistor lane at tt](doc/eye_tt.png)

## Tools and set-up

The project needs `signoff`, the sign-off command. It is installed on the build machine and is not part of this repository. It runs the project's benches at every corner and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that fails is an open item in `signoff/pending`. The project also needs ngspice, xschem, Verilator, Icarus Verilog, Yosys, SymbiYosys with yices, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, gcc, make and the ASAP7 kit under `$PDK_ROOT`, which the build machine provides, and the Python packages in `requirements.txt` (cocotb among them), which both commands below install.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make lane` | the main job: builds the netlists and the logic's simulator, characterises the blocks at tt, trains the bit model with the RTL and runs the transistor lane on the trained codes. It prints its errors, compared bits, latency, eye height, energy per bit, agreement with the model, codes and CPU time. It says first what it runs, then takes about 16 minutes on one core and is silent until it ends. |
| `make check` | the tests: builds everything, runs the Python tests, then `signoff run` on every configuration in `signoff/`. This is what CI runs, through `.ci/run`, which installs make first where it is missing and prints `signoff/pending` at the end. The last whole run, on a clean clone of 9ec3065 alone on 8 cores, took 56.2 minutes and 275.2 CPU minutes (49.5 and 249.2 on 8005171). On 8005171 the flow bench started 17.8 minutes in, the 24th of 37 runs, because signoff starts the runs in the order of the rows of the locked limits file (`doc/failures/ci_budget.rst`). |

Both write their run folders to `build/signoff/sevrx/`, which each run empties first. A failed `make lane` leaves its decks, their logs and `command.log` in `build/signoff/sevrx/spec/lane/tt/`.

Other targets:

| Target | What it does |
|---|---|
| `make signoff` | `signoff run` alone, without the tests |
| `make rtl` | the Verilator simulator of the logic in `build/rtl` |
| `make synth` | Yosys synthesis of the logic, failing on any latch |
| `make driver` | the C training library `build/driver/libsevrx_train.so` |
| `make flow` | the logic through the stock OpenROAD flow in `build/flow`, and `doc/logic_routed.png` |
| `make params` | remakes the committed characterisations in `bench/logic/` from the model bench at each corner, four runs side by side, each file headed by the run that made it |
| `make crossed` | every bench (lane, offset, model, threshold, h1loop, bias, ctle, input) at the six crossings and ff_cold_rc12, one `signoff sim bench/corners/crossed.toml` run for each in `build/crossed/CORNER/BENCH`, up to `nproc` at a time. It prints one line a run with the verdicts that signoff gave its rows, writes the lines to `build/crossed/summary.txt`, and fails when a run misses a binding row, fails, or gives no verdict. `CROSSED_CORNERS` and `CROSSED_BENCHES` narrow it. About 4 CPU hours in all (`doc/corners.rst`) |
| `make skewed` | the lane bench with the passives skewed against the process, at ss_hot_rc08 (ss_hot with rfac and cfac at 0.8) and ff_cold_rc12 (ff_cold at 1.2) from `bench/corners/crossed.toml`, judged by signoff on the lane rows, about 40 CPU minutes |
| `make margin`, `make eye_ss_hot` | redraw `doc/margin_ss_hot.png` and `doc/eye_ss_hot.png` from the last signoff run |
| `make offset_seeds` | the offset bench on seeds 9 to 40 at `OFFSET_CORNER` (ss_hot unless given, e.g. `make offset_seeds OFFSET_CORNER=ff_hot_low_rc12`), four `signoff sim` runs side by side in `build/offset_seeds/`, about 5 minutes each. It prints signoff's verdict on the offset rows for each run, then the worst seed and the other figures (`doc/offset.rst`) |
| `make stateye` | redraws `doc/stateye_tt.png` from the committed tt characterisation, about 30 CPU seconds |

Each bench that needs the bit model characterises its own corner in its own run folder; no bench reads another's results.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each, with a reason beside every device size |
| `spice/` | hand-written levels above the leaves: one path, the demux tree and the lane top |
| `bench/` | ngspice benches, the transmitter and channel models, and behavioural stand-ins for closing the lane |
| `rtl/` | the training logic in SystemVerilog and its register table, `rtl/registers.txt` |
| `formal/` | SymbiYosys proofs of the training logic, run by `python3 -m sevrx.proofs` (`doc/proofs.rst`) |
| `c/` | the C register header generated from the register table |
| `driver/` | the C training code that brings the lane up through the registers |
| `sevrx/` | the lane, model, logic and offset benches, the block characterisation, the bit model and its statistical eye, the logic's Python twin and cocotb harness, the channel generator, PRBS, and the measurements with their tests |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | blocks and ports, registers, design review, adaptation rules, datasheet, failures and plots |
