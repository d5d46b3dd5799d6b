# Front end schematic

The front end is the subcircuit `frontend` in `cells/frontend.spice`. `mouse-tuner generate` writes it from `design/frontend.toml` through `mouse_tuner/templates/frontend.spice.j2`, and CI regenerates it and checks that nothing changed. It holds the mixer with its balancing twin and instantiates three cells, each in its own file so that it can be laid out on its own: the constant-gm reference (`reference`, `cells/reference.spice`), the LNA core (`lna_core`, `cells/lna_core.spice`: M1, M2, the mirror device MB and RB) and the quad (`gilbert_quad`). The reference's bias-line capacitors are written as 2 × 2 MIM units of 20 µm, as they are drawn. Every device is a kit device. Devices whose mismatch matters are written as a total width with nf, and no subcircuit of ours carries m=.

The point is the sizer's (doc/sizing.md) with four overrides: RL is 350 Ω instead of 500 Ω, because IIP3 on the schematic missed its row at 500 Ω (below), and M1's current 0.46 mA, the mixer's tail 0.15 mA and RD 1600 Ω, because the supply current and IIP3 missed their rows at some crossings of the ranges (doc/crossings.md). The sizer writes the point again with the overrides, so its predictions are the mended point's.

## Ports

| Port | Direction | Net |
|---|---|---|
| VDD | supply | 1.2 V, 1.14 V to 1.26 V |
| VSS | ground | the only ground |
| RF_IN | input | M1's gate, through the package, Lg and the DC block |
| RF_DEG | input | M1's source, returned through the package and Ls |
| LO_P, LO_N | input | LO, coupled to the quad's gates by CLO |
| IF_P, IF_N | output | IF, from the quad's drains |

The inner net `lna_out` is the LNA's output, which the noise bench probes.

## Devices

| Name | Device | Size | Job |
|---|---|---|---|
| XM1 | nfet_01v8_lvt | 200/0.35 µm, nf 40 | input device, 0.46 mA at tt |
| XM2 | nfet_01v8_lvt | 200/0.35 µm, nf 40 | cascode |
| XMB | nfet_01v8_lvt | 10/0.35 µm, nf 2 | M1's mirror, ratio 20 |
| XRB | res_high_po | 0.35 × 19.135 µm (20 kΩ) | MB to M1's gate |
| XRL, XRT | res_high_po | 5.73 × 4.895 µm (350 Ω) | LNA load and its twin at M4's gate |
| XCT | cap_mim_m3_1 | 7.265 µm square (110 fF) | the twin's copy of the capacitance of `lna_out` |
| XCCP, XCCN | cap_mim_m3_1 | 31.475 µm square (2 pF) | coupling to M3's and M4's gates |
| XRGP, XRGN | res_high_po | 0.35 × 49.285 µm (50 kΩ) | pair gate bias |
| XM3, XM4 | nfet_01v8_lvt | 120/0.5 µm, nf 12 | RF pair |
| XRDEGP, XRDEGN | res_high_po | 5.73 × 9.31 µm (600 Ω) | pair degeneration |
| XM9 | nfet_01v8_lvt | 175/0.5 µm, nf 35 | tail, 0.15 mA at tt |
| XM10 | nfet_01v8_lvt | 4.79/0.5 µm | tail mirror master, 4.7 µA |
| XQUAD (M5 to M8) | nfet_01v8_lvt | 38.8/0.35 µm, nf 8 each | quad, cell gilbert_quad |
| XCLP, XCLN | cap_mim_m3_1 | 22.21 µm square (1 pF) | LO coupling |
| XRLP, XRLN | res_high_po | 0.35 × 49.285 µm (50 kΩ) | quad gate bias |
| XRDP, XRDN | res_high_po | 1.41 × 5.74 µm (1.6 kΩ) | IF loads |
| XCIP, XCIN | cap_mim_m3_1 | 54.395 µm square (5.95 pF) | IF pole |
| XREF | reference | K = 4, MN1 25/1 µm, RREF 1.41 × 43.62 µm | 5 µA a branch at tt |
| XMPB | pfet_01v8_lvt | 51.35/1 µm, nf 10 | 23 µA into MB |
| XMPT | pfet_01v8_lvt | 9.38/1 µm, nf 2 | 4.7 µA into the tail master |
| XMPP, XMPQ, XMPC | pfet_01v8_lvt | 6/1 µm, nf 2 | 3 µA into each gate bias replica |
| XMRP, XRRP | nfet 4.8/0.5 µm, res_high_po 0.35 × 73.175 µm | pair gate bias replica |
| XMRQ, XRRQ | nfet 3.105/0.35 µm, res_high_po 0.35 × 124.195 µm | quad gate bias replica |
| XMRC, XRRC | nfet 1.305/0.35 µm, res_high_po 0.35 × 91.74 µm | cascode bias replica |
| XCDP, XCDQ, XCDC | cap_mim_m3_1 | 31.475 µm square (2 pF) | decoupling of the three bias nets |

