# Sizing of the front end

`mouse-tuner size` searches the plan's budgets with the LNA model, the mixer model, the constant-gm reference and the bias network, all on the gm/ID tables of the lvt devices, and writes `design/frontend.toml`. CI makes the file again and compares. The point on this page is the sizer's own, with no override: design/overrides.toml holds none. Every figure of the point and its predictions was made by `mouse-tuner size` at commit f88f4d5, and every comparison with the schematic by `mouse-tuner compare` at the same commit, unless a line names another run.

## The point

| Part | Size |
|---|---|
| M1, M2 | 40 fingers of 5 µm by 0.35 µm each, M1 at 0.47 mA at tt |
| M1's mirror device | 2 fingers of 5 µm (ratio 20), RB 20 kΩ (0.35 µm wide) |
| RL | 300 Ω, res_high_po 5.73 µm wide |
| Off-chip | Lg 43 nH, Ls 4.7 nH (E24, Q 40, ±2 %), Cb 10 pF (E12), no Cex |
| RF pair M3, M4 | 12 fingers of 10 µm by 0.5 µm each (60 µm² of gate) |
| Rdeg | 600 Ω each, res_high_po 5.73 µm wide (gm·Rdeg 1.03 at tt) |
| Tail M9 | 35 fingers of 5 µm by 0.5 µm, 0.16 mA at tt by design |
| Twin at M4's gate | RL's copy with 114 fF, behind a copy of the 2 pF coupling capacitor |
| Quad M5 to M8 | 8 fingers of 4.85 µm by 0.35 µm per switch, 1 pF LO coupling, 50 kΩ gate bias |
| IF load | RD 1.73 kΩ (1.41 µm wide) with CIF 4.95 pF, for a 12 MHz pole at ss |
| Reference | constant-gm core of 5 µA a branch at tt, K = 4, RREF 10.3 kΩ |

The quad, the reference and lna_core are the cells that were drawn before, and `make layout` draws them again from this point with no change to lna_core and the quad.

## The search

- The LNA candidates are every M1 size, M1 current and RL of the grid, each with the input network of best noise figure at ss that holds S11 at every corner and in both stacked cases. Cex is held at 0, because lna_core's layout writer draws none yet. A Cb up to a fifth under 10 pF is taken at 10 pF, and the match is judged with it.
- The candidates are ranked by the supply current at 85 °C with low resistors (a point over its 0.95 mA budget ranks after every point within it), then by the noise figure at ss. M1 at 0.50 mA gives 0.99 mA there, so every M1 at 0.47 mA ranks first.
- Each LNA tried gets the mixer search: three pair areas and three values of gm·Rdeg at one quad inversion level, then the other quad levels for the best of those, with RD set for 17 dB of conversion gain at ss within the headroom and CIF for a 12 MHz pole at ss. IIP3 follows the LNA's gain dB for dB, so when the best mixer behind one LNA misses the IIP3 budget, the next LNA tried is the best for noise among those with at least that much less gain at their highest corner (`sizer.gain_ceiling`).
- The search at f88f4d5 tried RL 500 Ω, whose best mixer left IIP3 1.06 dB under its limit at tt, then RL 350 Ω, whose best mixer met every limit but missed the least of the sizer's budgets by 0.04 dB, then RL 300 Ω, whose best mixer meets every budget. RL 400 Ω was skipped, because its gain was above the ceiling that the first LNA left.

The noise figure at ss is 3.12 dB against the 3.3 dB budget and the 3.5 dB limit, and the supply current at 85 °C with low resistors 0.934 mA against the 0.95 mA budget and the 1.0 mA limit.

## Predicted rows

