# CI time

CI must end within 60 minutes on a 2-core machine, and sign-off is budgeted at 45 minutes of it (DR-10). The front end is now signed off on its schematic with its three planted faults, so the whole sign-off and the whole of CI have been timed.

## Sign-off on the schematic

`signoff run signoff/frontend.toml` at commit bbe70cf, pinned with `taskset -c 0,1` while other jobs used the other six cores of the machine, took 6 min 51 s of wall time (`/usr/bin/time -v`). It made 138 ngspice runs, each with one thread:

| Bench | Runs | Each (s, one core) |
|---|---|---|
| convert | 3 at the corners and 120 mismatch samples | about 7 |
| twotone | 3 | about 11 |
| switching | 3, each with two transients | about 14 |
| match, noise, startup | 3 each | 1 to 2 |

The spec check itself reported 410 s, and DRC, LVS and extraction of gilbert_quad took under 10 s. About 80 % of the time goes to the 120 mismatch samples of convert, each 0.7 µs long as the plan budgets.

## The whole of CI

`.ci/run` on a clean clone of main, with HOME an empty folder and pinned with `taskset -c 0,1`:

| Step | 695fb30 (schematic) | 12b06d0 (with the faults) | c7934bb (lna_core and reference drawn) | 45dbae5 (the sizer's own point, compare at three corners) |
|---|---|---|---|---|
| gm/ID tables (1320 runs, 2 at a time) | 298 s | 317 s | 279 s | 234 s |
| tests | 309 s (1265 passed, 23 listed misses) | 347 s (1302 passed, 23 listed misses) | 291 s (1496 passed, 23 listed misses) | 316 s (1612 passed, 19 listed misses) |
| sizer | 204 s (44 runs) | 212 s (44 runs) | 204 s (44 runs) | 195 s (166 runs) |
| generated files, Touchstone and the layouts | under 30 s | under 30 s | under 30 s | under 30 s |
| drc, lvs and pex of the drawn cells | under 10 s | under 10 s | 12 s (three cells) | 15 s (three cells) |
| spec check of the sign-off | 483 s | 466 s | 442 s | 398 s |
| faults check of the sign-off | | 872 s | 782 s | 653 s |
| whole run, exit 0 | 22 min 5 s | 37 min 29 s | 33 min 50 s | 30 min 23 s |

The faults check plants each fault in a copy and simulates its row, 120 convert samples for quad_narrowed and three runs for each of the others, but it first runs the whole spec again on a clean copy, one run at a time, which is about half of its 872 s. At c7934bb each faulted copy also draws the three cells again (`make generate layout`), and the check took 782 s. The same check pinned to two cores alone took 16 min 3 s, and the whole sign-off with the faults on six cores 10 min 47 s.

At 45dbae5 the run was pinned to cores 6 and 7 while the other six cores ran the sign-off and the studies of the same point. The sizer makes more ngspice runs than before (the pair's sweeps for IIP3 and the finger width decks), and its quad solve is shorter, so its time hardly moved. That leaves about 30 minutes under the limit. Extraction of the whole front end will make every finger of M1, M2 and the RF pair its own device, which the earlier timing below puts at two to three times the run length for convert, and the spec runs twice (once in the faults check), so the shorter feedthrough bench stays the prepared remedy and CI must be timed again then.

## One convert-length run

Before the benches existed, the plan counted about 260 transient runs of convert length, two at a time. We timed one such run at ss (1.14 V, 85 °C, high resistors and capacitors), model load included, on a netlist the size of the front end.

The numbers below were measured at commit cab6393 with the commands below.

### Testbench

`mouse-tuner time-convert` renders the deck from `mouse_tuner/templates/timing_convert.sp.j2` into `build/timing/`. It holds the cascode LNA (M1 240/0.35 µm in 24 fingers, M2 120/0.35 µm, RL of high-resistance poly near 400 Ω), the off-chip DC block, Lg and Ls with their Q = 30 resistance, a MIM coupling capacitor, the RF pair M3/M4 (56/0.5 µm each) with poly degeneration and a tail device, the quad `gilbert_quad`, RD of about 2 kΩ and 1 pF on each IF pin. Bias comes from voltage sources. The RF is 915 MHz at −40 dBm available from 50 Ω, and the LO is a 913 MHz sine of 0.25 V on each pin through 100 Ω and MIM capacitors. The supply current at ss is 0.68 mA.

The control block sets `num_threads=1`, runs `tran 25p 1.2u 0 25p`, linearizes, and prints the mean supply current over the last 1 µs as `idd_ma`. There is no DFT.

### How the run is made

A throwaway configuration, `build/timing/timing.toml`, includes the locked limits, so the corners are those of sign-off. It lists `gilbert_quad` and one `[[bench]]` with our deck. The command first runs `signoff sim build/timing/timing.toml timing --corner ss` once. It extracts the quad with Magic when its layout exists, writes the run deck with its own model lines and cells, and runs it. We then copy that deck, its cells and signoff's `.spiceinit` to `build/timing/convert/` and time the ngspice process three times.

```
.venv/bin/mouse-tuner time-convert --quad extracted
.venv/bin/mouse-tuner time-convert --quad schematic
.venv/bin/mouse-tuner time-convert --quad extracted --split-fingers
cd build/timing/convert && SPICE_USERINIT_DIR=$PWD /usr/bin/time -v -o runN.time ngspice -b run.sp
```

The last line is what the command runs for each repeat. We time ngspice rather than `signoff sim`, because the extraction and signoff's own start-up are paid once per sign-off and not once per run. The `signoff sim` wall time is recorded as well.

`signoff` does not load the `.lib ss` section of `libs.tech/combined/sky130.lib.spice`, whose resistors and capacitors are nominal. It includes the combined library's files directly (`continuous/parameters_fet_ss.spice`, `parameters_res_high.spice`, `parameters_cap_high.spice`, the `continuous/models_*.spice` files, `corners/ss.spice`, `corners/ss/specialized_cells.spice` and `rescap/res_high__cap_high*.spice`), with `.option seed=1`, `.temp 85` and `.param vdd=1.14`. The model-load deck takes exactly those lines and adds one nfet_01v8_lvt at op.

### Results

Every run used one thread and was pinned with `taskset -c 2-7`, while CI ran on cores 0 and 1 and other jobs shared the machine, so `nproc` read 6. The 1-minute load average (`uptime`) before each run was between 1.05 and 1.45. `build/timing/times_*.json` keeps every run with its load.

| Netlist | Transistors | Other elements | Convert wall (s) | Convert CPU (s) | Model load wall (s) | `signoff sim` wall (s) |
|---|---|---|---|---|---|---|
| schematic quad, LNA and RF pair by nf | 9 | 32 | 2.92, 3.80, 3.55 | 2.91, 3.79, 3.55 | 0.25, 0.23, 0.21 | 4.74 |
| extracted quad, LNA and RF pair by nf | 29 | 53 | 10.21, 7.82, 7.96 | 10.21, 7.80, 7.95 | 0.18, 0.28, 0.25 | 9.71 |
| extracted quad, LNA and RF pair one instance per finger | 84 | 53 | 23.80, 22.36, 24.64 | 23.80, 22.34, 24.63 | 0.17, 0.26, 0.19 | 23.80 |

The extracted quad has 24 transistors, one for each 2.5 µm finger including 8 dummies, and 21 wiring capacitors. Other elements are the kit's resistors and MIM capacitors, ideal R, C and L, and sources. The second row is the netlist that DR-10 asked for. The third row writes M1, M2, M3, M4 and the tail finger by finger (`--split-fingers`), as the extraction of the whole front end will, but without its dummies and wiring capacitance.

The run time grows with the number of transistor instances. The extracted quad adds no node, because its wiring capacitors join its ports. Loading the models the way signoff does takes about 0.2 s. The 3.4 s to 5.6 s in the plan fit a load through the `.lib` statement, which took 4.0 s here for `.lib .../combined/sky130.lib.spice ss` (6.6 s with signoff's `.spiceinit`) and 18.6 s for the one in `libs.tech/ngspice` (one run each).

### Budget

At the slowest of the three runs, 260 runs two at a time take:

| Netlist | Minutes | Within 45 min | Within 60 min |
|---|---|---|---|
| schematic quad | 8.2 | yes | yes |
| extracted quad | 22.1 | yes | yes |
| extracted quad, every finger an instance | 53.4 | no | yes |

The 60-minute limit holds the whole of CI, and DRC, LVS, extraction and the fault copies were not timed. Two copies of the 84-transistor run, started together from one shell line on the uncommitted tree just before that commit, took 20.8 s each, so two runs at a time did not slow each other on this machine. A 2-core machine shared with signoff, Magic and KLayout was not measured.

With the extracted quad and the LNA and RF pair by nf, sign-off fits the 45-minute budget with room to spare, and the shorter feedthrough bench is not needed. Once the whole front end is extracted, every finger of M1, M2 and the RF pair becomes a device, and the third row suggests that the budget will then be exceeded. We therefore expect the feedthrough bench to be needed. About 240 of the 260 runs serve `lo_feedthrough` (40 samples at each corner and the quad_narrowed fault's 120). A 0.7 µs run (0.2 µs settling, then 456 LO periods and one IF period) of the 84-transistor netlist took 13.3 s once, on the uncommitted tree just before that commit. It was made from a copy of the timed deck with the stop time changed, which no committed command makes again, and it compares with 22.4 s to 24.6 s for 1.2 µs. With those 240 runs shortened, the estimate falls to about 31 minutes. The decision must be made again on the first timed extraction of the whole front end.
