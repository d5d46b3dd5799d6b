# Sizing of the front end

The first sized point of the front end comes from `mouse-tuner size`, which searches the plan's budgets with the LNA model, the mixer model and the constant-gm reference, all on the gm/ID tables of the lvt devices. It writes `design/frontend.toml`, which CI makes again and compares. Every figure on this page was made by `mouse-tuner size` at commit 9938283, and the trade study by `mouse-tuner trade` at the same commit. The gate impedances at 2·f_LO and 4·f_LO were printed by `mouse-tuner size` at 632b395, which wrote the same design file. None of it has been simulated as a front end yet. The benches of the next issue hold these predictions against the schematic. The committed point has since moved by the overrides in design/overrides.toml (RL 350 Ω, and M1 0.46 mA, the tail 0.15 mA and RD 1600 Ω after the crossings), whose figures are in doc/frontend_schematic.md and doc/crossings.md; this page keeps the first point's.

## The point

| Part | Size |
|---|---|
| M1, M2 | 40 fingers of 5 µm by 0.35 µm each, M1 at 0.50 mA at tt |
| M1's mirror device | 2 fingers of 5 µm (ratio 20), RB 20 kΩ (0.35 µm wide) |
| RL | 500 Ω, res_high_po 5.73 µm wide |
| Off-chip | Lg 43 nH, Ls 4.7 nH (E24, Q 40, ±2 %), Cb 10 pF (E12), no Cex |
| RF pair M3, M4 | 12 fingers of 10 µm by 0.5 µm each (60 µm² of gate) |
| Rdeg | 600 Ω each, res_high_po 5.73 µm wide (gm·Rdeg 1.0 at tt) |
| Tail M9 | 35 fingers of 5 µm by 0.5 µm, 0.16 mA at tt, VDS held at 0.17 V |
| Twin at M4's gate | RL's copy with 110 fF, behind a copy of the 2 pF coupling capacitor |
| Quad M5 to M8 | 8 fingers of 4.85 µm by 0.35 µm per switch, 1 pF LO coupling, 50 kΩ gate bias |
| IF load | RD 1.48 kΩ (1.41 µm wide) with CIF 5.95 pF, for a 12 MHz pole at ss |
| Reference | constant-gm core of 5 µA a branch at tt, K = 4, RREF 10.3 kΩ |

gilbert_quad is drawn from the new quad size and passes drc, lvs and pex in CI. Sizes of 2 to 8 fingers and 1 µm to 5 µm per finger at both lengths were drawn and checked before the search was allowed to choose them.

## The contest

The noise figure at ss is 2.76 dB against the 3.3 dB budget and the 3.5 dB limit. The supply current at 85 °C with low resistors is 0.948 mA against the 0.95 mA budget and the 1.0 mA limit. The search ranks an LNA over the hot budget below every LNA within it, and among those takes the best noise figure at ss, which gives M1 0.50 mA with 40 fingers and RL 500 Ω. The reference's own model puts the hot low-resistor current at 1.336 times tt (T/R alone gives 1.365), so the 0.709 mA at tt reaches 0.948 mA there.

## Predicted rows

| Row | tt | ss | ff | Limit | Least margin |
|---|---|---|---|---|---|
| s11_915 (dB) | −44.6 | −22.7 | −22.5 | ≤ −10 | 12.5 |
| s11_band (dB) | −22.5 | −17.8 | −19.0 | ≤ −10 | 7.8 |
| conversion_gain (dB) | 17.91 | 16.98 | 18.53 | ≥ 15 | 1.98 |
| if_droop (dB) | −1.58 | −2.31 | −1.01 | ≥ −3 | 0.69 |
| supply_current (mA) | 0.709 | 0.680 | 0.744 | ≤ 1.0 | 0.256 |
| lo_feedthrough, worst of 40 (dBc) | −51.5 | −51.6 | −50.2 | ≤ −40 | 10.2 |
| noise_figure with Rg (dB) | 2.18 | 2.76 | 1.59 | ≤ 3.5 | 0.74 |
| iip3 (dBm) | −16.4 | −15.2 | −17.4 | ≥ −20 | 2.6 |
| lo_margin (dB) | 0.22 | 0.28 | 0.17 | ≤ 1.0 | 0.72 |
| startup (µs) | 10.6 | 10.7 | 10.5 | ≤ 20 | 9.3 |

