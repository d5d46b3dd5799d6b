# LNA model

The sizer predicts the cascode LNA from gm/ID tables of the kit's lvt devices. M1, M2 and the mirror device are small-signal admittances read from the tables at their operating point, and every other element of the input network is a kit element measured by ngspice at the corner or an ideal part of the board. The whole network, package included, is solved by nodal analysis at each frequency, so the match, the gain, the noise figure and the IIP3 all come from one network.

## Tables

`mouse-tuner tables` sweeps sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt at the three corners of the specification, with the model lines of the combined library exactly as signoff writes them (a test compares them with the run deck of `signoff sim`).

| Axis | Points |
|---|---|
| L | 0.35, 0.5, 0.7 and 1.0 µm |
| VGS | 0 to 1.26 V in 10 mV steps |
| VDS | 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0 and 1.26 V |
| VSB | 0, 0.2, 0.4, 0.6 and 0.8 V |

The pfet's axes are magnitudes. The layout follows pygmid's (upper-case arrays over L, VGS, VDS and VSB), but each table is a numpy `.npz` in `build/tables/` and every extensive quantity is per µm of width. pygmid itself is not used, because its sweep drives Spectre only and its lookup returns NaN outside a table, where ours must refuse.

- The simulated device is 10 µm wide in two fingers of 5 µm, with drain and source diffusion as in a long array of fingers (ad = as = 0.145·W µm², pd = ps = nf·(W/nf + 0.29) µm).
- For each (VDS, VSB) four copies of the device are biased by their own sources, and each copy has AC on one terminal. One AC point at 1 MHz then gives the whole terminal admittance Y = G + jωC. The models are quasi-static, so C holds at any frequency. The operating-point cgg that ngspice prints leaves out the overlap and fringe terms. At VGS 0.55 V it is 24.7 % under the AC value, and a test holds the table's CGG against a separate 100 MHz AC run of a device of another width within 5 %.
- The drain noise density STH is a `.noise` run at 915 MHz with the gate held by a source, so γ = STH/(4kT·gm) at the corner's temperature.
- One ngspice run per device, length and corner (24 runs), each in its own folder with one thread. A failed run, an unparsed line or a missing point leaves no table.

The lookup (`mouse_tuner/lookup.py`) interpolates linearly in L, VDS and VSB and with a local cubic along VGS. It inverts at a gm/ID on the branch above the gm/ID peak, or at a current density. A point outside any axis is refused with its range. gm2 and gm3 are derivatives of a quartic fitted to GM over ±3 points, and agree with fourth-order differences of ID within 0.1 % on the real tables.

The full sweep took 740 s of wall time and 279 MB at most (`/usr/bin/time -v mouse-tuner tables --out build/tables_timed --parallel 6` at commit c812666, whose sweep code is that of 90396c7, on an 8-core machine with a load average near 5 from other ngspice jobs). Each of the 24 runs takes about 3 minutes, most of it in the 55 `.noise` analyses per VGS step. A small slice of the nfet tables at L = 0.35 µm (`mouse-tuner tables --slice`, 1.4 MB for the three corners) is committed in `tests/cases/` for the tests.

At tt, L = 0.35 µm, VDS = 0.6 V and VSB = 0 the nfet gives:

| VGS (V) | ID/W (µA/µm) | gm/ID (S/A) | fT (GHz) | CGG/W (fF/µm) | CGD/W (fF/µm) | γ |
|---|---|---|---|---|---|---|
| 0.4 | 0.040 | 25.5 | 0.09 | 1.74 | 0.25 | 1.23 |
| 0.5 | 0.445 | 22.4 | 0.80 | 1.98 | 0.26 | 1.31 |
| 0.6 | 3.25 | 16.8 | 4.01 | 2.17 | 0.26 | 1.68 |

## Operating point