| Row | tt | ss | ff | Limit | Least margin |
|---|---|---|---|---|---|
| s11_915 (dB) | −30.77 | −21.58 | −24.82 | ≤ −10 | 11.58 |
| s11_band (dB) | −20.18 | −16.90 | −20.52 | ≤ −10 | 6.90 |
| conversion_gain (dB) | 17.15 | 17.00 | 16.79 | ≥ 15 | 1.79 |
| if_droop (dB) | −1.57 | −2.28 | −1.00 | ≥ −3 | 0.72 |
| supply_current (mA) | 0.679 | 0.656 | 0.688 | ≤ 1.0 | 0.312 |
| lo_feedthrough, worst of 40 (dBc) | −48.9 | −49.7 | −46.9 | ≤ −40 | 6.9 |
| noise_figure with Rg (dB) | 2.49 | 3.12 | 1.87 | ≤ 3.5 | 0.38 |
| noise figure at the pair's drains (dB, no row) | 10.33 | 11.33 | 9.03 | | |
| iip3 (dBm) | −18.05 | −17.92 | −17.42 | ≥ −20 | 1.95 |
| lo_margin (dB) | 0.22 | 0.28 | 0.17 | ≤ 1.0 | 0.72 |
| startup (µs) | 10.6 | 10.7 | 10.5 | ≤ 20 | 9.3 |

The supply current at 85 °C with low resistors is 0.934 mA. Over both stacked match cases the worst band S11 is −10.80 dB (ss, long package, Lg +2 %, Ls −2 %), where the noise figure is 3.23 dB. The thinnest margins against the sizer's own budgets are the hot supply current (0.016 mA), if_droop at ss (0.22 dB) and the noise figure at ss (0.18 dB).

| Figure | tt | ss | ff |
|---|---|---|---|
| LNA gain at lna_out (dB) | 20.03 | 20.07 | 19.62 |
| IIP3 at lna_out, the pair in place (dBm) | −8.20 | −7.66 | −7.99 |
| Pair IIP3 at the RF port, inferred (dBm) | −17.57 | −17.49 | −16.89 |
| LO amplitude at the quad's gates (V) | 0.217 | 0.220 | 0.214 |
| IF pole (MHz) | 15.4 | 12.0 | 20.2 |
| Feedthrough, nominal (dBc) | −65.9 | −61.9 | −71.0 |
| Feedthrough, median of 40 (dBc) | −57.2 | −56.5 | −56.7 |

The supply current at tt is made of M1 (0.464 mA), its mirror branch (0.026), the mixer tail (0.164), the tail's mirror branch (0.005), the reference core (0.010) and the three gate bias replicas (0.009), 0.679 mA in all. These are the bias network's own currents (below), so M1 and the tail sit beside their design values of 0.47 mA and 0.16 mA.

With M1's mirror ratio halved (the mirror_halved fault), the conversion gain falls to 12.97 dB at ss, so the fault is predicted to be caught by conversion_gain with 2.0 dB to spare.

## The models

- **Bias currents.** Every bias current comes from the bias network as drawn (`mouse_tuner/biasing.py`). Each pfet copy runs at the reference's VSG and at its own VSD, and each nfet mirror at its own VDS. The tables hold one finger width, and the kit's models are binned by finger width, so one small op deck per corner measures each device against the tables' geometry, and the table current is scaled by it. The gate bias replicas are solved with their copies' currents, so the pair's gate, the tail node and the tail current follow.
- **Gate bias replicas.** Each replica's resistor is sized at tt for the current that its 3 µm-finger pfet copy really carries at its VSD (about 3.2 µA, not 3 µA) and for the replica's own finger width. Sized at the nominal 3 µA, the pair's gate sat 36 mV high on the schematic, the tail node 24 mV high and vcas 29 mV high. Now the bench's operating point puts the tail node at 0.172 V, the pair's VDS at 0.154 V and vcas at 0.900 V at tt, against the sizer's 0.17 V, 0.16 V and 0.9 V.
- **Input match.** M2's gate sits on its 2 pF decoupling capacitor rather than on AC ground. The rows keep the sizer's 20 fF of gate wiring, which the layout will have. Beside them the design file holds the match without it (`*_schematic_*` in `[detail.CORNER]`), which is what the schematic is compared with.
- **Conversion gain.** The fundamental of the quad's commutating function at the LO's gate amplitude, times the differential RF current that reaches the switches, times the IF load at 2 MHz. The RF current comes from one nodal network of the LNA with its package, the coupling capacitors, the pair with both gate impedances, Rdeg, the tail and the quad's mean source conductance. The pair's drain capacitance is in the pair's own matrix, so the quad's source nodes carry the switches' capacitance and the wiring only.
- **Quad.** It is solved quasi-statically over 128 points of a sine at its gates. Phases with equal drive share one solve. The gate amplitude is the LO behind 100 Ω and the coupling capacitor against two switch gates, the wiring and the bias resistor. lo_margin is the loss of that gain when the LO falls to 0.177 V. A quad predicted above 0.7 dB is rejected.
- **IIP3.** One Volterra network to third order holds M1, M2 and both pair devices, each nonlinear in its drain current and its gate, drain and bulk charges, with the coupling capacitors, Rdeg, the tail, the twin and the quad's mean source conductance. The expansions come from ngspice sweeps of each device about its operating point, M1 and M2 at the current of the LNA's bias, the pair at its side current. The total is read across the pair's drains and the LNA's term at `lna_out`, both with every device in place, since the pair's gate charge loads `lna_out` nonlinearly. The pair's term is what the total leaves of the LNA's, inferred as the benches infer it.
- **Noise figure at the pair's drains.** It is read across the pair's drains in a second network, in which the four switches sit at their balanced operating point with their own channel noise, as in the noise bench with the LO silent. The noise of RD, of the LO port and of the bias resistor reaches both source nodes alike and drops out of the differential figure.
- **Feedthrough.** The systematic part is the quad's source swing at 2 and 4 times the LO, coupled through the pair's Cgd to gates whose impedances differ. The random part draws the pair's threshold difference, the Rdeg pair's dR times the side current and each switch pair's threshold difference from the kit's mismatch terms, 400 sets of 40 samples with a fixed seed. Rdeg's width is the narrowest kit width whose pair offset is at most half the pair's threshold spread.

