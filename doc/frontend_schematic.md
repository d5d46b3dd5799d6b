# Front end schematic

The front end is the subcircuit `frontend` in `cells/frontend.spice`. `mouse-tuner generate` writes it from `design/frontend.toml` through `mouse_tuner/templates/frontend.spice.j2`, and CI regenerates it and checks that nothing changed. It holds the mixer with its balancing twin and instantiates three cells, each in its own file so that it can be laid out on its own: the constant-gm reference (`reference`, `cells/reference.spice`), the LNA core (`lna_core`, `cells/lna_core.spice`: M1, M2, the mirror device MB and RB) and the quad (`gilbert_quad`). The reference's bias-line capacitors are written as 2 × 2 MIM units of 20 µm, as they are drawn. Every device is a kit device. Devices whose mismatch matters are written as a total width with nf, and no subcircuit of ours carries m=.

The point is the sizer's own, with no override (doc/sizing.md). Earlier points carried overrides of RL, M1's current, the tail and RD, because the sizer's IIP3 and supply models missed the benches. Those models now agree with the benches, and the sizer chose RL 300 Ω for IIP3 by itself.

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
| XM1 | nfet_01v8_lvt | 200/0.35 µm, nf 40 | input device, 0.47 mA at tt by design |
| XM2 | nfet_01v8_lvt | 200/0.35 µm, nf 40 | cascode |
| XMB | nfet_01v8_lvt | 10/0.35 µm, nf 2 | M1's mirror, ratio 20 |
| XRB | res_high_po | 0.35 × 19.135 µm (20 kΩ) | MB to M1's gate |
| XRL, XRT | res_high_po | 5.73 × 4.01 µm (300 Ω) | LNA load and its twin at M4's gate |
| XCT | cap_mim_m3_1 | 7.4 µm square (114 fF) | the twin's copy of the capacitance of `lna_out` |
| XCCP, XCCN | cap_mim_m3_1 | 31.475 µm square (2 pF) | coupling to M3's and M4's gates |
| XRGP, XRGN | res_high_po | 0.35 × 49.285 µm (50 kΩ) | pair gate bias |
| XM3, XM4 | nfet_01v8_lvt | 120/0.5 µm, nf 12 | RF pair |
| XRDEGP, XRDEGN | res_high_po | 5.73 × 9.31 µm (600 Ω) | pair degeneration |
| XM9 | nfet_01v8_lvt | 175/0.5 µm, nf 35 | tail, 0.16 mA at tt by design |
| XM10 | nfet_01v8_lvt | 4.79/0.5 µm | tail mirror master, 5 µA |
| XQUAD (M5 to M8) | nfet_01v8_lvt | 38.8/0.35 µm, nf 8 each | quad, cell gilbert_quad |
| XCLP, XCLN | cap_mim_m3_1 | 22.21 µm square (1 pF) | LO coupling |
| XRLP, XRLN | res_high_po | 0.35 × 49.285 µm (50 kΩ) | quad gate bias |
| XRDP, XRDN | res_high_po | 1.41 × 6.175 µm (1.7 kΩ) | IF loads |
| XCIP, XCIN | cap_mim_m3_1 | 50.1 µm square (5.05 pF) | IF pole |
| XREF | reference | K = 4, MN1 25/1 µm, RREF 1.41 × 43.62 µm | 5 µA a branch at tt |
| XMPB | pfet_01v8_lvt | 52.5/1 µm, nf 10 | 23.5 µA into MB by design |
| XMPT | pfet_01v8_lvt | 10/1 µm, nf 2 | 5 µA into the tail master by design |
| XMPP, XMPQ, XMPC | pfet_01v8_lvt | 6/1 µm, nf 2 | 3 µA into each gate bias replica |
| XMRP, XRRP | nfet 4.5/0.5 µm, res_high_po 0.35 × 74.2 µm | pair gate bias replica |
| XMRQ, XRRQ | nfet 2.91/0.35 µm, res_high_po 0.35 × 125.295 µm | quad gate bias replica |
| XMRC, XRRC | nfet 1.275/0.35 µm, res_high_po 0.35 × 91.37 µm | cascode bias replica |
| XCDP, XCDQ, XCDC | cap_mim_m3_1 | 31.475 µm square (2 pF) | decoupling of the three bias nets |

## Bias network