M1's current at tt is the design value. At the other corners it follows T/R of a res_high_po resistor, as the constant-gm reference will set it. The reference is not built yet, so this scaling stands in for it and the testbench is fed the same current from an ideal source. VGS of M1 comes from the table at its current density. The cascode node is found by bisection so that M2 carries the same current with its gate at `vcas_v`, its source at the cascode node (VSB of M2 is that node's voltage) and its drain at VDD − ID·RL. The mirror device sits at M1's VGS plus the DC drop on RF_DEG, and its current is the reference current that the bench needs.

## Input network

| Element | Between | Value |
|---|---|---|
| Source | 50 Ω EMF at 290 K, its resistor noiseless | |
| Cb | source and Lg | E12, 10 pF to 100 pF, ideal |
| Lg, Ls | off-chip | E24, series resistance ω0·L/Q with Q = 40, ±2 % |
| Lead | board side of RF_IN and of RF_DEG to board ground | 0.1 pF (0.08 pF to 0.12 pF) |
| Bond wire and lead | board to die, each pin | 1.2 nH with 0.2 Ω (1.0 nH to 1.4 nH) |
| Pad | die side of each pin to VSS | 0.05 pF (0.04 pF to 0.06 pF) |
| ESD | each pin: diode_pw2nd_05v5_esd to VSS and diode_pd2nw_05v5_esd to VDD | squares sized for 0.1 pF together at the pin's DC voltage at tt |
| Down-bond | die VSS to board ground | 0.3 nH with 0.05 Ω (0.25 nH to 0.4 nH) |
| Gate wiring | RF_IN to VSS | `cwire_ff` of the design |
| Cex | RF_IN to RF_DEG | MIM, square, sized at tt |
| M1, M2, mirror | | 4×4 terminal admittance from the tables, times the width |
| RL, RB | | res_high_po, resistance and end capacitance measured at the corner |
| Mixer input | `lna_out` to VSS | `cmix_ff` of the design (40 fF), ideal |
| Cascode gate | `vcas` to VSS | the 2 pF decoupling MIM, square, sized at tt |

The kit elements are measured by one ngspice run per corner (`templates/lna_elements.sp.j2`): two lengths of each resistor, two MIM squares and the ESD pair of two sizes at 19 DC voltages. Their values are then interpolated in length, size and voltage.

Because M1's whole admittance is in the network, the gate-to-ground admittance of DR-6 (Cgd times the cascode node's gain, Cgb) is there without a separate term, and so is the transformation of the real part by the shunt at RF_IN (DR-15). In a test the solved Ls rises by more than 10 % when the package is added.

### Solving the match

For each Cex from 0 to 1.2 pF in 0.05 pF steps, Ls is found for a real part of 50 Ω at 915 MHz and Lg for no reactance. The real part rises with Ls and falls again once Ls resonates with the gate side, so the lower crossing is taken from a scan. Lg and Ls are then rounded to both E24 neighbours, Cb is solved from the reactance and rounded to E12, and Cex is solved again for the least worst-band S11. Every candidate is evaluated at tt, ss and ff with the nominal package and the two stacked cases:

| Case | Package | Lg | Ls |
|---|---|---|---|
| stack_high (upper band edge) | 1.4 nH, 0.12 pF, 0.06 pF, 0.4 nH | +2 % | −2 % |
| stack_low (lower band edge) | 1.0 nH, 0.08 pF, 0.04 pF, 0.25 nH | −2 % | +2 % |

The chosen network holds both S11 rows at every corner with 1 dB to spare and has the best noise figure at ss among those that also hold both stacks. Where no candidate holds the stacks, the corner rows win and the stacked case is reported with its figure. The difference in noise figure at ss from the best candidate that holds only the corner rows is reported as the cost of the lower-Q match. A network that no candidate can give stops the model with a message that names what was missed (a 17 µm M1 behind the package never shows 50 Ω, for example).

## Gain, noise figure and IIP3