The supply current at 85 °C with low resistors is 0.948 mA. Over both stacked match cases the worst band S11 is −11.2 dB (ss, long package, Lg +2 %, Ls −2 %), so the chosen network holds both stacks. The thinnest rows against the sizer's own budgets are the hot supply current (0.002 mA), if_droop at ss (0.20 dB) and the noise figure at ss (0.54 dB).

The supply current at tt is made of M1 (0.500 mA), its mirror branch (0.025), the mixer tail (0.160), the tail's mirror branch (0.005), the reference core (0.010) and three 3 µA bias replicas (0.009), 0.709 mA in all. The headroom at ss, 85 °C and 1.14 V leaves 0.056 V of saturation margin on the tail, 0.052 V on the pair and 0.52 V on the quad, and 0.013 V above the quad's gate bias for the pfet that feeds its replica.

| Figure | tt | ss | ff |
|---|---|---|---|
| LNA gain at lna_out (dB) | 23.77 | 23.46 | 23.79 |
| LNA IIP3, its own (dBm) | −6.1 | −4.2 | −7.5 |
| Pair IIP3 at the RF port (dBm) | −16.0 | −14.8 | −16.9 |
| Noise figure at the pair's drains, quad at balance (dB) | 7.52 | 8.67 | 6.09 |
| LO amplitude at the quad's gates (V) | 0.22 | 0.22 | 0.21 |
| IF pole (MHz) | 15.4 | 12.0 | 20.3 |
| Feedthrough, nominal (dBc) | −71.2 | −65.0 | −80.8 |
| Feedthrough, median of 40 (dBc) | −60.4 | −58.9 | −60.6 |
| M3's gate at 2·f_LO, magnitude (Ω) | 252.3 | 257.7 | 240.9 |
| M4's gate at 2·f_LO, magnitude (Ω) | 250.0 | 251.0 | 241.7 |
| M3's gate at 4·f_LO, magnitude (Ω) | 150.7 | 150.0 | 149.2 |
| M4's gate at 4·f_LO, magnitude (Ω) | 148.2 | 144.0 | 149.7 |

With M1's mirror ratio halved (the mirror_halved fault), the conversion gain falls to 13.18 dB at ss, so the fault is predicted to be caught by conversion_gain with 1.8 dB to spare.

The noise figure at the pair's drains is 8.7 dB at ss, 5.9 dB above the LNA's row. The row does not see it, because `.noise` reads `lna_out`. Without the quad's own noise it would be 6.0 dB, made up of the twin's resistor, both Rdeg and the pair's drain noise. The four switches add the other 2.6 dB.

## The mixer model

- Conversion gain is the fundamental of the quad's commutating function at the LO's gate amplitude, times the differential RF current that reaches the switches, times the IF load at 2 MHz. The RF current comes from one nodal network of the LNA with its package, the coupling capacitors, the pair with both gate impedances (lna_out on M3 and the twin on M4), Rdeg, the tail and the quad's mean source conductance and capacitance. The pair's drain capacitance is in the pair's own matrix, so the quad's source nodes carry only the switches' capacitance and the wiring.
- The quad is solved quasi-statically over 128 points of a sine at its gates, from the tables. The gate amplitude is the LO behind 100 Ω and the coupling capacitor against two switch gates, the wiring and the bias resistor. lo_margin is the loss of that gain when the LO falls to 0.177 V. A quad predicted above 0.7 dB is rejected.
- The pair's IIP3 comes from its DC transfer with Rdeg and body effect from the tables, fitted in odd powers of the differential gate voltage. It is referred to the RF port through the network and combined with the LNA's own IIP3 as two terms of the same sign.
- The cascade noise figure (`cascade_nf_db`) is read across the pair's drains in a second network, in which the four switches sit at their balanced operating point with their own channel noise, as in the noise bench with the LO silent. Their gates see the LO coupling, the 100 Ω port and the bias resistor, and their drains see RD, CIF, the 1 pF load and RD's end. The gain path keeps the quad's mean source conductance.
- At balance the noise of RD, of the LO port and of the bias resistor reaches both source nodes alike, so it drops out of the differential figure. Only the switches' channel noise adds, 2.2 dB to 2.9 dB at the two points and three corners run here. The switches' loading moves the signal and the noise alike and leaves the figure within 0.001 dB.
- The systematic feedthrough is the quad's source swing at 2 and 4 times the LO, coupled through the pair's Cgd to gates whose impedances differ, mixed down by the third and fifth harmonics of the commutating function.
- The random part draws the pair's threshold difference, the Rdeg pair's dR times the side current and each switch pair's threshold difference from the kit's own mismatch terms (5.456 mV·µm for the lvt nfet, and the body and head terms of res_high_po). The pair and Rdeg parts pass through the pair's DC transconductance and the quad's fundamental. The quad's offsets change the fundamental only in second order, which is fitted from the switching model. 400 sets of 40 samples with a fixed seed give the median of the worst of 40, added in amplitude to the systematic part.
- Rdeg's width is the narrowest kit width whose pair offset is at most half the pair's threshold spread.