## Bias network

Every current is a pfet copy of the reference's own pfet at its VSG, in whole units where the current allows. Each gate bias is a diode-connected replica of the device it biases, at that device's current density, over a poly resistor of the reference's type. The sizer sizes the replicas at tt (`mouse_tuner/biasing.py`), so that the pair's gates, the quad's gates and the cascode gate sit at the voltages its model assumed, and writes them to the `[bias]` table of the design. The replica's resistor carries a current that follows T/R, so its drop follows absolute temperature like the drops across Rdeg and RD.

The convert bench prints the stack at its operating point (`signoff sim signoff/frontend.toml convert --corner C --schematic --samples 0` at commit 7a68798):

| Node (V) | tt | ss | ff |
|---|---|---|---|
| tail (M9's drain) | 0.194 | 0.186 | 0.186 |
| pair source | 0.244 | 0.243 | 0.228 |
| pair gate | 0.810 | 0.799 | 0.811 |
| quad source | 0.377 | 0.362 | 0.367 |
| quad gate | 0.978 | 0.955 | 0.979 |
| IF | 1.076 | 0.999 | 1.156 |
| cascode node | 0.297 | 0.289 | 0.284 |
| `lna_out` | 1.019 | 0.936 | 1.108 |

The pair keeps 0.13 V across it at tt and 0.12 V at ss, against the 0.16 V that the sizer assumed, because the tail node sits 24 mV above the sizer's 0.17 V. The pfet that feeds the quad's gate bias keeps 0.19 V at ss. The copies carry more than their nominal currents, because their drains sit lower than the reference's diode, so the supply current at the operating point is 0.737 mA at tt against the sizer's 0.709 mA. The quad's gate sits at 0.978 V at tt against the sizer's 0.975 V.

## Benches

The six benches are generated into `benches/` from `mouse_tuner/templates/frontend_bench.sp.j2`. Each includes the package model of `mouse_tuner/templates/package.sp.j2` (bond wire, lead, pad, the two ESD diodes and the down-bonds at their nominal values), the DC block, Lg and Ls with their loss at Q = 40, the 100 Ω LO sources and the 1 pF IF loads. signoff supplies the models, the temperature, the supply and the cells, and runs `mouse-tuner figures BENCH` after each run, which reads the files that the deck wrote and prints the figures (`mouse_tuner/figures.py`).

| Bench | Analysis | Figures |
|---|---|---|
| match | AC, 880 MHz to 950 MHz in 1 MHz steps | s11_db at 915 MHz, s11_band_db over 902 MHz to 928 MHz |
| noise | AC and .noise at `lna_out`, same sweep, noiseless source | nf_db at 915 MHz |
| convert | op, then transient from 0.2 µs to 0.7 µs at 24.9 ps, 915 MHz and 923 MHz at −40 dBm | gain_db, if_droop_db, idd_ma, lo_if_dbc |
| twotone | transient from 0.2 µs to 1.2 µs at 25 ps, 915 MHz and 916 MHz at −35 dBm | iip3_dbm, the worse side |
| switching | the convert transient twice, LO at 0.25 V and 0.177 V, 915 MHz alone | lo_margin_db |
| startup | transient to 60 µs at 10 ns, supply ramp over 10 µs, LO off | settle_us |

The convert grid has 913 × 22 samples in its 0.5 µs window, so that the 2 MHz and 10 MHz bins hold whole periods over the window and the 913 MHz bin is read over the first 456 LO periods (912 × 22 samples). The two bins leak into each other by 0.005 dB, which `tests/test_figures.py` keeps as a listed miss against its 1e-6 readback.

## Rows on the schematic

`signoff run signoff/frontend.toml` at commit a041d66, every row at tt, ss and ff, and lo_feedthrough over 40 mismatch samples at each corner:

| Row | tt | ss | ff | Limit | Worst margin |
|---|---|---|---|---|---|
| s11_915 (dB) | −26.42 | −27.38 | −20.11 | ≤ −10 | 10.11 at ff |
| s11_band (dB) | −18.78 | −19.89 | −16.81 | ≤ −10 | 6.81 at ff |
| conversion_gain (dB) | 17.23 | 17.13 | 16.76 | ≥ 15 | 1.76 at ff |
| if_droop (dB) | −1.71 | −2.48 | −1.10 | ≥ −3 | 0.52 at ss |
| supply_current (mA) | 0.684 | 0.662 | 0.694 | ≤ 1.0 | 0.306 at ff |
| lo_feedthrough, worst of 40 (dBc) | −48.23 | −50.30 | −45.64 | ≤ −40 | 5.64 at ff (sample 11) |
| noise_figure (dB) | 2.43 | 3.04 | 1.81 | ≤ 3.5 | 0.46 at ss |
| iip3 (dBm) | −18.54 | −18.27 | −18.78 | ≥ −20 | 1.22 at ff |
| lo_margin (dB) | 0.27 | 0.34 | 0.21 | ≤ 1.0 | 0.66 at ss |
| startup (µs) | 9.47 | 9.46 | 9.53 | ≤ 20 | 10.47 at ff |

This is the point after the crossings' mend (doc/crossings.md). Before it, at commit bbe70cf (M1 0.5 mA, tail 0.16 mA, RD 1480 Ω), the same command gave a noise figure of 2.89 dB at ss, IF droop of −2.22 dB at ss, IIP3 of −19.04 dBm at ff and a supply current of 0.757 mA at ff, with every row met. The mend cost 0.15 dB of noise figure and 0.26 dB of IF droop at ss, and both rows keep their margin.

Every row is met on the schematic, and every row stays pending for its extracted item. The two stretch rows are missed (3.04 dB against 2 dB, −18.78 dBm against −10 dBm). The noise figure has no gate resistance in it, because the kit's models have rgatemod = 0. The sizer's Rg of 3.33 Ω adds 0.12 dB at tt in an explicit-resistor run (below), which leaves about 0.34 dB at ss.

With RL at the sizer's 500 Ω, the same command at commit 250fac2 gave −20.76 dBm of IIP3 at ff and −20.44 dBm at tt, and every other row met. IIP3 followed the LNA's gain into the mixer, not the pair's degeneration. Rdeg of 900 Ω and 1200 Ω (with the sizer's replicas for each) gave −19.9 dBm at tt, against −20.4 dBm at 600 Ω. Raising the quad's gate bias by 50 mV or 100 mV, or a capacitor on the tail node, made IIP3 worse. RL of 400 Ω gave −19.75 dBm at ff, and 350 Ω −19.1 dBm, at a cost of 0.12 dB of noise figure at ss and 2 dB of gain. Those exploration runs substituted lines in the generated netlist and are not kept; the override in `design/overrides.toml` names the two signoff runs.