- The gain is the voltage between `lna_out` and die VSS over the available amplitude EMF/2. The pole at `lna_out` is RL against the node's capacitance (M2's drain, RL's body and the mixer input).
- The noise figure is 10·log10(1 + Nadded/(|H|²·4kT0·Rs)) with T0 = 290 K. Nadded sums every noise current of the network through its transfer to the output: the drain noise of M1, M2 and the mirror device from STH, and the thermal noise of RLg, RLs, both bond wires, the down-bond, RL and RB, all at the corner's temperature.
- M1's gate resistance is Rg = R□·Wf/(12·L·nf) + Rcon/(2·nf) with R□ = 48.2 Ω and Rcon = 152 Ω, which is 2.78 Ω for 48 fingers of 5 µm at 0.35 µm. It is placed between RF_IN, where Cex joins, and M1's gate, and the noise figure is reported with and without it. The weight (Cgs/Ct)² is printed beside it.
- IIP3 is a Volterra series to third order (`mouse_tuner/network.py`). The nonlinear elements are M1 and the cascode M2, each with its drain current and its intrinsic gate, drain and bulk charges expanded to third order in vgs, vds and vsb. The second-order products at 2·f and at the 1 MHz difference are fed back through the network and mix again with the fundamentals. The mirror and the passives are linear. The figure is IIP3 = P + (Pfund − PIM3)/2 at −35 dBm per tone on each side, and the worse side is reported.

The expansions can't come from the tables, whose VDS and VSB steps are too coarse for cross terms and whose VSB stops at 0 where M1's source swings both ways. Each device is therefore swept by ngspice about its bias (±40 mV in vgs and vsb in 10 mV steps, ±60 mV in vds in 20 mV steps, `templates/fet_expansion.sp.j2`) and fitted with a polynomial of degree 5 in the three voltages. Degrees 5 and 6 gave the same IIP3 within 0.1 dB, while degree 4 was 2 dB off. The linear terms of the same fits move M1's gate and the cascode node to the point where both devices carry M1's current (1.7 mV at the cascode node at tt), and the devices are swept again there.

At this point M2's third-order products largely cancel M1's, so the LNA's IIP3 is what is left of two terms of about the same size and opposite phase. A few per cent in M2's gm then moves it by dB, and the tables interpolate M2 linearly across VSB (its source sits near 0.28 V, between the 0.2 V and 0.4 V points). The IIP3 network therefore takes the conductances of M1 and M2 from the sweeps too. Their capacitances stay those of the tables, which hold the overlap terms that the intrinsic charges leave out. The match, the gain and the noise figure use the tables alone, as the sizer will.

A test holds the nodal solver against the textbook Zin = jω(Lg + Ls) + 1/(jωCgs) + gm·Ls/Cgs ("LNAs and Mixers", section 5.3), the noise machinery against a series resistor at 290 K and at 85 °C, and the Volterra routine against the closed form of a resistively degenerated device for both signs of gm2 and gm3 and against a cubic charge on a stiff node. The fit reads back a known polynomial, and at each corner the swept curvature of M1's current agrees with the tables' within 3 % (second order) and 5 % (third order).

## Predictions

The figures below come from `.venv/bin/mouse-tuner lna --check` at commit 2c29fa1 with the full tables. The design point is the `[lna]` table of `design/frontend.toml`: M1 and M2 of 48 fingers of 5 µm at 0.35 µm, M1 at 0.48 mA at tt, a mirror of 2 fingers (N = 24), M2's gate at 0.9 V, RL of 400 Ω and RB of 30 kΩ (res_high_po), and the 40 fF mixer stand-in. These sizes are placeholders until the sizer chooses them.

The solved network is Lg = 36 nH, Ls = 5.1 nH, Cb = 82 pF and no Cex. RL is 5.775 µm long at 5.73 µm wide, RB 29.185 µm at 0.35 µm, and the ESD squares are 6.215 µm (RF_IN) and 5.82 µm (RF_DEG). The best-noise network also holds both stacks, so the lower-Q match costs nothing here.