## Predictions against the schematic

`mouse-tuner compare` at commit f88f4d5 runs the benches on the generated schematic with extra probes, 19 ngspice runs in 36 s on two cores. The difference is the simulation less the prediction, and for Zin the magnitude of the complex difference. "Before" is the worst difference at the start of this work, on the design of commit 53c4142: `mouse-tuner compare` at that commit at tt, and at ss and ff the signoff run at a041d66 (the same design) and the twotone bench with `lna_out` probed, each against that design's predictions.

| Figure | Allowed | tt | ss | ff | Worst before | Result |
|---|---|---|---|---|---|---|
| Zin at 915 MHz (Ω) | 5 | 0.47 | 0.41 | 0.26 | 6.6 at ss | held |
| S11 over the band (dB) | 1 | +0.36 | +0.42 | +0.10 | +3.30 at ff | held |
| conversion gain (dB) | 0.5 | −0.11 | +0.04 | −0.27 | +1.95 at ss | held |
| IIP3 (dBm) | 1 | +0.10 | +0.13 | −0.71 | −4.71 at ss | held |
| IIP3 at `lna_out` (dBm) | 1 | +1.12 | +0.18 | +1.50 | −4.96 at ss | missed at tt and ff |
| pair's IIP3, inferred (dBm) | 1 | −0.00 | +0.12 | −0.92 | −4.69 at ss | held |
| noise figure at the pair's drains (dB) | 1 | +0.20 | −0.08 | +0.20 | +3.00 at tt | held |
| supply at 85 °C, 1.26 V, ss, low resistors | 3 % | +1.1 % | | | +5.9 % | held |
| LNA gain to `lna_out` (dB) | 0.5 | −0.07 | | | −0.41 | held |
| lo_margin (dB) | 0.2 | +0.06 | | | +0.05 | held |
| gate amplitude, 0.25 V and 0.177 V of LO | 5 % | +1.5 %, +1.1 % | | | +1.5 % | held |
| M3's and M4's gate at 1.826 GHz | 20 % | +0.4 %, +0.3 % | | | −1.5 % | held |
| Rg term of the noise figure (dB) | 30 % or 0.02 | +0.007 | | | +0.007 | held |
| nominal feedthrough (dBc) | 6 | | | +6.9 | +14.8 | missed |

The three misses are strict xfails in `tests/test_compare.py` with these numbers. doc/frontend_schematic.md gives the predicted and simulated values.