Every current is a pfet copy of the reference's own pfet at its VSG, in whole units where the current allows. Each gate bias is a diode-connected replica of the device it biases, at that device's current density, over a poly resistor of the reference's type. The sizer sizes the replicas at tt (`mouse_tuner/biasing.py`), so that the pair's gates, the quad's gates and the cascode gate sit at the voltages its model assumed, and writes them to the `[bias]` table of the design. The replica's resistor carries a current that follows T/R, so its drop follows absolute temperature like the drops across Rdeg and RD.

`mouse-tuner compare --bias` at commit d0f1842 prints the stack at the operating point, without LO or RF drive:

| Node (V) | tt | ss | ff | hot_low |
|---|---|---|---|---|
| tail (M9's drain) | 0.194 | 0.186 | 0.186 | 0.199 |
| pair source | 0.244 | 0.243 | 0.228 | 0.260 |
| pair gate | 0.810 | 0.799 | 0.811 | 0.837 |
| quad source | 0.377 | 0.362 | 0.367 | 0.402 |
| quad gate | 0.978 | 0.955 | 0.980 | 1.020 |
| cascode gate | 0.929 | 0.919 | 0.922 | 0.973 |
| cascode node | 0.301 | 0.293 | 0.288 | 0.322 |
| `lna_out` | 1.060 | 0.982 | 1.141 | 1.090 |

| Current | tt | ss | ff | hot_low |
|---|---|---|---|---|
| M1 (mA) | 0.468 | 0.453 | 0.475 | 0.645 |
| tail M9 (mA) | 0.168 | 0.164 | 0.168 | 0.232 |
| MB (µA) | 25.9 | 24.7 | 27.3 | 34.9 |
| each gate bias replica (µA) | 3.0 to 3.3 | 2.5 to 2.9 | 3.3 to 3.5 | 3.8 to 4.1 |
| supply at the operating point (mA) | 0.686 | 0.665 | 0.697 | 0.944 |
| supply in the convert bench (mA) | 0.698 | 0.675 | 0.711 | 0.953 |

The pair keeps 0.13 V across it at tt and 0.12 V at ss, against the 0.16 V that the sizer's mixer model assumes, because the tail node sits 24 mV above its 0.17 V. The copies carry more than their nominal currents, because their drains sit lower than the reference's diode and some of them use other finger widths than the tables, and the sizer now models both (doc/sizing.md). Its supply current at the operating point is 0.687 mA at tt and 0.945 mA at hot_low. The convert bench draws 1 % to 2 % more than the operating point, because M1 rectifies the two RF tones.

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

`signoff run signoff/frontend.toml` at commit 6039a28, every row at tt, ss and ff, and lo_feedthrough over 40 mismatch samples at each corner, with the sizer's prediction beside each figure (noise figure predicted with Rg, simulated without it):

| Row | tt | ss | ff | Limit | Worst margin |
|---|---|---|---|---|---|
| s11_915 (dB) | −26.28 (−30.89) | −27.46 (−21.71) | −19.89 (−24.41) | ≤ −10 | 9.89 at ff |
| s11_band (dB) | −18.74 (−20.21) | −19.92 (−16.94) | −16.67 (−20.41) | ≤ −10 | 6.67 at ff |
| conversion_gain (dB) | 17.04 (17.12) | 17.04 (16.99) | 16.52 (16.76) | ≥ 15 | 1.52 at ff |
| if_droop (dB) | −1.51 (−1.56) | −2.20 (−2.28) | −0.96 (−1.00) | ≥ −3 | 0.80 at ss |
| supply_current (mA) | 0.698 (0.687) | 0.675 (0.664) | 0.710 (0.697) | ≤ 1.0 | 0.290 at ff |
| lo_feedthrough, worst of 40 (dBc) | −46.11 (−48.92) | −48.29 (−49.80) | −43.41 (−46.99) | ≤ −40 | 3.41 at ff (sample 26) |
| noise_figure (dB) | 2.48 (2.48) | 3.10 (3.11) | 1.85 (1.86) | ≤ 3.5 | 0.40 at ss |
| iip3 (dBm) | −17.68 (−18.11) | −17.48 (−18.00) | −17.88 (−17.48) | ≥ −20 | 2.12 at ff |
| lo_margin (dB) | 0.26 (0.22) | 0.31 (0.28) | 0.20 (0.17) | ≤ 1.0 | 0.69 at ss |
| startup (µs) | 9.48 (10.60) | 9.47 (10.68) | 9.54 (10.51) | ≤ 20 | 10.46 at ff |

Every row is met on the schematic, and every row stays pending for its extracted item. The two stretch rows are missed (3.10 dB against 2 dB, −17.88 dBm against −10 dBm). The noise figure has no gate resistance in it, because the kit's models have rgatemod = 0. The sizer's Rg of 3.33 Ω adds 0.12 dB at tt in an explicit-resistor run (below), which leaves about 0.28 dB at ss. The S11 rows compare the schematic with the sizer's figures that hold 20 fF of gate wiring, so they differ by several dB near the null; the comparison below holds Zin without it.

Against the point before this one (commit a041d66: RL 350 Ω, M1 0.46 mA, tail 0.15 mA and RD 1600 Ω by override), IIP3 gained 0.9 dB at its worst corner, the noise figure at ss lost 0.06 dB, the conversion gain at ff lost 0.24 dB and the worst feedthrough rose by 2.2 dB. The overrides came from the schematic's IIP3 at RL 500 Ω (−20.76 dBm at ff, signoff run at 250fac2) and from the crossings at 891de8b, when the sizer's IIP3 was 4 dB optimistic and its supply current 6 % low.

![S11](frontend_s11.svg)

![Noise figure](frontend_noise.svg)

The plots and the histogram were made by `mouse-tuner plots --commit 6039a28` from the signoff run at 6039a28.

## LO feedthrough at ff

![Feedthrough at ff](frontend_feedthrough_ff.svg)

| Corner | Worst of 40 (dBc) | Median (dBc) | Sizer's worst of 40 (dBc) |
|---|---|---|---|
| tt | −46.11 | −58.87 | −48.92 |
| ss | −48.29 | −60.28 | −49.80 |
| ff | −43.41 | −56.67 | −46.99 |

The sizer's figure is the median over 400 sets of the worst of 40 draws, so a single set of 40 can fall either side of it. The median sample at ff lies 0.06 dB above the sizer's median of −56.73 dBc, and the worst sample 3.6 dB above the sizer's worst. Sample 26 is the worst at every corner.

## Predictions against the benches

`mouse-tuner compare` at commit 6039a28, on the sizer's own point, runs the benches at tt, ss and ff with extra probes (19 ngspice runs, 36 s on two cores). The difference is the simulation less the prediction, and for Zin the magnitude of the complex difference. The match is compared with the sizer's figures without its 20 fF of gate wiring, which the schematic does not have.

| Figure | Corner | Predicted | Simulated | Difference | Allowed | Result |
|---|---|---|---|---|---|---|
| Zin at 915 MHz (Ω) | tt | 52.07 − j3.42 | 51.99 − j4.54 | 1.12 | 5 | held |
| | ss | 46.58 − j0.76 | 46.40 − j1.92 | 1.18 | 5 | held |
| | ff | 59.24 − j5.18 | 59.24 − j6.10 | 0.92 | 5 | held |
| S11 over the band (dB) | tt | −19.59 | −18.74 | +0.85 | 1 | held |
| | ss | −21.03 | −19.92 | +1.11 | 1 | missed |
| | ff | −17.08 | −16.67 | +0.41 | 1 | held |
| conversion gain (dB) | tt | 17.12 | 17.04 | −0.08 | 0.5 | held |
| | ss | 16.99 | 17.04 | +0.05 | 0.5 | held |
| | ff | 16.76 | 16.52 | −0.24 | 0.5 | held |
| IIP3 (dBm) | tt | −18.11 | −17.68 | +0.43 | 1 | held |
| | ss | −18.00 | −17.48 | +0.52 | 1 | held |
| | ff | −17.48 | −17.88 | −0.40 | 1 | held |
| IIP3 at `lna_out`, the pair in place (dBm) | tt | −8.54 | −6.27 | +2.26 | 1 | missed |
| | ss | −7.81 | −6.68 | +1.13 | 1 | missed |
| | ff | −8.32 | −5.16 | +3.16 | 1 | missed |
| pair's IIP3, inferred (dBm) | tt | −17.60 | −17.35 | +0.25 | 1 | held |
| | ss | −17.56 | −17.10 | +0.46 | 1 | held |
| | ff | −16.91 | −17.64 | −0.73 | 1 | held |
| noise figure at the pair's drains (dB) | tt | 10.31 | 10.17 | −0.14 | 1 | held |
| | ss | 11.31 | 10.65 | −0.65 | 1 | held |
| | ff | 8.99 | 9.01 | +0.02 | 1 | held |
| LNA gain to `lna_out` (dB) | tt | 20.08 | 19.96 | −0.12 | 0.5 | held |
| lo_margin (dB) | tt | 0.218 | 0.255 | +0.037 | 0.2 | held |
| gate amplitude at 0.25 V of LO (V) | tt | 0.2171 | 0.2204 | +1.5 % | 5 % | held |
| gate amplitude at 0.177 V of LO (V) | tt | 0.1528 | 0.1545 | +1.1 % | 5 % | held |
| M3's gate at 1.826 GHz, \|Z\| (Ω) | tt | 203.6 | 202.4 | −0.6 % | 20 % | held |
| M4's gate at 1.826 GHz, \|Z\| (Ω) | tt | 202.1 | 201.0 | −0.6 % | 20 % | held |
| ratio of the two | tt | 1.0074 | 1.0073 | 0.0 % | 20 % | held |
| supply at 85 °C, 1.26 V, ss, low resistors (mA) | hot_low | 0.945 | 0.953 | +0.9 % | 3 % | held |
| Rg term of the noise figure (dB) | tt | 0.114 | 0.121 | +0.007 | 0.036 | held |
| nominal feedthrough (dBc) | ff | −71.0 | −63.6 | +7.4 | 6 | missed |

The noise figure at the pair's drains has no row, and it is printed under the noise figure's row by the sizer. The misses are kept as strict xfails in `tests/test_compare.py` with these numbers, and doc/sizing.md gives the reasons and each figure's difference before this point. The S11 at 915 MHz itself sits near the null at tt (−28.15 dB predicted without the wiring, −26.28 dB simulated), where a fraction of an ohm reads as dB, so Zin is compared instead.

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

At the sizer's own point, by `mouse-tuner gain-stages` at commit d0f1842 (per volt of EMF, gain in dB):

| Stage | tt model | tt bench | ss model | ss bench | ff model | ff bench |
|---|---|---|---|---|---|---|
| `lna_out` (V/V) | 4.973 | 5.062 | 4.954 | 5.101 | 4.772 | 4.798 |
| g_p − g_n (V/V) | 4.273 | 4.387 | 4.319 | 4.465 | 4.044 | 4.111 |
| current into the quad (mA/V) | 3.406 | 3.461 | 2.918 | 3.013 | 3.853 | 3.850 |
| b1 | 1.251 | 1.219 | 1.244 | 1.212 | 1.256 | 1.223 |
| IF impedance (Ω) | 1685.8 | 1686.0 | 1947.1 | 1947.4 | 1422.1 | 1422.2 |
| conversion gain (dB) | 17.12 | 17.04 | 16.99 | 17.04 | 16.76 | 16.52 |

The sizer's tail currents now come from the bias network's model, 0.168 mA, 0.164 mA and 0.168 mA at the bench, and the model at the bench's tail moves by 0.03 dB or less.

What is left:
- b1 at the bench is 0.21 dB to 0.23 dB under the model's at every corner. The quasi-static solve lets the quad's source follow the gates, so it swings 160 mV peak to peak at twice the LO. With the source node's 198 fF, a periodic solve of the same node swings 75 mV. The bench's source nodes showed the sidebands that this predicts (0.73 V/V at 911 MHz and 0.38 V/V at 2741 MHz against 0.84 V/V and 0.47 V/V, at the design of a041d66). A conversion-matrix solve of the quad with that swing, its drains' feedback and the pair's output admittance (a script outside the repository, not kept) moved the gain by 0.2 dB or less, so it was not put into the model.
- `lna_out` and the pair's gates run 0.1 dB to 0.25 dB above the model at tt and ss, which b1 offsets.

## Touchstone file

`mouse-tuner touchstone` writes `doc/touchstone/frontend_{tt,ss,ff}.s1p`, S11 from 800 MHz to 1.0 GHz in 1 MHz steps, referred to 50 Ω at the source side of the DC block, from the match bench's network with the nominal package. CI regenerates the files and checks that nothing changed, and `tests/test_touchstone.py` holds the 915 MHz point against the match bench within 0.01 dB.

| Corner | 902 MHz | 915 MHz | 928 MHz |
|---|---|---|---|
| tt | −18.74 | −26.28 | −30.04 |
| ss | −19.92 | −27.46 | −23.74 |
| ff | −16.67 | −19.89 | −21.42 |

S11 in dB, read back with `touchstone.read` from the files written by `make touchstone` at commit 6039a28.