| Figure | tt | ss | ff |
|---|---|---|---|
| M1 current (mA) | 0.480 | 0.491 | 0.446 |
| gm/ID of M1 (S/A) | 18.6 | 16.3 | 22.0 |
| fT of M1 (GHz) | 2.76 | 2.52 | 2.94 |
| RL (Ω) | 399.9 | 466.6 | 334.5 |
| S11 at 915 MHz, nominal (dB) | −44.4 | −25.3 | −28.8 |
| S11 over the band, nominal (dB) | −24.5 | −20.1 | −22.5 |
| S11 over the band, stack_high (dB) | −14.8 | −13.1 | −15.9 |
| S11 over the band, stack_low (dB) | −15.1 | −16.0 | −14.6 |
| Gain (dB) | 22.71 | 23.09 | 21.83 |
| Pole at `lna_out` (MHz) | 2374 | 1938 | 2981 |
| Noise figure without Rg (dB) | 2.23 | 2.80 | 1.69 |
| Noise figure with Rg (dB) | 2.34 | 2.91 | 1.78 |
| IIP3, worse side (dBm) | −3.74 | −1.92 | −7.87 |

The noise figure at ss is 2.91 dB with Rg against the 3.5 dB row, before the reference's noise and extraction.

## Against the testbench

`mouse-tuner lna --check` renders the LNA-only testbench (`templates/lna_bench.sp.j2`, with the package from `templates/package.sp.j2`) from the model's values and runs its match, noise and two-tone analyses at tt, the noise run again with an explicit resistor Rg between RF_IN and M1's gate, the match at ss in the stacked case whose band S11 is worse, and the two-tone run at ss and ff. Same run, commit 2c29fa1:

| Figure | Corner | Model | Bench | Allowed | Result |
|---|---|---|---|---|---|
| S11 at 902 MHz (dB) | tt | −24.57 | −24.27 | 1 | held |
| S11 at 915 MHz (dB) | tt | −44.44 | −43.48 | 1 | held |
| S11 at 928 MHz (dB) | tt | −24.47 | −24.72 | 1 | held |
| Zin at 902 MHz (Ω) | tt | 49.36 − j5.85 | 49.30 − j6.05 | 2 each | held |
| Zin at 915 MHz (Ω) | tt | 49.41 + j0.08 | 49.34 − j0.10 | 2 each | held |
| Zin at 928 MHz (Ω) | tt | 49.46 + j5.93 | 49.39 + j5.75 | 2 each | held |
| S11 over the band (dB) | tt | −24.47 | −24.27 | 1 | held |
| Gain (dB) | tt | 22.71 | 22.69 | 0.5 | held |
| Noise figure (dB) | tt | 2.228 | 2.245 | 0.3 | held |
| IIP3, 914 MHz side (dBm) | tt | −3.49 | −2.84 | 1.5 | held |
| IIP3, 917 MHz side (dBm) | tt | −3.74 | −3.10 | 1.5 | held |
| IIP3, worse side (dBm) | ss | −1.92 | +1.85 | 1.5 | missed |
| IIP3, worse side (dBm) | ff | −7.87 | −8.11 | 1.5 | held |
| M1 current (mA) | tt | 0.480 | 0.479 | 5 % | held |
| Rg term (dB) | tt | 0.111 | 0.111 | 0.028 | held |
| S11 at 915 MHz, stack_high (dB) | ss | −15.56 | −15.76 | 1 | held |
| S11 over the band, stack_high (dB) | ss | −13.11 | −13.25 | 1 | held |

The testbench's two-tone deck sets reltol to 1e-6, because at the default of 1e-3 the IM3 products, about 55 dB under the tones, moved by up to 1 dB with the step. At 1e-6 neither side moved more than 0.01 dB when the step was cut from 10 ps to 2.5 ps.

