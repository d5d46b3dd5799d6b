# Front end schematic

The front end is the subcircuit `frontend` in `cells/frontend.spice`. `mouse-tuner generate` writes it from `design/frontend.toml` through `mouse_tuner/templates/frontend.spice.j2`, and CI regenerates it and checks that nothing changed. It holds the mixer with its balancing twin and instantiates three cells, each in its own file so that it can be laid out on its own: the constant-gm reference (`reference`, `cells/reference.spice`), the LNA core (`lna_core`, `cells/lna_core.spice`: M1, M2, the mirror device MB and RB) and the quad (`gilbert_quad`). The reference's bias-line capacitors are written as 2 × 2 MIM units of 20 µm, as they are drawn. Every device is a kit device. Devices whose mismatch matters are written as a total width with nf, and no subcircuit of ours carries m=.

The point is the sizer's own, with no override (doc/sizing.md). Earlier points carried overrides of RL, M1's current, the tail and RD, because the sizer's IIP3 and supply models missed the benches. Those models now agree with the benches, and the sizer chose RL 300 Ω for IIP3 by itself. `mouse-tuner size` at commit f88f4d5 made 198 ngspice runs to reach the point, in 177 s on two cores.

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
| XRDP, XRDN | res_high_po | 1.41 × 6.305 µm (1.73 kΩ) | IF loads |
| XCIP, XCIN | cap_mim_m3_1 | 49.6 µm square (4.95 pF) | IF pole |
| XREF | reference | K = 4, MN1 25/1 µm, RREF 1.41 × 43.62 µm | 5 µA a branch at tt |
| XMPB | pfet_01v8_lvt | 52.5/1 µm, nf 10 | 23.5 µA into MB by design |
| XMPT | pfet_01v8_lvt | 10/1 µm, nf 2 | 5 µA into the tail master by design |
| XMPP, XMPQ, XMPC | pfet_01v8_lvt | 6/1 µm, nf 2 | 3 µA into each gate bias replica |
| XMRP, XRRP | nfet 4.5/0.5 µm, res_high_po 0.35 × 66.27 µm | pair gate bias replica |
| XMRQ, XRRQ | nfet 2.91/0.35 µm, res_high_po 0.35 × 123.945 µm | quad gate bias replica |
| XMRC, XRRC | nfet 1.275/0.35 µm, res_high_po 0.35 × 81.455 µm | cascode bias replica |
| XCDP, XCDQ, XCDC | cap_mim_m3_1 | 31.475 µm square (2 pF) | decoupling of the three bias nets |

## Bias network

Every current is a pfet copy of the reference's own pfet at its VSG, in whole units where the current allows. Each gate bias is a diode-connected replica of the device it biases, at that device's current density, over a poly resistor of the reference's type. The sizer sizes the replicas at tt (`mouse_tuner/biasing.py`), so that the pair's gates, the quad's gates and the cascode gate sit at the voltages its model assumed, and writes them to the `[bias]` table of the design. The replica's resistor carries a current that follows T/R, so its drop follows absolute temperature like the drops across Rdeg and RD.

`mouse-tuner compare --bias` at commit f88f4d5 prints the stack at the operating point, without LO or RF drive:

| Node (V) | tt | ss | ff | hot_low |
|---|---|---|---|---|
| tail (M9's drain) | 0.172 | 0.164 | 0.165 | 0.176 |
| pair source | 0.222 | 0.221 | 0.207 | 0.236 |
| pair gate | 0.782 | 0.772 | 0.785 | 0.807 |
| quad source | 0.375 | 0.360 | 0.364 | 0.400 |
| quad gate | 0.975 | 0.953 | 0.976 | 1.017 |
| cascode gate | 0.900 | 0.893 | 0.892 | 0.942 |
| cascode node | 0.277 | 0.272 | 0.262 | 0.296 |
| `lna_out` | 1.061 | 0.983 | 1.142 | 1.092 |

| Current | tt | ss | ff | hot_low |
|---|---|---|---|---|
| M1 (mA) | 0.463 | 0.449 | 0.469 | 0.639 |
| tail M9 (mA) | 0.166 | 0.162 | 0.166 | 0.229 |
| MB (µA) | 25.9 | 24.7 | 27.3 | 34.9 |
| each gate bias replica (µA) | 3.0 to 3.3 | 2.6 to 2.9 | 3.3 to 3.6 | 3.8 to 4.2 |
| supply at the operating point (mA) | 0.680 | 0.659 | 0.689 | 0.935 |
| supply in the convert bench (mA) | 0.692 | 0.670 | 0.703 | 0.945 |

The replicas' resistors are sized for the current that their copies carry (doc/sizing.md), so the tail node sits at 0.172 V against the sizer's 0.17 V, the pair keeps 0.154 V across it against 0.16 V, and vcas is 0.900 V. Before that, at commit 45dbae5, the same command gave 0.194 V, 0.133 V and 0.929 V. The copies carry more than their nominal currents, because their drains sit lower than the reference's diode and some of them use other finger widths than the tables, and the sizer models both. Its supply current at the operating point is 0.679 mA at tt and 0.934 mA at hot_low. The convert bench draws 1 % to 2 % more than the operating point, because M1 rectifies the two RF tones.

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

`signoff run signoff/frontend.toml` at commit f88f4d5, every row at tt, ss and ff, and lo_feedthrough over 40 mismatch samples at each corner, with the sizer's prediction beside each figure (noise figure predicted with Rg, simulated without it):

| Row | tt | ss | ff | Limit | Worst margin |
|---|---|---|---|---|---|
| s11_915 (dB) | −27.59 (−30.77) | −27.76 (−21.58) | −20.46 (−24.82) | ≤ −10 | 10.46 at ff |
| s11_band (dB) | −19.23 (−20.18) | −20.46 (−16.90) | −17.09 (−20.52) | ≤ −10 | 7.09 at ff |
| conversion_gain (dB) | 17.04 (17.15) | 17.04 (17.00) | 16.52 (16.79) | ≥ 15 | 1.52 at ff |
| if_droop (dB) | −1.51 (−1.57) | −2.21 (−2.28) | −0.97 (−1.00) | ≥ −3 | 0.79 at ss |
| supply_current (mA) | 0.692 (0.679) | 0.670 (0.656) | 0.703 (0.688) | ≤ 1.0 | 0.297 at ff |
| lo_feedthrough, worst of 40 (dBc) | −46.16 (−48.88) | −48.25 (−49.74) | −43.47 (−46.95) | ≤ −40 | 3.47 at ff (sample 26) |
| noise_figure (dB) | 2.50 (2.49) | 3.13 (3.12) | 1.87 (1.87) | ≤ 3.5 | 0.37 at ss |
| iip3 (dBm) | −17.95 (−18.05) | −17.79 (−17.92) | −18.12 (−17.42) | ≥ −20 | 1.88 at ff |
| lo_margin (dB) | 0.28 (0.22) | 0.34 (0.28) | 0.21 (0.17) | ≤ 1.0 | 0.66 at ss |
| startup (µs) | 9.46 (10.60) | 9.44 (10.68) | 9.53 (10.51) | ≤ 20 | 10.47 at ff |

Every row is met on the schematic, and every row stays pending for its extracted item. The two stretch rows are missed (3.13 dB against 2 dB, −18.12 dBm against −10 dBm). The noise figure has no gate resistance in it, because the kit's models have rgatemod = 0. The sizer's Rg of 3.33 Ω adds 0.12 dB at tt in an explicit-resistor run (below), which leaves about 0.25 dB at ss. The S11 rows compare the schematic with the sizer's figures that hold 20 fF of gate wiring, so they differ by several dB near the null; the comparison below holds Zin without it.

Against the point before this one (commit a041d66: RL 350 Ω, M1 0.46 mA, tail 0.15 mA and RD 1600 Ω by override), IIP3 gained 0.7 dB at its worst corner, the noise figure at ss lost 0.09 dB, the conversion gain at ff lost 0.24 dB and the worst feedthrough rose by 2.2 dB. The overrides came from the schematic's IIP3 at RL 500 Ω (−20.76 dBm at ff, signoff run at 250fac2) and from the crossings at 891de8b, when the sizer's IIP3 was 4 dB optimistic and its supply current 6 % low.

![S11](frontend_s11.svg)

![Noise figure](frontend_noise.svg)

The plots and the histogram were made by `mouse-tuner plots --commit f88f4d5` from the signoff run at f88f4d5.

## LO feedthrough at ff

![Feedthrough at ff](frontend_feedthrough_ff.svg)

| Corner | Worst of 40 (dBc) | Median (dBc) | Sizer's worst of 40 (dBc) |
|---|---|---|---|
| tt | −46.16 | −58.94 | −48.88 |
| ss | −48.25 | −60.46 | −49.74 |
| ff | −43.47 | −56.59 | −46.95 |

The sizer's figure is the median over 400 sets of the worst of 40 draws, so a single set of 40 can fall either side of it. The median sample at ff lies 0.09 dB above the sizer's median of −56.68 dBc, and the worst sample 3.5 dB above the sizer's worst. Sample 26 is the worst at every corner.

## Predictions against the benches

`mouse-tuner compare` at commit f88f4d5, on the sizer's own point, runs the benches at tt, ss and ff with extra probes (19 ngspice runs, 36 s on two cores). The difference is the simulation less the prediction, and for Zin the magnitude of the complex difference. The match is compared with the sizer's figures without its 20 fF of gate wiring, which the schematic does not have.

| Figure | Corner | Predicted | Simulated | Difference | Allowed | Result |
|---|---|---|---|---|---|---|
| Zin at 915 MHz (Ω) | tt | 51.82 − j3.43 | 51.71 − j3.89 | 0.47 | 5 | held |
| | ss | 46.38 − j0.82 | 46.25 − j1.21 | 0.41 | 5 | held |
| | ff | 58.89 − j5.13 | 58.82 − j5.38 | 0.26 | 5 | held |
| S11 over the band (dB) | tt | −19.59 | −19.23 | +0.36 | 1 | held |
| | ss | −20.87 | −20.46 | +0.42 | 1 | held |
| | ff | −17.20 | −17.09 | +0.10 | 1 | held |
| conversion gain (dB) | tt | 17.15 | 17.04 | −0.11 | 0.5 | held |
| | ss | 17.00 | 17.04 | +0.04 | 0.5 | held |
| | ff | 16.79 | 16.52 | −0.27 | 0.5 | held |
| IIP3 (dBm) | tt | −18.05 | −17.95 | +0.10 | 1 | held |
| | ss | −17.92 | −17.79 | +0.13 | 1 | held |
| | ff | −17.42 | −18.12 | −0.71 | 1 | held |
| IIP3 at `lna_out`, the pair in place (dBm) | tt | −8.20 | −7.08 | +1.12 | 1 | missed |
| | ss | −7.66 | −7.48 | +0.18 | 1 | held |
| | ff | −7.99 | −6.49 | +1.50 | 1 | missed |
| pair's IIP3, inferred (dBm) | tt | −17.57 | −17.58 | −0.00 | 1 | held |
| | ss | −17.49 | −17.37 | +0.12 | 1 | held |
| | ff | −16.89 | −17.81 | −0.92 | 1 | held |
| noise figure at the pair's drains (dB) | tt | 10.33 | 10.53 | +0.20 | 1 | held |
| | ss | 11.33 | 11.26 | −0.08 | 1 | held |
| | ff | 9.03 | 9.23 | +0.20 | 1 | held |
| LNA gain to `lna_out` (dB) | tt | 20.03 | 19.96 | −0.07 | 0.5 | held |
| lo_margin (dB) | tt | 0.218 | 0.277 | +0.059 | 0.2 | held |
| gate amplitude at 0.25 V of LO (V) | tt | 0.2171 | 0.2205 | +1.5 % | 5 % | held |
| gate amplitude at 0.177 V of LO (V) | tt | 0.1528 | 0.1545 | +1.1 % | 5 % | held |
| M3's gate at 1.826 GHz, \|Z\| (Ω) | tt | 203.6 | 204.3 | +0.4 % | 20 % | held |
| M4's gate at 1.826 GHz, \|Z\| (Ω) | tt | 202.1 | 202.7 | +0.3 % | 20 % | held |
| ratio of the two | tt | 1.0075 | 1.0077 | 0.0 % | 20 % | held |
| supply at 85 °C, 1.26 V, ss, low resistors (mA) | hot_low | 0.934 | 0.945 | +1.1 % | 3 % | held |
| Rg term of the noise figure (dB) | tt | 0.114 | 0.121 | +0.007 | 0.036 | held |
| nominal feedthrough (dBc) | ff | −71.0 | −64.0 | +6.9 | 6 | missed |

The noise figure at the pair's drains has no row, and it is printed under the noise figure's row by the sizer. The misses are kept as strict xfails in `tests/test_compare.py` with these numbers, and doc/sizing.md gives the reasons and each figure's difference before this point. The S11 at 915 MHz itself sits near the null at tt (−28.37 dB predicted without the wiring, −27.59 dB simulated), where a fraction of an ohm reads as dB, so Zin is compared instead.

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

At the sizer's own point, by `mouse-tuner gain-stages` at commit f88f4d5 (per volt of EMF, gain in dB):

| Stage | tt model | tt bench | ss model | ss bench | ff model | ff bench |
|---|---|---|---|---|---|---|
| `lna_out` (V/V) | 4.945 | 5.016 | 4.926 | 5.053 | 4.742 | 4.754 |
| g_p − g_n (V/V) | 4.248 | 4.353 | 4.294 | 4.434 | 4.017 | 4.077 |
| current into the quad (mA/V) | 3.357 | 3.411 | 2.872 | 2.967 | 3.801 | 3.794 |
| b1 | 1.251 | 1.216 | 1.244 | 1.210 | 1.257 | 1.221 |
| IF impedance (Ω) | 1715.5 | 1715.7 | 1981.5 | 1981.8 | 1446.9 | 1447.0 |
| conversion gain (dB) | 17.15 | 17.04 | 17.00 | 17.04 | 16.79 | 16.52 |

The sizer's tail currents now come from the bias network's model, and the bench's are 0.166 mA, 0.162 mA and 0.166 mA. The model at the bench's tail moves by 0.07 dB or less.

What is left:
- b1 at the bench is 0.24 dB to 0.25 dB under the model's at every corner. The quasi-static solve lets the quad's source follow the gates, so it swings 160 mV peak to peak at twice the LO. With the source node's 198 fF, a periodic solve of the same node swings 75 mV. The bench's source nodes showed the sidebands that this predicts (0.73 V/V at 911 MHz and 0.38 V/V at 2741 MHz against 0.84 V/V and 0.47 V/V, at the design of a041d66). A conversion-matrix solve of the quad with that swing, its drains' feedback and the pair's output admittance (a script outside the repository, not kept) moved the gain by 0.2 dB or less, so it was not put into the model.
- `lna_out` and the pair's gates run 0.02 dB to 0.28 dB above the model, which b1 offsets at tt and ss.

## Touchstone file

`mouse-tuner touchstone` writes `doc/touchstone/frontend_{tt,ss,ff}.s1p`, S11 from 800 MHz to 1.0 GHz in 1 MHz steps, referred to 50 Ω at the source side of the DC block, from the match bench's network with the nominal package. CI regenerates the files and checks that nothing changed, and `tests/test_touchstone.py` holds the 915 MHz point against the match bench within 0.01 dB.

| Corner | 902 MHz | 915 MHz | 928 MHz |
|---|---|---|---|
| tt | −19.23 | −27.59 | −29.04 |
| ss | −20.46 | −27.76 | −22.85 |
| ff | −17.09 | −20.46 | −21.69 |

S11 in dB, from the files written by `make touchstone` at commit f88f4d5.