- IIP3 at `lna_out` is 1.1 dB and 1.5 dB better on the bench than in the model at tt and ff, while the total and the pair's term hold within 0.92 dB at every corner. At the point of commit 45dbae5 (RD 1.70 kΩ, the replicas sized for 3 µA), the LO silent gave −7.76 dBm at tt, −8.63 dBm at ss and −6.49 dBm at ff on the bench, against −8.54, −7.81 and −8.32 dBm in the model, while the LO at its 0.25 V gave −6.27, −6.68 and −5.16 dBm. Moving the LO to 912 MHz, where no product of the LO and a tone falls on the IM3 bins, gave the same figures within 0.1 dB. The LO therefore makes the pair's input more linear. The quad's sources swing at twice the LO, and the pair's VDS with them (0.12 V to 0.35 V at tt on the bench at the point of 53c4142), which the model holds at its DC value. A model whose pair expansion was averaged over the quasi-static swing was tried in a scratch run at that point and moved the total 1.1 dB above the bench, so it was not kept.
- The nominal feedthrough at ff is 6.9 dB above the model's systematic part, and 20 dB under the worst of 40 samples, so the random part still sets the row.
- At the point of 45dbae5, whose replicas were sized for 3 µA, the band S11 at ss missed by 1.11 dB. vcas sat 29 mV above its 0.9 V there, which the model did not hold.

## Trade study

`mouse-tuner trade` at commit f88f4d5 moves one quantity at a time about the point and reports the worst corner of each row (194 ngspice runs, 101 s on six cores). RD stays at the point's 1.73 kΩ, so the conversion gain moves with everything else.