### The Rg term

The model and the explicit-resistor run agree to the third decimal, 0.111 dB for 2.78 Ω with no Cex. The hand figure of the plan, (Cgs/Ct)² times 10·log10(1 + Rg/50 Ω), gives 0.235 dB here, twice as much. The plan's per-ohm cost assumes that the gate branch sees the 50 Ω source directly. With the package the device branch's real part is larger than 50 Ω before the shunt at RF_IN transforms it down, so each ohm in that branch costs less. The model's network figure is the one carried into the noise figure.

### IIP3 at a second point

The terms of the IIP3 model were chosen after seeing the bench at tt, ss and ff at the point above and at two nearby points (M1 at 0.4 mA, RL of 300 Ω), so those comparisons are not independent of the choice. A second point that played no part in it (M1 of 40 fingers at 0.55 mA and RL of 500 Ω, the rest as above) was run once with the same command and commit (`--design` on a copy of the design file with those three values):

| Corner | Model (dBm) | Bench (dBm) | Result |
|---|---|---|---|
| tt | −6.94 | −7.95 | held |
| ss | −8.74 | −10.91 | missed by 2.2 dB |
| ff | −5.76 | −3.88 | missed by 1.9 dB |

At that point the LNA's IIP3 falls from ff to ss while at the first point it rises, and the model follows the sense but not the size of the swing. We take the model as good to about 2 dB away from tt. The first version of the model, with M1's current and gate charge in vgs alone, was 5.5 dB pessimistic at tt. With M1's bulk tied to its source in both model and bench it agreed within 0.75 dB, but the full model shows that this was a coincidence of phase, not the missing term.

### Listed misses

- IIP3 at ss at the first point (3.8 dB), and at ss and ff at the second point (2.2 dB and 1.9 dB). Since M2's gate sits on its decoupling MIM, the second point on the slice tables gives −8.09 dBm against −10.15 dBm at ss (2.06 dB) and −3.82 dBm against −2.06 dBm at ff (1.77 dB), both listed in `tests/test_lna_check.py` against the 1.5 dB allowed. The bench at ss moved by 2.2 dB between −45 dBm and −35 dBm tones in a run made during the investigation (before commit 2c29fa1, not repeated at it), so part of that miss is the bench leaving the third-order regime that the model computes.
- The 915 MHz S11 in a null. On the slice of the tables that the tests use, the match puts 915 MHz at −48.6 dB against −41.0 dB on the bench (|S11| of 0.004 against 0.009), so that one dB comparison misses while Zin agrees within 0.4 Ω. With the full tables it holds at −44.4 dB against −43.5 dB.

## Against the schematic

The match bench (`benches/match.sp`) runs the generated schematic, which has none of the 20 fF of gate wiring (`cwire_ff`) that the sizer matches the point with. The wiring belongs to the layout, so the prediction rows keep it. For the schematic the sizer also writes the same network without the wiring (`lna.schematic_match`) into `[detail.tt]`, `[detail.ss]` and `[detail.ff]`:

| Key | Meaning |
|---|---|
| `s11_915_schematic_db` | S11 at 915 MHz without the gate wiring |
| `s11_band_schematic_db` | worst S11 from 902 MHz to 928 MHz without the gate wiring |
| `zin_902_schematic_re_ohm`, `zin_902_schematic_im_ohm` | Zin at 902 MHz without the gate wiring, at the source side of Cb |
| `zin_915_schematic_re_ohm`, `zin_915_schematic_im_ohm` | the same at 915 MHz |
| `zin_928_schematic_re_ohm`, `zin_928_schematic_im_ohm` | the same at 928 MHz |

