# Front end schematic

The front end is one subcircuit, `frontend`, in `cells/frontend.spice`. `mouse-tuner generate` writes it from `design/frontend.toml` through `mouse_tuner/templates/frontend.spice.j2`, and CI regenerates it and checks that nothing changed. It holds the constant-gm reference (`bias_reference`), the LNA core (`lna_core`: M1, M2, the mirror device MB and RB, so that it can be laid out on its own), the mixer with its balancing twin, and the quad as the cell `gilbert_quad`. Every device is a kit device. Devices whose mismatch matters are written as a total width with nf, and no subcircuit of ours carries m=.

The point is the sizer's (doc/sizing.md) with one override: RL is 350 Ω instead of 500 Ω, because IIP3 on the schematic missed its row at 500 Ω (below).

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
| XM1 | nfet_01v8_lvt | 200/0.35 µm, nf 40 | input device, 0.52 mA at tt |
| XM2 | nfet_01v8_lvt | 200/0.35 µm, nf 40 | cascode |
| XMB | nfet_01v8_lvt | 10/0.35 µm, nf 2 | M1's mirror, ratio 20 |
| XRB | res_high_po | 0.35 × 19.135 µm (20 kΩ) | MB to M1's gate |
| XRL, XRT | res_high_po | 5.73 × 4.895 µm (350 Ω) | LNA load and its twin at M4's gate |
| XCT | cap_mim_m3_1 | 7.265 µm square (110 fF) | the twin's copy of the capacitance of `lna_out` |
| XCCP, XCCN | cap_mim_m3_1 | 31.475 µm square (2 pF) | coupling to M3's and M4's gates |
| XRGP, XRGN | res_high_po | 0.35 × 49.285 µm (50 kΩ) | pair gate bias |
| XM3, XM4 | nfet_01v8_lvt | 120/0.5 µm, nf 12 | RF pair |
| XRDEGP, XRDEGN | res_high_po | 5.73 × 9.31 µm (600 Ω) | pair degeneration |
| XM9 | nfet_01v8_lvt | 175/0.5 µm, nf 35 | tail, 0.17 mA at tt |
| XM10 | nfet_01v8_lvt | 4.79/0.5 µm | tail mirror master, 5 µA |
| XQUAD (M5 to M8) | nfet_01v8_lvt | 38.8/0.35 µm, nf 8 each | quad, cell gilbert_quad |
| XCLP, XCLN | cap_mim_m3_1 | 22.21 µm square (1 pF) | LO coupling |
| XRLP, XRLN | res_high_po | 0.35 × 49.285 µm (50 kΩ) | quad gate bias |
| XRDP, XRDN | res_high_po | 1.41 × 5.22 µm (1.48 kΩ) | IF loads |
| XCIP, XCIN | cap_mim_m3_1 | 54.395 µm square (5.95 pF) | IF pole |
| XREF | bias_reference | K = 4, MN1 25/1 µm, RREF 1.41 × 43.62 µm | 5 µA a branch at tt |
| XMPB | pfet_01v8_lvt | 55.98/1 µm, nf 12 | 28 µA into MB |
| XMPT | pfet_01v8_lvt | 10/1 µm, nf 2 | 5 µA into the tail master |
| XMPP, XMPQ, XMPC | pfet_01v8_lvt | 6/1 µm, nf 2 | 3 µA into each gate bias replica |
| XMRP, XRRP | nfet 4.5/0.5 µm, res_high_po 0.35 × 74.2 µm | pair gate bias replica |
| XMRQ, XRRQ | nfet 2.91/0.35 µm, res_high_po 0.35 × 125.22 µm | quad gate bias replica |
| XMRC, XRRC | nfet 1.2/0.35 µm, res_high_po 0.35 × 90.39 µm | cascode bias replica |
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

`signoff run signoff/frontend.toml` at commit bbe70cf, every row at tt, ss and ff, and lo_feedthrough over 40 mismatch samples at each corner:

| Row | tt | ss | ff | Limit | Worst margin |
|---|---|---|---|---|---|
| s11_915 (dB) | −24.18 | −32.56 | −18.30 | ≤ −10 | 8.30 at ff |
| s11_band (dB) | −18.41 | −20.81 | −15.86 | ≤ −10 | 5.86 at ff |
| conversion_gain (dB) | 17.20 | 17.16 | 16.69 | ≥ 15 | 1.69 at ff |
| if_droop (dB) | −1.52 | −2.22 | −0.97 | ≥ −3 | 0.78 at ss |
| supply_current (mA) | 0.749 | 0.723 | 0.757 | ≤ 1.0 | 0.243 at ff |
| lo_feedthrough, worst of 40 (dBc) | −47.91 | −49.99 | −45.30 | ≤ −40 | 5.30 at ff (sample 11) |
| noise_figure (dB) | 2.30 | 2.89 | 1.72 | ≤ 3.5 | 0.61 at ss |
| iip3 (dBm) | −18.86 | −18.69 | −19.04 | ≥ −20 | 0.96 at ff |
| lo_margin (dB) | 0.26 | 0.32 | 0.20 | ≤ 1.0 | 0.68 at ss |
| startup (µs) | 9.48 | 9.47 | 9.54 | ≤ 20 | 10.46 at ff |

Every row is met on the schematic, and every row stays pending for its extracted item. The two stretch rows are missed (2.89 dB against 2 dB, −19.04 dBm against −10 dBm). The noise figure has no gate resistance in it, because the kit's models have rgatemod = 0. The sizer's Rg of 3.33 Ω adds 0.12 dB at tt in an explicit-resistor run (below), which leaves about 0.5 dB at ss.

With RL at the sizer's 500 Ω, the same command at commit 250fac2 gave −20.76 dBm of IIP3 at ff and −20.44 dBm at tt, and every other row met. IIP3 followed the LNA's gain into the mixer, not the pair's degeneration. Rdeg of 900 Ω and 1200 Ω (with the sizer's replicas for each) gave −19.9 dBm at tt, against −20.4 dBm at 600 Ω. Raising the quad's gate bias by 50 mV or 100 mV, or a capacitor on the tail node, made IIP3 worse. RL of 400 Ω gave −19.75 dBm at ff, and 350 Ω −19.1 dBm, at a cost of 0.12 dB of noise figure at ss and 2 dB of gain. Those exploration runs substituted lines in the generated netlist and are not kept; the override in `design/overrides.toml` names the two signoff runs.

![S11](frontend_s11.svg)

![Noise figure](frontend_noise.svg)

The plots and the histogram were made by `mouse-tuner plots --commit bbe70cf` from that signoff run.

## LO feedthrough at ff

![Feedthrough at ff](frontend_feedthrough_ff.svg)

| Corner | Worst of 40 (dBc) | Median (dBc) | Sizer's worst of 40 (dBc) |
|---|---|---|---|
| tt | −47.91 | −61.01 | −49.50 |
| ss | −49.99 | −63.00 | −49.87 |
| ff | −45.30 | −58.34 | −48.12 |

The sizer's figure is the median over 400 sets of the worst of 40 draws, so a single set of 40 can fall either side of it. The median sample at ff agrees with the sizer's −58.5 dBc within 0.2 dB. Sample 11 is the worst at every corner.

## Predictions against the benches

`mouse-tuner compare` at commit 695fb30 (the design of bbe70cf), at tt unless stated. The difference is the simulation less the prediction.

| Figure | Predicted | Simulated | Difference | Allowed | Result |
|---|---|---|---|---|---|
| S11 at 915 MHz (dB) | −43.19 | −24.18 | +19.0 | 1.0 | missed |
| S11 over the band (dB) | −22.46 | −18.41 | +4.04 | 1.0 | missed |
| conversion gain (dB) | 15.99 | 17.20 | +1.21 | 0.5 | missed |
| LNA gain to `lna_out` (dB) | 21.68 | 21.37 | −0.31 | 0.5 | held |
| IIP3 (dBm) | −14.65 | −18.86 | −4.21 | 1.5 | missed |
| LNA's own IIP3 at `lna_out` (dBm) | −5.85 | −9.53 | −3.68 | 1.5 | missed |
| pair's IIP3, inferred (dBm) | −14.04 | −18.33 | −4.29 | 1.5 | missed |
| lo_margin (dB) | 0.219 | 0.256 | +0.037 | 0.2 | held |
| gate amplitude at 0.25 V of LO (V) | 0.2172 | 0.2204 | +1.5 % | 5 % | held |
| gate amplitude at 0.177 V of LO (V) | 0.1529 | 0.1545 | +1.0 % | 5 % | held |
| nominal feedthrough at ff (dBc) | −78.9 | −62.4 | +16.5 | 6 | missed |
| M3's gate at 1.826 GHz, \|Z\| (Ω) | 221.8 | 218.0 | −1.7 % | 20 % | held |
| M4's gate at 1.826 GHz, \|Z\| (Ω) | 219.9 | 217.0 | −1.3 % | 20 % | held |
| ratio of the two | 1.0085 | 1.0045 | −0.4 % | 20 % | held |
| supply at 85 °C, 1.26 V, ss, low resistors (mA) | 0.948 | 1.018 | +7.4 % | 3 % | missed |
| Rg term of the noise figure (dB) | 0.113 | 0.120 | +0.007 | 0.036 | held |
| noise figure at the pair's drains (dB) | 6.15 | 9.02 | +2.87 | 1.0 | missed |