## Trade study

`mouse-tuner trade` moves one quantity at a time about the point, and reports the worst corner of each row.

![Rows against the LNA's gain as RL moves from 250 Ω to 600 Ω](sizing_rl.svg)

![Rows against the pair's degeneration](sizing_degeneration.svg)

| Moved | Value | LNA gain at ss (dB) | NF at ss (dB) | NF with the pair at ss (dB) | Worst IIP3 (dBm) | Least gain (dB) | Worst feedthrough (dBc) |
|---|---|---|---|---|---|---|---|
| RL | 250 Ω | 19.42 | 3.05 | 8.53 | −13.66 | 13.23 | −45.8 |
| RL | 350 Ω | 21.62 | 2.89 | 7.09 | −15.53 | 15.28 | −48.1 |
| RL | 500 Ω (the point) | 23.46 | 2.76 | 6.02 | −17.40 | 16.98 | −50.2 |
| RL | 600 Ω | 24.16 | 2.72 | 5.63 | −18.23 | 17.64 | −51.1 |
| gm·Rdeg | 0.5 | 23.46 | 2.76 | 5.62 | −20.19 | 18.39 | −49.4 |
| gm·Rdeg | 2.0 | 23.46 | 2.76 | 6.68 | −13.33 | 15.35 | −51.5 |
| gm·Rdeg | 3.0 | 23.46 | 2.76 | 7.14 | −10.89 | 14.44 | −52.6 |
| Pair area | 28 µm² | 23.46 | 2.76 | 5.77 | −17.85 | 18.16 | −48.7 |
| Pair area | 40 µm² | 23.46 | 2.76 | 5.85 | −18.01 | 17.77 | −49.5 |
| No twin | | 23.46 | 2.76 | 5.62 | −17.93 | 17.52 | −36.7 |

The column of the noise figure with the pair, and the twin's cost in it below, come from the runs before the quad's noise was added to `cascade_nf_db`. They hold the LNA and the pair only, so the switches' 2 dB to 3 dB is missing from them. The study has not been run again since.

- Gain taken out of the LNA buys IIP3 and costs feedthrough nearly dB for dB. From RL 600 Ω to 250 Ω the LNA loses 4.7 dB of gain, IIP3 gains 4.6 dB and the worst feedthrough rises by 5.3 dB. The margins of IIP3 and feedthrough meet near RL = 250 Ω (6.3 dB and 5.8 dB), where conversion_gain already fails at 13.2 dB. Conversion gain crosses its limit near RL = 330 Ω, so it binds before the other two meet.
- Degeneration trades IIP3 against conversion gain at the RD of the point. gm·Rdeg of 0.5 misses IIP3 (−20.2 dBm), and 2.5 misses the gain. The search took gm·Rdeg 1.0 with RD set for 17 dB at ss, and the extra gain went into RD's headroom rather than into IIP3. The worst feedthrough improves by about 1 dB per unit of gm·Rdeg, because Rdeg degenerates the pair's DC offset fully while the source's capacitance bypasses part of it at RF.
- A larger pair lowers the random feedthrough (−48.7 dBc at 28 µm², −50.2 dBc at 60 µm²) and costs conversion gain through its input capacitance on lna_out.
- Without the twin, the nominal feedthrough at ff is −38.5 dBc and the worst of 40 is −36.7 dBc, which fails the row. The twin costs 0.54 dB of conversion gain and 0.4 dB of the cascade noise figure. The plan's reference lost 1.2 dB of gain to it.

## Checks of the model

These were run in `tests/test_mixer.py` and `tests/test_reference.py`, and by the helpers' runs named below. Comparisons with the front end's benches come in the next issue.

| Figure | Held against | Result |
|---|---|---|
| Pair IIP3 | 4·n·UT of a weak-inversion pair with an exponential device | within 3 % |
| Switching | a large LO against 4/π and 4/(3π) | within 2 % and 10 % |
| Gate amplitude | the closed-form capacitive divider behind 100 Ω | within 2 % |
| Conversion gain | (b1/2)·gm/(1 + gm·Rdeg)·RD with the LNA's output and the quad's loss | within 1.5 dB |
| Quad noise across the pair's drains | √(4·S_th)/\|2·y_ss + jωC_wire\| for the balanced quad alone, S_th of one switch | within 10⁻⁶ |
| RD's noise at the IF node | √(4kT/RD)·\|Z_IF\| at 2 MHz | within 3 % (1.7 % low) |
| Cascade noise figure | the noise bench at the pair's drains at tt, ss and ff (`tests/test_mixer.py`, ngspice) | within 1 dB |
| Random feedthrough, worst of 40 | the plan's table (three rows, 15 mV at the pair's gate) | within 3 dB |
| Random feedthrough, median | the same table | missed by 3.1 dB to 3.8 dB, listed |
| DR-7 quad (gm/ID 8, 0.12 mA a switch, 0.4 pF) | the 0.7 dB rejection level | 0.89 dB, rejected |
| DR-7 quad with 0.20 V at its gates | the plan's 1.13 dB | 0.97 dB |
| Resistor and threshold spreads | 40-pair ngspice runs | within 30 % (`tests/test_mismatch.py`) |
| Reference current | ngspice op at tt, ss, ff and hot_low | within 0.25 % |

## Cost

One sizing run makes 32 ngspice runs (4 kit runs, 4 runs of the reference's resistor and 24 sweeps of M1 and M2 for the LNA's IIP3). Most of its time is the Python search over 8 LNA candidates and 12 mixer candidates. The tables take 1320 runs of one (VDS, VSB) point each, which CI makes before its tests. The trade study makes 104 runs in about 160 s on this machine and is not run in CI.

| Step | ngspice runs | Time on two cores (`.ci/run` on a clean clone at 9938283, `taskset -c 0,1`) |
|---|---|---|
| `mouse-tuner tables` | 1320 | 253 s |
| `mouse-tuner size` | 32 | 173 s |
| the whole of `.ci/run` | | 9 min 38 s |

A table sweep of all 55 (VDS, VSB) points in one deck took 205 s for a single length, because every `.noise` analysis solves the whole deck, so the tables are now swept one point per deck.

## Open

- Every prediction here waits for the front end's benches (next issue): conversion gain and LNA gain within 0.5 dB, IIP3 within 1.5 dB, gate amplitude within 5 % and lo_margin within 0.2 dB, the feedthrough at ff over 40 samples, the hot supply current, Rg and the cascade noise figure.
- The VGS stacks at −40 °C are checked on the ff tables only, because the tables hold ss at 85 °C alone. The ss crossing at −40 °C is left to the crossings.
- The resistor mismatch terms are read at the nominal resistor corner at every corner.
- Startup is predicted as the 10 µs ramp plus three time constants of RB·Cb. The reference itself settles before the ramp ends in its own transient at tt, ss, ff and hot_low.
- The cascade noise figure at the pair's drains has no row, and nothing in the search lowers it yet.
- A clean-clone CI run at 632b395 wrote the pair's IIP3 at ss as −14.93 dBm where every run here gave −14.82 dBm, and failed on the difference. The pair's currents were solved to 1 nA then, and the cubic term of the fit is about 46 nA at its largest swing, so the solver's stopping point moved it. They are now solved to 1 fA. Runs here with freshly swept tables, and with the tables' currents moved by one part in 10⁹, give the same file.