![S11](frontend_s11.svg)

![Noise figure](frontend_noise.svg)

The plots and the histogram were made by `mouse-tuner plots --commit a041d66` from the signoff run at a041d66.

## LO feedthrough at ff

![Feedthrough at ff](frontend_feedthrough_ff.svg)

| Corner | Worst of 40 (dBc) | Median (dBc) | Sizer's worst of 40 (dBc) |
|---|---|---|---|
| tt | −48.23 | −61.90 | −49.69 |
| ss | −50.30 | −64.46 | −50.00 |
| ff | −45.64 | −59.35 | −48.37 |

The sizer's figure is the median over 400 sets of the worst of 40 draws, so a single set of 40 can fall either side of it. The median sample at ff lies 0.6 dB under the sizer's median of −58.74 dBc. Sample 11 is the worst at every corner.

## Predictions against the benches

`mouse-tuner compare` at commit 400c115 (the design of a041d66, the predictions made again with the gain model of the next section), at tt unless stated. The difference is the simulation less the prediction.

| Figure | Predicted | Simulated | Difference | Allowed | Result |
|---|---|---|---|---|---|
| S11 at 915 MHz (dB) | −32.70 | −26.42 | +6.27 | 1 | missed |
| S11 over the band (dB) | −21.90 | −18.78 | +3.12 | 1 | missed |
| conversion gain (dB) | 17.26 | 17.23 | −0.04 | 0.5 | held |
| LNA gain to `lna_out` (dB) | 21.30 | 20.92 | −0.39 | 0.5 | held |
| IIP3 (dBm) | −14.42 | −18.54 | −4.12 | 1.5 | missed |
| LNA's own IIP3 at `lna_out` (dBm) | −3.58 | −7.53 | −3.94 | 1.5 | missed |
| pair's IIP3, inferred (dBm) | −14.05 | −18.19 | −4.14 | 1.5 | missed |
| lo_margin (dB) | 0.220 | 0.271 | +0.051 | 0.2 | held |
| gate amplitude at 0.25 V of LO (V) | 0.2173 | 0.2205 | +1.5 % | 5 % | held |
| gate amplitude at 0.177 V of LO (V) | 0.1530 | 0.1546 | +1.0 % | 5 % | held |
| nominal feedthrough at ff (dBc) | −79.6 | −63.9 | +15.7 | 6 | missed |
| M3's gate at 1.826 GHz, \|Z\| (Ω) | 220.1 | 218.4 | −0.8 % | 20 % | held |
| M4's gate at 1.826 GHz, \|Z\| (Ω) | 218.2 | 217.3 | −0.4 % | 20 % | held |
| ratio of the two | 1.0085 | 1.0052 | −0.3 % | 20 % | held |
| supply at 85 °C, 1.26 V, ss, low resistors (mA) | 0.878 | 0.933 | +5.9 % | 3 % | missed |
| Rg term of the noise figure (dB) | 0.114 | 0.120 | +0.007 | 0.036 | held |
| noise figure at the pair's drains (dB) | 9.26 | 9.41 | +0.15 | 1 | held |