![Rows against the LNA's gain as RL moves from 250 Ω to 600 Ω](sizing_rl.svg)

![Rows against the pair's degeneration](sizing_degeneration.svg)

| Moved | Value | LNA gain at ss (dB) | NF at ss (dB) | NF at the pair's drains at ss (dB) | Worst IIP3 (dBm) | Least gain (dB) | Worst feedthrough (dBc) |
|---|---|---|---|---|---|---|---|
| RL | 250 Ω | 18.85 | 3.22 | 12.34 | −16.83 | 15.52 | −45.8 |
| RL | 300 Ω (the point) | 20.07 | 3.12 | 11.33 | −18.05 | 16.79 | −47.0 |
| RL | 350 Ω | 21.02 | 3.05 | 10.58 | −19.04 | 17.81 | −47.9 |
| RL | 400 Ω | 21.76 | 2.99 | 10.00 | −19.85 | 18.56 | −48.7 |
| RL | 500 Ω | 22.82 | 2.91 | 9.19 | −21.06 | 19.55 | −49.9 |
| RL | 600 Ω | 23.50 | 2.86 | 8.68 | −21.89 | 20.19 | −50.8 |
| gm·Rdeg | 0.5 | 20.07 | 3.12 | 10.11 | −18.61 | 18.71 | −46.3 |
| gm·Rdeg | 1.0 | 20.07 | 3.12 | 11.26 | −18.06 | 16.90 | −46.9 |
| gm·Rdeg | 2.0 | 20.07 | 3.12 | 12.81 | −18.10 | 14.46 | −47.9 |
| gm·Rdeg | 3.0 | 20.07 | 3.12 | 13.70 | −18.36 | 13.01 | −48.8 |
| Pair area | 28 µm² | 20.07 | 3.12 | 11.95 | −19.15 | 16.71 | −44.6 |
| Pair area | 40 µm² | 20.07 | 3.12 | 11.62 | −18.77 | 16.81 | −45.8 |
| No twin | | 20.07 | 3.12 | 10.99 | −18.05 | 17.17 | −35.1 |

- Gain taken out of the LNA buys IIP3 nearly dB for dB and costs noise figure and feedthrough. From RL 600 Ω to 250 Ω the LNA loses 4.7 dB of gain, IIP3 gains 5.1 dB, the noise figure at ss rises by 0.36 dB and the worst feedthrough by 5.0 dB. IIP3 crosses its limit between RL 400 Ω and 450 Ω, and its budget of −19 dBm just under 350 Ω, which is why the search took 300 Ω.
- With the pair's input in the model, degeneration hardly moves IIP3: gm·Rdeg from 0.5 to 3.0 spans 0.6 dB, with 0.5 the worst and 1.5 the best. It costs conversion gain (5.7 dB over the same span) and noise at the pair's drains, and buys about 1 dB of feedthrough per unit of gm·Rdeg. The bench showed the same at commit 250fac2, where Rdeg of 900 Ω and 1200 Ω moved IIP3 by 0.5 dB.
- A larger pair lowers the random feedthrough (−44.6 dBc at 28 µm², −47.0 dBc at 60 µm²) and costs IIP3, since it loads `lna_out` with more nonlinear input charge.
- Without the twin the worst feedthrough at ff fails the row at −35.1 dBc.

## Checks of the model

| Figure | Held against | Result |
|---|---|---|
| IIP3, the pair's term and the total | the twotone bench at tt, ss and ff (`tests/test_compare.py`) | within 0.92 dB |
| IIP3 with the pair linear | the same network read at `lna_out` and across the pair's drains | within 0.3 dB (`tests/test_mixer.py`) |
| Pair's expansion | its swept current at the centre against the side current | within 0.5 % |
| Pair's input as a load | the LNA's term with the pair's nonlinear terms set to 0 | more than 3 dB higher, as the bench's cut coupling capacitor showed |
| Remainder of a cascade | the cascade sum in power, in both orders | exact |
| Switching | a large LO against 4/π and 4/(3π) | within 2 % and 10 % |
| Gate amplitude | the closed-form capacitive divider behind 100 Ω | within 2 % |
| Conversion gain | (b1/2)·gm/(1 + gm·Rdeg)·RD with the LNA's output and the quad's loss | within 1.5 dB |
| Quad noise across the pair's drains | √(4·S_th)/\|2·y_ss + jωC_wire\| for the balanced quad alone | within 10⁻⁶ |
| RD's noise at the IF node | √(4kT/RD)·\|Z_IF\| at 2 MHz | within 3 % |
| Pfet copy current | the table at its VSD, a closed-form interpolation between grid points, and its sign above and below the reference diode | `tests/test_biasing.py` |
| Finger width factor | ngspice op of 3 µm pfet fingers against the tables' geometry | 1.133 within 2 % |
| Zin at 915 MHz | the hand series network at 902, 915 and 928 MHz | `tests/test_lna.py` |
| Random feedthrough, worst of 40 | the plan's table (three rows, 15 mV at the pair's gate) | within 3 dB |
| Random feedthrough, median | the same table | missed by 3.1 dB to 3.8 dB, listed |
| Reference current | ngspice op at tt, ss, ff and hot_low | within 0.25 % |

`mouse-tuner compare --bias` at commit f88f4d5 prints the supply and every bias current at tt, ss, ff and hot_low from an op of the schematic. The model gives the op's supply within 0.5 % at every corner (0.679 mA against 0.680 mA at tt, 0.934 mA against 0.935 mA at hot_low), M1 within 0.4 % and the tail within 1.6 % (0.160 mA against 0.162 mA at ss). The convert bench draws 1 % to 2 % more than the op, because M1 rectifies the two −40 dBm tones (474 µA against 462 µA at tt at the point of b29de9b), which the model leaves out.

## Cost

| Step | ngspice runs | Time on two cores |
|---|---|---|
| `mouse-tuner tables` | 1320 | 279 s (`.ci/run` at c7934bb) |
| `mouse-tuner size` | 198 | 177 s (at f88f4d5, pinned to two cores) |
| `mouse-tuner compare` | 19 | 36 s (at f88f4d5) |

The sizer's runs are 4 kit runs, 4 runs of the reference's resistor, the finger width decks, 12 sweeps of M1 and M2 for each LNA tried and two sweeps of the pair at each corner for each mixer candidate. Most of the rest of its time is the quad's switching solve in Python.

## Open

- IIP3 at `lna_out` misses at tt and ff, because the model holds the pair at its DC operating point while the LO swings its drain.
- The noise figure at ss reads 3.13 dB on the schematic, and 3.49 dB with lna_core extracted and its drawn Rg (doc/lna_core.md), 0.01 dB inside the row. The stacked case stack_high reads 3.21 dB on the schematic (doc/crossings.md). The plan's budgets (3.3 dB of noise figure at ss, −19 dBm of IIP3) decide this contest, and the search spent the IIP3 margin on RL 300 Ω.
- Cex is held at 0 until lna_core can draw it.
- The VGS stacks at −40 °C are checked on the ff tables only, because the tables hold ss at 85 °C alone. The ss crossing at −40 °C is left to the crossings.
- The resistor mismatch terms are read at the nominal resistor corner at every corner.
- The cascade noise figure at the pair's drains has no row, and nothing in the search lowers it.