The rows themselves at every corner, the sizer's prediction (design/frontend.toml at bbe70cf, noise figure with Rg) beside the signoff run's figure (without Rg):

| Row | tt predicted | tt | ss predicted | ss | ff predicted | ff |
|---|---|---|---|---|---|---|
| s11_915 (dB) | −43.19 | −24.18 | −22.52 | −32.56 | −22.74 | −18.30 |
| s11_band (dB) | −22.46 | −18.41 | −17.71 | −20.81 | −19.02 | −15.86 |
| conversion_gain (dB) | 15.99 | 17.20 | 15.28 | 17.16 | 16.40 | 16.69 |
| if_droop (dB) | −1.57 | −1.52 | −2.29 | −2.22 | −1.00 | −0.97 |
| supply_current (mA) | 0.709 | 0.749 | 0.680 | 0.723 | 0.744 | 0.757 |
| lo_feedthrough, worst of 40 (dBc) | −49.50 | −47.91 | −49.87 | −49.99 | −48.12 | −45.30 |
| noise_figure (dB) | 2.29 | 2.30 | 2.89 | 2.89 | 1.69 | 1.72 |
| iip3 (dBm) | −14.65 | −18.86 | −13.53 | −18.69 | −15.53 | −19.04 |
| lo_margin (dB) | 0.22 | 0.26 | 0.28 | 0.32 | 0.17 | 0.20 |
| startup (µs) | 10.60 | 9.48 | 10.68 | 9.47 | 10.51 | 9.54 |

The misses are kept as strict xfails in `tests/test_compare.py` with these numbers:
- The match bench sees Zin = 54.5 − j4.7 Ω at 915 MHz, where the sizer had its null. M1 carries more current than the sizer's (so gm·Ls/Ct is higher), and the schematic has none of the sizer's 20 fF of gate wiring. In the null 4.5 Ω reads as 19 dB, so the band figure (4.0 dB off) says more. Both rows keep 5.9 dB or more of margin at every corner.
- The conversion gain is 1.2 dB above the prediction, while the LNA's gain agrees within 0.3 dB. Part of it is current, since the supply at tt is 4 % above the sizer's.
- IIP3 is 4.2 dB under the prediction, and both terms miss by about 4 dB. The LNA's own term measured at `lna_out` is not the LNA's alone: with the coupling capacitor to M3 cut to 2 µm square in one exploration run (a netlist line substituted, not kept), IIP3 at `lna_out` rose from −9.5 dBm to −4.7 dBm, within 1.2 dB of the model's −5.9 dBm. The pair's input therefore loads `lna_out` nonlinearly, while the model takes it as a linear capacitance, and the inferred pair term carries the same error. The total follows the gain into the mixer, as the RL runs above show.
- The nominal feedthrough at ff is 16.5 dB above the sizer's systematic part, and 22 dB under the worst sample, so the random part still sets the row.
- The supply current at 85 °C with low resistors is 1.018 mA, over the 1.0 mA limit at that crossing, against 0.948 mA predicted. The pfet copies carry more than nominal, and M1 follows the reference by 1.37 against 1.34. This is a finding for the crossings, where that case is run.
- The noise figure at the pair's drains holds the quad and RD in the simulation, which the model leaves out.

## Touchstone file

`mouse-tuner touchstone` writes `doc/touchstone/frontend_{tt,ss,ff}.s1p`, S11 from 800 MHz to 1.0 GHz in 1 MHz steps, referred to 50 Ω at the source side of the DC block, from the match bench's network with the nominal package. CI regenerates the files and checks that nothing changed, and `tests/test_touchstone.py` holds the 915 MHz point against the match bench within 0.01 dB.

| Corner | 902 MHz | 915 MHz | 928 MHz |
|---|---|---|---|
| tt | −18.41 | −24.18 | −26.34 |
| ss | −20.81 | −32.56 | −25.04 |
| ff | −15.86 | −18.30 | −19.44 |

S11 in dB, from the files written at commit bbe70cf.
