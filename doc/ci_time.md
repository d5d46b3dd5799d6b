# Time of one convert-length run

Sign-off is budgeted at 45 minutes on two cores and CI must end within 60 minutes. Sign-off makes about 260 transient runs of convert length, two at a time. We timed one such run at ss (1.14 V, 85 °C, high resistors and capacitors), model load included, on a netlist the size of the front end. This note answers DR-10 of the design review.

The numbers below were measured at `commit <commit>`.

## Testbench

`mouse-tuner time-convert` renders the deck from `mouse_tuner/templates/timing_convert.sp.j2` into `build/timing/`. It holds the cascode LNA (M1 240/0.35 µm in 24 fingers, M2 120/0.35 µm, RL of high-resistance poly near 400 Ω), the off-chip DC block, Lg and Ls with their Q = 30 resistance, a MIM coupling capacitor, the RF pair M3/M4 (56/0.5 µm each) with poly degeneration and a tail device, the quad `gilbert_quad`, RD of about 2 kΩ and 1 pF on each IF pin. Bias comes from voltage sources. The RF is 915 MHz at −40 dBm available from 50 Ω, and the LO is a 913 MHz sine of 0.25 V on each pin through 100 Ω and MIM capacitors. The supply current at ss is 0.68 mA.

The control block sets `num_threads=1`, runs `tran 25p 1.2u 0 25p`, linearizes, and prints the mean supply current over the last 1 µs as `idd_ma`. There is no DFT.

## How the run is made

A throwaway configuration, `build/timing/timing.toml`, includes the locked limits, so the corners are those of sign-off. It lists `gilbert_quad` and one `[[bench]]` with our deck. The command first runs `signoff sim build/timing/timing.toml timing --corner ss` once. It extracts the quad with Magic when its layout exists, writes the run deck with its own model lines and cells, and runs it. We then copy that deck, its cells and signoff's `.spiceinit` to `build/timing/convert/` and time the ngspice process three times.

```
.venv/bin/mouse-tuner time-convert --quad extracted
.venv/bin/mouse-tuner time-convert --quad schematic
.venv/bin/mouse-tuner time-convert --quad extracted --split-fingers
cd build/timing/convert && SPICE_USERINIT_DIR=$PWD /usr/bin/time -v -o runN.time ngspice -b run.sp
```

The last line is what the command runs for each repeat. We time ngspice rather than `signoff sim`, because the extraction and signoff's own start-up are paid once per sign-off and not once per run. The `signoff sim` wall time is recorded as well.

`signoff` does not load the `.lib ss` section of `libs.tech/combined/sky130.lib.spice`, whose resistors and capacitors are nominal. It includes the combined library's files directly (`continuous/parameters_fet_ss.spice`, `parameters_res_high.spice`, `parameters_cap_high.spice`, the `continuous/models_*.spice` files, `corners/ss.spice`, `corners/ss/specialized_cells.spice` and `rescap/res_high__cap_high*.spice`), with `.option seed=1`, `.temp 85` and `.param vdd=1.14`. The model-load deck takes exactly those lines and adds one nfet_01v8_lvt at op.

## Results

Every run used one thread on a machine with `nproc` = 8, while other jobs ran on it. The 1-minute load average (`uptime`) before each run was between 1.5 and 1.8. `build/timing/times_*.json` keeps every run with its load.

| Netlist | Transistors | Other elements | Convert wall (s) | Convert CPU (s) | Model load wall (s) | `signoff sim` wall (s) |
|---|---|---|---|---|---|---|
| schematic quad, LNA and RF pair by nf | 9 | 32 | 2.85, 2.81, 2.98 | 2.85, 2.80, 2.97 | 0.17, 0.17, 0.17 | 4.05 |
| extracted quad, LNA and RF pair by nf | 29 | 53 | 7.90, 8.75, 7.94 | 7.89, 8.74, 7.93 | 0.16, 0.25, 0.22 | 9.06 |
| extracted quad, LNA and RF pair one instance per finger | 84 | 53 | 24.16, 21.67, 23.27 | 24.14, 21.67, 23.26 | 0.27, 0.26, 0.28 | 22.97 |

The extracted quad has 24 transistors, one for each 2.5 µm finger including 8 dummies, and 21 wiring capacitors. Other elements are the kit's resistors and MIM capacitors, ideal R, C and L, and sources. The second row is the netlist that DR-10 asked for. The third row writes M1, M2, M3, M4 and the tail finger by finger (`--split-fingers`), as the extraction of the whole front end will, but without its dummies and wiring capacitance.

The run time grows with the number of transistor instances. The extracted quad adds no node, because its wiring capacitors join its ports. Loading the models the way signoff does takes about 0.2 s. The 3.4 s to 5.6 s in the plan fit a load through the `.lib` statement, which took 4.0 s here for `.lib .../combined/sky130.lib.spice ss` (6.6 s with signoff's `.spiceinit`) and 18.6 s for the one in `libs.tech/ngspice` (one run each).

## Budget

At the slowest of the three runs, 260 runs two at a time take:

| Netlist | Minutes | Within 45 min | Within 60 min |
|---|---|---|---|
| schematic quad | 6.5 | yes | yes |
| extracted quad | 19.0 | yes | yes |
| extracted quad, every finger an instance | 52.3 | no | yes |

The 60-minute limit holds the whole of CI, and DRC, LVS, extraction and the fault copies were not timed. Two copies of the 84-transistor run, started together from one shell line, took 20.8 s each, so two runs at a time did not slow each other on this machine. A 2-core machine shared with signoff, Magic and KLayout was not measured.

With the extracted quad and the LNA and RF pair by nf, sign-off fits the 45-minute budget with room to spare, and the shorter feedthrough bench is not needed. Once the whole front end is extracted, every finger of M1, M2 and the RF pair becomes a device, and the third row suggests that the budget will then be exceeded. We therefore expect the feedthrough bench to be needed. About 240 of the 260 runs serve `lo_feedthrough` (40 samples at each corner and the quad_narrowed fault's 120). A 0.7 µs run (0.2 µs settling, then 456 LO periods and one IF period) of the 84-transistor netlist took 13.3 s once. It was made from a copy of the timed deck with the stop time changed, which no committed command makes again, and it compares with 21.7 s to 24.2 s for 1.2 µs. With those 240 runs shortened, the estimate falls to about 31 minutes. The decision must be made again on the first timed extraction of the whole front end.