We took the sizer's Zin at 915 MHz apart against `doc/touchstone/frontend_{tt,ss,ff}.s1p` at the point of commit 53c4142 (Lg 43 nH, Ls 4.7 nH, Cb 10 pF, M1 at 0.46 mA). Each step changes one thing in the model, in this order, and the simulated M1 current and `vcas` come from an operating point of the match bench (`op` in the bench's deck). The differences are the step's change of the model's Zin, and of its band S11.

| Step | tt | ss | ff |
|---|---|---|---|
| before: `vcas` at AC ground, with wiring, simulated less predicted | +4.09 − j5.06 Ω, +3.11 dB | +3.76 − j5.48 Ω, −2.69 dB | +3.70 − j4.00 Ω, +3.30 dB |
| `vcas` held by its 2 pF MIM | +1.52 + j2.25 Ω, +1.74 dB | +1.42 + j1.68 Ω, +0.31 dB | +1.59 + j3.02 Ω, −0.03 dB |
| no gate wiring | +2.50 − j6.23 Ω, +0.54 dB | +2.17 − j6.15 Ω, −3.80 dB | +2.96 − j6.24 Ω, +3.19 dB |
| M1 at the simulated current (+0.5 %, +1.8 %, −3.2 %) | +0.11 Ω, 0.00 dB | +0.34 + j0.10 Ω, −0.26 dB | −0.88 + j0.13 Ω, −0.29 dB |
| `vcas` at its simulated DC (0.929 V, 0.918 V, 0.922 V for 0.9 V) | +0.05 − j1.19 Ω, +0.90 dB | −0.04 − j1.03 Ω, +0.93 dB | +0.10 − j0.79 Ω, +0.38 dB |
| left, simulated less model | −0.10 + j0.10 Ω, −0.07 dB | −0.13 − j0.08 Ω, +0.13 dB | −0.08 − j0.12 Ω, +0.04 dB |

The M1 current and the DC of `vcas` belong to the bias network. The cascode replica is one finger of 1.305 µm, and in the bench it carries 3.10 µA at a VGS of 0.642 V, so `vcas` sat 29 mV above the sizer's 0.9 V at tt. The replicas are now sized for the current of their copies (doc/sizing.md), and at commit f88f4d5 the bench puts `vcas` at 0.900 V at tt. Runs of the front end with `vcas` or the reference's pfet drain held at AC ground by a 1 F capacitor, and with the mixer's coupling capacitor replaced by `cmix_ff` (study decks, not kept), put the mixer's load and the pfet at 0.05 Ω or less, and `vcas` at 2.75 Ω (tt), 2.22 Ω (ss) and 3.43 Ω (ff), as the MIM step above gives.

The MIM on `vcas` also lowers the LNA's gain by 0.28 dB and raises its noise figure by 0.06 dB at every corner. At tt the gain at `lna_out` without Rg is now 21.16 dB against 20.92 dB on the noise bench (21.45 dB before). The LNA-only testbench feeds `vcas` through 10 MΩ and holds it with the same MIM, so that it stays the model's network.

With the MIM the predicted conversion gain at ss fell to 14.90 dB at the point of 53c4142 against the 15 dB row, while the schematic gave 17.13 dB there. The conversion gain model has since been mended (doc/frontend_schematic.md), and the sizer's own point of f88f4d5 predicts 17.00 dB at ss against 17.04 dB on the bench.

## What the model leaves out

- Induced gate noise and its correlation with the drain noise. The noise figure agreed within 0.02 dB at tt all the same.
- The noise and the current of the reference, which is not built. An ideal current source feeds the mirror in the bench.
- Extraction. Wiring capacitance at the gate is the design's `cwire_ff`, and no wiring resistance is modelled but Rg.
- The replica diode and the pfet copy on `vcas`. Only the decoupling MIM holds M2's gate, because the diode's 0.1 mS is small against the MIM's 11 mS at 915 MHz.
- RB·Cb at power-up (DR-9). With Cb = 82 pF and RB = 30 kΩ it is 2.5 µs, and Cb is not yet chosen against the startup row.