The last row is from a later run, after the quad's switches were added to the model of the noise figure at the pair's drains. The other rows of that run did not move. The same figure at ss and ff is held against the noise bench in `tests/test_mixer.py`.

| Corner | Predicted (dB) | Simulated (dB) | Difference (dB) |
|---|---|---|---|
| tt | 9.26 | 9.41 | +0.15 |
| ss | 10.31 | 9.99 | −0.32 |
| ff | 7.86 | 8.22 | +0.36 |

The rows themselves at every corner, the sizer's prediction (design/frontend.toml at commit 400c115, noise figure with Rg) beside the figure of the signoff run at a041d66 (without Rg):

| Row | tt predicted | tt | ss predicted | ss | ff predicted | ff |
|---|---|---|---|---|---|---|
| s11_915 (dB) | −32.70 | −26.42 | −21.07 | −27.38 | −25.42 | −20.11 |
| s11_band (dB) | −21.90 | −18.78 | −17.20 | −19.89 | −20.11 | −16.81 |
| conversion_gain (dB) | 17.26 | 17.23 | 16.88 | 17.13 | 17.33 | 16.76 |
| if_droop (dB) | −1.76 | −1.71 | −2.55 | −2.48 | −1.13 | −1.10 |
| supply_current (mA) | 0.657 | 0.684 | 0.630 | 0.662 | 0.689 | 0.694 |
| lo_feedthrough, worst of 40 (dBc) | −51.00 | −48.23 | −51.70 | −50.30 | −49.28 | −45.64 |
| noise_figure (dB) | 2.37 | 2.43 | 3.00 | 3.04 | 1.75 | 1.81 |
| iip3 (dBm) | −14.42 | −18.54 | −13.46 | −18.27 | −15.58 | −18.78 |
| lo_margin (dB) | 0.22 | 0.27 | 0.28 | 0.34 | 0.17 | 0.21 |
| startup (µs) | 10.60 | 9.47 | 10.68 | 9.46 | 10.51 | 9.53 |

The misses are kept as strict xfails in `tests/test_compare.py` with these numbers:
- The match bench sees Zin = 51.9 − j4.5 Ω at 915 MHz at tt (from the touchstone file), near the sizer's null, where a few ohms read as several dB, so the band figure (3.1 dB off) says more. M1 carries more current than the sizer's (so gm·Ls/Ct is higher), and the schematic has none of the sizer's 20 fF of gate wiring. Both rows keep 6.8 dB or more of margin at every corner.
- The conversion gain now holds at tt (−0.04 dB) and at ss (+0.25 dB against `signoff sim` at 400c115, 17.13 dB). At ff the prediction is 0.57 dB above the simulated 16.76 dB, just past the 0.5 dB that `tests/test_gain_stages.py` allows, for the reasons in the next section.
- IIP3 is 4.1 dB under the prediction, and both terms miss by about 4 dB. The LNA's own term measured at `lna_out` is not the LNA's alone: at the point of commit bbe70cf, with the coupling capacitor to M3 cut to 2 µm square in one exploration run (a netlist line substituted, not kept), IIP3 at `lna_out` rose from −9.5 dBm to −4.7 dBm, within 1.2 dB of the model's −5.9 dBm. The pair's input therefore loads `lna_out` nonlinearly, while the model takes it as a linear capacitance, and the inferred pair term carries the same error. The total follows the gain into the mixer, as the RL runs above show.
- The nominal feedthrough at ff is 15.7 dB above the sizer's systematic part, and 18 dB under the worst sample, so the random part still sets the row.
- The supply current at 85 °C with low resistors is 0.933 mA against 0.878 mA predicted. The pfet copies carry more than nominal. At the point of bbe70cf it was 1.018 mA, over the row's limit, and the crossings' mend brought it under (doc/crossings.md).

## Conversion gain by stage

`mouse-tuner gain-stages` runs the convert bench at tt, ss and ff with probes on `lna_out`, the pair's gates and the quad's sources, and with zero-volt sources in series with the quad's sources and drains, which only this run's copy of the cells carries. The transient is 1 µs long at 25 ps, so that both RF tones, the LO and both IFs make whole periods in it. Each stage is read per volt of EMF, at 915 MHz up to the quad's sources and at 2 MHz after it. b1 is the IF current out of the drains over the RF current into the sources, times two. The same stages come from the sizer's network for the same point, at the sizer's tail current and at the bench's.

Before the change below (design of a041d66, the model of commit 53c4142), at tt:

| Stage | Model | Bench | Bench less model |
|---|---|---|---|
| `lna_out` (V/V) | 5.740 | 5.660 | −0.12 dB |
| g_p − g_n (V/V) | 4.909 | 4.864 | −0.08 dB |
| current into the quad (mA/V) | 3.165 | 3.753 | +1.48 dB |
| b1 | 1.251 | 1.222 | −0.21 dB |
| IF impedance (Ω) | 1584.3 | 1584.5 | 0.00 dB |
| conversion gain (dB) | 15.95 | 17.23 | +1.28 dB |

The current into the quad was 1.48 dB, 2.16 dB and 0.55 dB above the model's at tt, ss and ff, and every other stage was within 0.4 dB. The model counted the pair's drain capacitance (CDD, 100 fF at tt) twice. The pair's own matrix in the network holds it, and the quad's source-node admittance held it again, so the source nodes carried about 300 fF at tt instead of 200 fF. The source nodes now take the switches' mean source capacitance and the wiring only (`Switching.cs`), and `cx`, the whole node, stays for lo_margin's share. That raised the prediction by 1.31 dB, 1.71 dB and 0.91 dB.

After the change, by `mouse-tuner gain-stages` at commit 400c115 (gain in dB, the bench less the model in brackets):

| Corner | Bench's tail (mA) | Model | Model at the bench's tail | Bench |
|---|---|---|---|---|
| tt | 0.1595 | 17.26 (−0.04) | 17.53 (−0.30) | 17.23 |
| ss | 0.1551 | 16.88 (+0.25) | 17.23 (−0.10) | 17.13 |
| ff | 0.1598 | 17.33 (−0.57) | 17.40 (−0.63) | 16.76 |

The sizer's tail is 0.150 mA, 0.144 mA and 0.157 mA. The bench's larger tail current is worth 0.27 dB, 0.35 dB and 0.06 dB of gain. Holding the tail node and the pair's VDS at the bench's values as well (0.192 V and 0.135 V at tt) moves the prediction by less than 0.1 dB at every corner.

What is left:
- b1 at the bench is 0.21 dB under the model's at every corner. The quasi-static solve lets the quad's source follow the gates, so it swings 160 mV peak to peak at twice the LO. With the source node's 198 fF, a periodic solve of the same node swings 75 mV, and the switches' total current runs from 0.08 to 2.2 times the side current over the period. The bench's source nodes show the sidebands that this predicts (0.73 V/V at 911 MHz and 0.38 V/V at 2741 MHz against 0.84 V/V and 0.47 V/V). A conversion-matrix solve of the quad with that swing, its drains' feedback and the pair's output admittance (a script outside the repository, not kept) moved the gain by 0.2 dB or less (−0.34 dB, −0.30 dB and −0.53 dB against the bench at its tail current), so it was not put into the model.
- At ff the LNA's output in the transient is 0.36 dB under the model's, which with b1 makes up the 0.57 dB. At tt and ss it is within 0.1 dB.
- The sizer set CIF for its own RD before RD's override, and with the higher gain it chose RD 1230 Ω and CIF 7350 fF, which with RD at 1600 Ω gave −3.28 dB of IF droop at ss. CIF is therefore held at the signed-off 5950 fF by an override, and the cells did not change.

## Touchstone file

`mouse-tuner touchstone` writes `doc/touchstone/frontend_{tt,ss,ff}.s1p`, S11 from 800 MHz to 1.0 GHz in 1 MHz steps, referred to 50 Ω at the source side of the DC block, from the match bench's network with the nominal package. CI regenerates the files and checks that nothing changed, and `tests/test_touchstone.py` holds the 915 MHz point against the match bench within 0.01 dB.

| Corner | 902 MHz | 915 MHz | 928 MHz |
|---|---|---|---|
| tt | −18.78 | −26.42 | −30.08 |
| ss | −19.89 | −27.38 | −23.73 |
| ff | −16.81 | −20.11 | −21.61 |

S11 in dB, from the files written by `make touchstone` at commit a041d66.
