# Crossings of the front end schematic

The specification judges the front end at three corners. The ranges that the plan allows
(process, supply, temperature, passives, the two off-chip inductors and the package) cross in
other places too, and a row can miss there while it passes at all three corners. `mouse-tuner
crossings` (`mouse_tuner/crossings.py`) runs every bench (match, noise, convert, twotone,
switching and startup) once at each crossing below, holds every figure against every limit of
`signoff/frontend.limits.toml`, and writes `build/crossings/report.txt`, `table.md` and
`results.json`. Each bench runs in its own folder with one ngspice thread, several at a time
(`--parallel`, all the cores by default). The decks are the benches' own, written by
`mouse_tuner.frontend_bench` with the crossing's package and inductor scale, and the model lines
are signoff's for the crossing's process, temperature, supply and passives.

CI does not run the study; `mouse-tuner crossings` takes about 55 s on 8 cores and 2.5 min on 4. Its code is tested in CI
(`tests/test_crossings.py`): a figure just past each limit on both sides, the worst crossing
picked from unequal values in both orders, a missing, empty or garbled bench output, limits and
pending files that can't be read, and the startup figure of a 1 ms ramp on synthetic waveforms.

## The crossings

| Crossing | Process | Supply (V) | Temperature (°C) | R and C | Package, Lg, Ls | Why |
|---|---|---|---|---|---|---|
| cold_ss | ss | 1.14 | −40 | high | nominal | headroom of the stacks, gain (DR-24) |
| hot_ff | ff | 1.14 | 85 | low | nominal | supply current, feedthrough |
| hot_low | ss | 1.26 | 85 | low | nominal | constant-gm current, which follows T/R (DR-2) |
| ff_high | ff | 1.26 | −40 | high | nominal | gain and IIP3 with high loads |
| lg_high, lg_low | tt | 1.2 | 27 | nominal | Lg ±2 % | the match |
| ls_high, ls_low | tt | 1.2 | 27 | nominal | Ls ±2 % | the match |
| package_short, package_long | tt | 1.2 | 27 | nominal | each end of every package range | the match |
| stack_high | ss | 1.14 | 85 | high | long package, Lg +2 %, Ls −2 % | the stacked match case of "Package and pads" (DR-13, DR-22) |
| stack_low | ff | 1.26 | −40 | low | short package, Lg −2 %, Ls +2 % | the other stacked match case |
| slow_ramp_tt, _ss, _ff, _hot_low | the corner's | 0 to the corner's over 1 ms | the corner's | the corner's | nominal | start-up with a 1 ms supply ramp (DR-25) |

ff at 85 °C and 1.26 V is not among the crossings, and there the supply current is over 1 mA.

The ±2 % is the plan's tolerance of Lg and Ls, and the package ranges are those of "Package and
pads" in the plan. The corners tt, ss and ff run beside the crossings for reference; signoff
judges them. The slow-ramp crossings run the startup bench alone, for the 1 ms ramp and 60 µs
after it, and the settling time is counted from the end of the ramp with the bench's own rule:
within 5 % of the final current, the mean over the last 5 µs, and the run length when that
final current is under half the least predicted supply current.

The crossings run without mismatch. The lo_feedthrough row is the worst of 40 mismatch samples
at each corner in signoff, so the crossings hold the nominal figure, which is the systematic
part only. The worst crossing for it, hot_ff, was run over 40 samples by signoff (below).

## Every crossing against every row

`mouse-tuner crossings --parallel 6` at commit f88f4d5, the sizer's own point with no override
(the study printed f88f4d5 with uncommitted changes, which were documents only). Each cell is the
figure with its margin to the limit in brackets; a positive margin meets the row.

| Crossing | s11_915 (dB) | s11_band (dB) | conversion_gain (dB) | if_droop (dB) | supply_current (mA) | lo_feedthrough (dBc) | noise_figure (dB) | iip3 (dBm) | lo_margin (dB) | startup (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | −27.59 (17.59) | −19.23 (9.23) | 17.04 (2.04) | −1.51 (1.49) | 0.69 (0.31) | −66.15 (26.15) | 2.50 (1.00) | −17.95 (2.05) | 0.28 (0.72) | 9.46 (10.54) |
| ss | −27.76 (17.76) | −20.46 (10.46) | 17.04 (2.04) | −2.21 (0.79) | 0.67 (0.33) | −67.80 (27.80) | 3.13 (0.37) | −17.79 (2.21) | 0.34 (0.66) | 9.44 (10.56) |
| ff | −20.46 (10.46) | −17.09 (7.09) | 16.52 (1.52) | −0.97 (2.03) | 0.70 (0.30) | −64.03 (24.03) | 1.87 (1.63) | −18.12 (1.88) | 0.21 (0.79) | 9.53 (10.47) |
| cold_ss | −24.07 (14.07) | −19.54 (9.54) | 15.06 (0.06) | −2.05 (0.95) | 0.42 (0.58) | −71.21 (31.21) | 2.41 (1.09) | −18.24 (1.76) | 0.30 (0.70) | 9.72 (10.28) |
| hot_ff | −20.30 (10.30) | −16.62 (6.62) | 17.20 (2.20) | −1.05 (1.95) | 0.96 (0.04) | −62.42 (22.42) | 2.72 (0.78) | −16.99 (3.01) | 0.28 (0.72) | 9.34 (10.66) |
| hot_low | −26.38 (16.38) | −20.17 (10.17) | 16.49 (1.49) | −1.05 (1.95) | 0.94 (0.06) | −63.38 (23.38) | 2.83 (0.67) | −16.92 (3.08) | 0.33 (0.67) | 9.34 (10.66) |
| ff_high | −25.60 (15.60) | −18.23 (8.23) | 17.77 (2.77) | −2.06 (0.94) | 0.53 (0.47) | −69.62 (29.62) | 2.00 (1.50) | −18.91 (1.09) | 0.26 (0.74) | 9.59 (10.41) |
| lg_high | −33.66 (23.66) | −21.72 (11.72) | 17.04 (2.04) | −1.53 (1.47) | 0.69 (0.31) | −66.17 (26.17) | 2.50 (1.00) | −17.92 (2.08) | 0.28 (0.72) | 9.46 (10.54) |
| lg_low | −21.11 (11.11) | −16.16 (6.16) | 17.03 (2.03) | −1.49 (1.51) | 0.69 (0.31) | −66.14 (26.14) | 2.51 (0.99) | −17.96 (2.04) | 0.28 (0.72) | 9.46 (10.54) |
| ls_high | −26.82 (16.82) | −19.08 (9.08) | 16.99 (1.99) | −1.51 (1.49) | 0.69 (0.31) | −66.18 (26.18) | 2.51 (0.99) | −17.91 (2.09) | 0.28 (0.72) | 9.46 (10.54) |
| ls_low | −28.31 (18.31) | −19.36 (9.36) | 17.10 (2.10) | −1.51 (1.49) | 0.69 (0.31) | −66.12 (26.12) | 2.49 (1.01) | −17.99 (2.01) | 0.28 (0.72) | 9.46 (10.54) |
| package_short | −17.08 (7.08) | −13.77 (3.77) | 17.12 (2.12) | −1.48 (1.52) | 0.69 (0.31) | −66.07 (26.07) | 2.51 (0.99) | −17.99 (2.01) | 0.28 (0.72) | 9.46 (10.54) |
| package_long | −24.95 (14.95) | −18.05 (8.05) | 16.90 (1.90) | −1.55 (1.45) | 0.69 (0.31) | −66.27 (26.27) | 2.53 (0.97) | −17.87 (2.13) | 0.28 (0.72) | 9.46 (10.54) |
| stack_high | −16.15 (6.15) | −13.08 (3.08) | 16.84 (1.84) | −2.27 (0.73) | 0.67 (0.33) | −67.91 (27.91) | 3.21 (0.29) | −17.63 (2.37) | 0.34 (0.66) | 9.44 (10.56) |
| stack_low | −13.54 (3.54) | −11.61 (1.61) | 16.48 (1.48) | −0.92 (2.08) | 0.70 (0.30) | −64.03 (24.03) | 1.90 (1.60) | −18.09 (1.91) | 0.21 (0.79) | 9.53 (10.47) |
| slow_ramp_tt |  |  |  |  |  |  |  |  |  | 0.00 (20.00) |
| slow_ramp_tt_startup_removed |  |  |  |  |  |  |  |  |  | 60.00 (−40.00) **miss** |
| slow_ramp_ss |  |  |  |  |  |  |  |  |  | 0.00 (20.00) |
| slow_ramp_ss_startup_removed |  |  |  |  |  |  |  |  |  | 0.00 (20.00) |
| slow_ramp_ff |  |  |  |  |  |  |  |  |  | 0.00 (20.00) |
| slow_ramp_ff_startup_removed |  |  |  |  |  |  |  |  |  | 60.00 (−40.00) **miss** |
| slow_ramp_hot_low |  |  |  |  |  |  |  |  |  | 0.00 (20.00) |
| slow_ramp_hot_low_startup_removed |  |  |  |  |  |  |  |  |  | 0.00 (20.00) |

lo_feedthrough here is the nominal figure (no mismatch). The rows whose name ends in
_startup_removed are the planted fault, run in a copy; a miss there is the fault caught. The
slow-ramp rows run the startup bench only.

Every crossing meets every row. The worst crossing of each row:

| Row | Limit | Worst crossing | Figure | Margin |
|---|---|---|---|---|
| s11_915 (dB) | ≤ −10 | stack_low | −13.54 | 3.54 |
| s11_band (dB) | ≤ −10 | stack_low | −11.61 | 1.61 |
| conversion_gain (dB) | ≥ 15 | cold_ss | 15.06 | 0.06 |
| if_droop (dB) | ≥ −3 | stack_high | −2.27 | 0.73 |
| supply_current (mA) | ≤ 1.0 | hot_ff | 0.965 | 0.035 |
| lo_feedthrough (dBc) | ≤ −40 | hot_ff | −62.42 | 22.42 |
| noise_figure (dB) | ≤ 3.5 | stack_high | 3.21 | 0.29 |
| iip3 (dBm) | ≥ −20 | ff_high | −18.91 | 1.09 |
| lo_margin (dB) | ≤ 1.0 | stack_high | 0.34 | 0.66 |
| startup (us) | ≤ 20 | cold_ss | 9.72 | 10.28 |

The sizer's IIP3 with the pair's input and its modelled bias currents moved the point to RL
300 Ω, M1 at 0.47 mA, the tail at 0.16 mA and RD 1730 Ω, and the overrides of the mend below were
taken out. Against the mended point of a041d66 (next section), IIP3 at ff_high gained 0.66 dB,
while the supply current at hot_ff lost 0.014 mA of margin and the conversion gain at cold_ss
0.11 dB. Both are thin, and the sizer models neither crossing: the tables hold ff at −40 °C and
ss at 85 °C only.

Beside the sizer's `[prediction.CROSSING]` tables, the same run gives the supply current at
hot_low 0.944 mA against 0.934 mA predicted (+0.010 mA, where the point of a041d66 was 0.055 mA
over its prediction), and the noise figure within 0.07 dB of the prediction at every crossing the
sizer models (3.21 dB against 3.23 dB at stack_high). The S11 figures of those tables hold the
sizer's 20 fF of gate wiring, which the schematic does not have, so they differ from the
schematic by 1 dB to 12.6 dB and are not a check of the match model (doc/frontend_schematic.md
holds Zin without the wiring instead).

`signoff sim signoff/frontend.toml convert --corner ff --at temp=85 --at vdd=1.14 --schematic --out
build/crossings/mismatch_hot_ff -j 6` at commit f88f4d5 gives a worst feedthrough of 40 samples of
−44.15 dBc (sample 26, margin 4.15 dB) and a nominal supply current of 0.9647 mA, equal to the
crossing's own run. Over the 40 samples the supply current spreads from 0.835 mA to 1.083 mA
(sigma 0.063 mA), and 9 of the 40 draw more than 1.0 mA (5 of 40 at the point of a041d66). The
specification judges the supply current without mismatch, so this is no miss of the row, and it
stays named under Still open.

## At the mended point of a041d66

`mouse-tuner crossings --parallel 4` at commit 930f0bb (the design of commit a041d66). Each cell is
the figure with its margin to the limit in brackets; a positive margin meets the row.

| Crossing | s11_915 (dB) | s11_band (dB) | conversion_gain (dB) | if_droop (dB) | supply_current (mA) | lo_feedthrough (dBc) | noise_figure (dB) | iip3 (dBm) | lo_margin (dB) | startup (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | −26.42 (16.42) | −18.78 (8.78) | 17.23 (2.23) | −1.71 (1.29) | 0.68 (0.32) | −66.13 (26.13) | 2.43 (1.07) | −18.54 (1.46) | 0.27 (0.73) | 9.47 (10.53) |
| ss | −27.38 (17.38) | −19.89 (9.89) | 17.13 (2.13) | −2.48 (0.52) | 0.66 (0.34) | −68.37 (28.37) | 3.04 (0.46) | −18.27 (1.73) | 0.34 (0.66) | 9.46 (10.54) |
| ff | −20.11 (10.11) | −16.81 (6.81) | 16.76 (1.76) | −1.10 (1.90) | 0.69 (0.31) | −63.89 (23.89) | 1.81 (1.69) | −18.78 (1.22) | 0.21 (0.79) | 9.53 (10.47) |
| cold_ss | −24.23 (14.23) | −20.22 (10.22) | 15.17 (0.17) | −2.30 (0.70) | 0.42 (0.58) | −68.91 (28.91) | 2.32 (1.18) | −18.81 (1.19) | 0.30 (0.70) | 9.73 (10.27) |
| hot_ff | −19.96 (9.96) | −16.38 (6.38) | 17.43 (2.43) | −1.20 (1.80) | 0.95 (0.05) | −62.28 (22.28) | 2.65 (0.85) | −17.90 (2.10) | 0.30 (0.70) | 9.36 (10.64) |
| hot_low | −25.50 (15.50) | −19.60 (9.60) | 16.72 (1.72) | −1.18 (1.82) | 0.93 (0.07) | −62.86 (22.86) | 2.75 (0.75) | −17.60 (2.40) | 0.33 (0.67) | 9.35 (10.65) |
| ff_high | −24.76 (14.76) | −17.88 (7.88) | 17.89 (2.89) | −2.33 (0.67) | 0.52 (0.48) | −71.75 (31.75) | 1.94 (1.56) | −19.57 (0.43) | 0.25 (0.75) | 9.59 (10.41) |
| lg_high | −33.87 (23.87) | −22.30 (12.30) | 17.22 (2.22) | −1.73 (1.27) | 0.68 (0.32) | −66.15 (26.15) | 2.43 (1.07) | −18.52 (1.48) | 0.27 (0.73) | 9.47 (10.53) |
| lg_low | −20.55 (10.55) | −15.86 (5.86) | 17.21 (2.21) | −1.69 (1.31) | 0.68 (0.32) | −66.12 (26.12) | 2.43 (1.07) | −18.56 (1.44) | 0.27 (0.73) | 9.47 (10.53) |
| ls_high | −25.77 (15.77) | −18.64 (8.64) | 17.17 (2.17) | −1.71 (1.29) | 0.68 (0.32) | −66.16 (26.16) | 2.43 (1.07) | −18.50 (1.50) | 0.27 (0.73) | 9.47 (10.53) |
| ls_low | −27.04 (17.04) | −18.91 (8.91) | 17.28 (2.28) | −1.71 (1.29) | 0.68 (0.32) | −66.09 (26.09) | 2.42 (1.08) | −18.59 (1.41) | 0.27 (0.73) | 9.47 (10.53) |
| package_short | −16.72 (6.72) | −13.53 (3.53) | 17.30 (2.30) | −1.67 (1.33) | 0.68 (0.32) | −66.04 (26.04) | 2.44 (1.06) | −18.60 (1.40) | 0.27 (0.73) | 9.47 (10.53) |
| package_long | −25.90 (15.90) | −18.46 (8.46) | 17.09 (2.09) | −1.75 (1.25) | 0.68 (0.32) | −66.27 (26.27) | 2.46 (1.04) | −18.46 (1.54) | 0.27 (0.73) | 9.47 (10.53) |
| stack_high | −16.54 (6.54) | −13.35 (3.35) | 16.94 (1.94) | −2.54 (0.46) | 0.66 (0.34) | −68.52 (28.52) | 3.12 (0.38) | −18.13 (1.87) | 0.34 (0.66) | 9.46 (10.54) |
| stack_low | −13.35 (3.35) | −11.46 (1.46) | 16.71 (1.71) | −1.05 (1.95) | 0.69 (0.31) | −63.89 (23.89) | 1.84 (1.66) | −18.76 (1.24) | 0.21 (0.79) | 9.53 (10.47) |
| slow_ramp_tt |  |  |  |  |  |  |  |  |  | 0.00 (20.00) |
| slow_ramp_tt_startup_removed |  |  |  |  |  |  |  |  |  | 60.00 (−40.00) **miss** |
| slow_ramp_ss |  |  |  |  |  |  |  |  |  | 0.00 (20.00) |
| slow_ramp_ss_startup_removed |  |  |  |  |  |  |  |  |  | 0.00 (20.00) |
| slow_ramp_ff |  |  |  |  |  |  |  |  |  | 0.00 (20.00) |
| slow_ramp_ff_startup_removed |  |  |  |  |  |  |  |  |  | 60.00 (−40.00) **miss** |
| slow_ramp_hot_low |  |  |  |  |  |  |  |  |  | 0.00 (20.00) |
| slow_ramp_hot_low_startup_removed |  |  |  |  |  |  |  |  |  | 0.00 (20.00) |

lo_feedthrough here is the nominal figure (no mismatch). The rows whose name ends in
_startup_removed are the planted fault, run in a copy; a miss there is the fault caught. The
slow-ramp rows run the startup bench only.

Every crossing meets every row. The worst crossing of each row:

| Row | Limit | Worst crossing | Figure | Margin |
|---|---|---|---|---|
| s11_915 (dB) | ≤ −10 | stack_low | −13.35 | 3.35 |
| s11_band (dB) | ≤ −10 | stack_low | −11.46 | 1.46 |
| conversion_gain (dB) | ≥ 15 | cold_ss | 15.17 | 0.17 |
| if_droop (dB) | ≥ −3 | stack_high | −2.54 | 0.46 |
| supply_current (mA) | ≤ 1.0 | hot_ff | 0.951 | 0.049 |
| lo_feedthrough (dBc) | ≤ −40 | hot_ff | −62.28 | 22.28 |
| noise_figure (dB) | ≤ 3.5 | stack_high | 3.12 | 0.38 |
| iip3 (dBm) | ≥ −20 | ff_high | −19.57 | 0.43 |
| lo_margin (dB) | ≤ 1.0 | stack_high | 0.34 | 0.66 |
| startup (us) | ≤ 20 | cold_ss | 9.73 | 10.27 |

### LO feedthrough over mismatch at hot_ff

`signoff sim signoff/frontend.toml convert --corner ff --at temp=85 --at vdd=1.14 --schematic --out
build/crossings/mismatch_hot_ff -j 4` at commit a041d66, with CI's configuration unchanged,
gives a worst of 40 samples of −46.13 dBc (sample 11, margin 5.87 dB), against −62.28 dBc
nominal. Its nominal figures (gain 17.428 dB, feedthrough −62.282 dBc, supply 0.9513 mA) equal
those of the crossing's own convert run to the last digit printed, so the study's decks and
model lines agree with signoff's at this crossing. Over the same 40 samples the supply current
spreads from 0.833 mA to 1.078 mA (sigma 0.057 mA), because the bias copies carry the mismatch
of the reference's devices. The specification judges the supply current without mismatch, so
this is no miss of the row, but 5 of the 40 samples draw more than 1.0 mA (read from each
sample's post.log). It is named as open below.

## Mends

The first run, `mouse-tuner crossings` at commit 891de8b with M1 at 0.5 mA, the mixer's tail at
0.16 mA and RD of 1480 Ω, missed two rows:

| Row | Crossing | Figure | Limit |
|---|---|---|---|
| supply_current | hot_ff | 1.040 mA | ≤ 1.0 mA |
| supply_current | hot_low | 1.018 mA | ≤ 1.0 mA |
| iip3 | ff_high | −20.03 dBm | ≥ −20 dBm |

The rest of that run met its rows, the least margins being conversion_gain 15.26 dB at cold_ss
(0.26), if_droop −2.28 dB at stack_high (0.72), noise_figure 2.96 dB at stack_high (0.54) and
s11_band −11.18 dB at stack_low (1.18).

The mend was three overrides in `design/overrides.toml`, each with that run, taken out at commit 6039a28 when the sizer's own point replaced them: M1's current 0.46 mA,
the tail 0.15 mA and RD 1600 Ω. Less current in M1 and in the tail lowers the supply current, and
IIP3 at ff_high rose by 0.46 dB with it, as it follows the LNA's gain into the pair
(doc/frontend_schematic.md); the larger RD kept the conversion gain above 15 dB at cold_ss. The sizer's own choice was kept everywhere else, and the sizer wrote the point
again with the overrides (`make size`), so every prediction in design/frontend.toml at a041d66
was the mended point's.

The mend costs no row at the three corners, in that every row is still met at tt, ss and ff, in the
study above and in `signoff run signoff/frontend.toml` at commit a041d66 (doc/frontend_schematic.md).
What it moved at the corners:

| Row | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| s11_915 (dB) | −24.18 | −26.42 | −32.56 | −27.38 | −18.30 | −20.11 |
| s11_band (dB) | −18.41 | −18.78 | −20.81 | −19.89 | −15.86 | −16.81 |
| conversion_gain (dB) | 17.20 | 17.23 | 17.16 | 17.13 | 16.69 | 16.76 |
| if_droop (dB) | −1.52 | −1.71 | −2.22 | −2.48 | −0.97 | −1.10 |
| supply_current (mA) | 0.749 | 0.684 | 0.723 | 0.662 | 0.757 | 0.694 |
| lo_feedthrough, worst of 40 (dBc) | −47.91 | −48.23 | −49.99 | −50.30 | −45.30 | −45.64 |
| noise_figure (dB) | 2.30 | 2.43 | 2.89 | 3.04 | 1.72 | 1.81 |
| iip3 (dBm) | −18.86 | −18.54 | −18.69 | −18.27 | −19.04 | −18.78 |
| lo_margin (dB) | 0.26 | 0.27 | 0.32 | 0.34 | 0.20 | 0.21 |
| startup (µs) | 9.48 | 9.47 | 9.47 | 9.46 | 9.54 | 9.53 |

Before is `signoff run signoff/frontend.toml` at commit bbe70cf, whose netlists equal those of
891de8b; after is the same command at commit a041d66.

It did take margin from the two rows that bind at ss: the noise figure at ss rose by 0.15 dB and
keeps 0.46 dB (0.61 dB before), and IF droop at ss keeps 0.52 dB (0.78 dB before).

## Predictions beside the measured figures at a041d66

The sizer writes its figures for the crossings it models into `[prediction.CROSSING]` tables of
design/frontend.toml (the supply current at hot_low from the reference's own model, the noise
figure and S11 from the LNA model at each package and inductor case). The study prints them beside
the measured figure. From the run above, measured less predicted; lo_feedthrough is held beside
the sizer's nominal feedthrough, as the crossings run without mismatch:

| Crossing | Row | Predicted | Measured | Difference |
|---|---|---|---|---|
| tt | s11_915 | −32.695 | −26.425 | +6.270 |
| tt | s11_band | −21.896 | −18.782 | +3.114 |
| tt | conversion_gain | 15.951 | 17.226 | +1.275 |
| tt | if_droop | −1.772 | −1.711 | +0.061 |
| tt | supply_current | 0.657 | 0.684 | +0.027 |
| tt | noise_figure | 2.373 | 2.427 | +0.054 |
| tt | iip3 | −14.506 | −18.545 | −4.039 |
| tt | lo_margin | 0.220 | 0.271 | +0.051 |
| tt | startup | 10.599 | 9.470 | −1.129 |
| tt | lo_feedthrough | −68.858 | −66.128 | +2.729 |
| ss | s11_915 | −21.067 | −27.383 | −6.316 |
| ss | s11_band | −17.197 | −19.892 | −2.695 |
| ss | conversion_gain | 15.177 | 17.131 | +1.954 |
| ss | if_droop | −2.566 | −2.480 | +0.086 |
| ss | supply_current | 0.630 | 0.662 | +0.032 |
| ss | noise_figure | 3.001 | 3.044 | +0.043 |
| ss | iip3 | −13.557 | −18.275 | −4.718 |
| ss | lo_margin | 0.280 | 0.336 | +0.056 |
| ss | startup | 10.681 | 9.460 | −1.221 |
| ss | lo_feedthrough | −63.126 | −68.375 | −5.249 |
| ff | s11_915 | −25.419 | −20.113 | +5.306 |
| ff | s11_band | −20.106 | −16.806 | +3.300 |
| ff | conversion_gain | 16.424 | 16.763 | +0.339 |
| ff | if_droop | −1.136 | −1.095 | +0.041 |
| ff | supply_current | 0.689 | 0.694 | +0.005 |
| ff | noise_figure | 1.746 | 1.809 | +0.063 |
| ff | iip3 | −15.629 | −18.782 | −3.153 |
| ff | lo_margin | 0.166 | 0.209 | +0.043 |
| ff | startup | 10.514 | 9.530 | −0.984 |
| ff | lo_feedthrough | −78.707 | −63.894 | +14.813 |
| hot_low | supply_current | 0.878 | 0.933 | +0.055 |
| hot_low | s11_915 | −27.489 | −25.499 | +1.990 |
| hot_low | s11_band | −19.107 | −19.596 | −0.489 |
| hot_low | noise_figure | 2.786 | 2.750 | −0.036 |
| lg_high | s11_915 | −24.422 | −33.868 | −9.446 |
| lg_high | s11_band | −17.773 | −22.300 | −4.527 |
| lg_high | noise_figure | 2.386 | 2.430 | +0.044 |
| lg_low | s11_915 | −25.921 | −20.550 | +5.371 |
| lg_low | s11_band | −18.542 | −15.855 | +2.687 |
| lg_low | noise_figure | 2.371 | 2.434 | +0.063 |
| ls_high | s11_915 | −35.390 | −25.768 | +9.622 |
| ls_high | s11_band | −22.287 | −18.636 | +3.651 |
| ls_high | noise_figure | 2.380 | 2.435 | +0.055 |
| ls_low | s11_915 | −30.622 | −27.037 | +3.585 |
| ls_low | s11_band | −21.488 | −18.907 | +2.581 |
| ls_low | noise_figure | 2.367 | 2.419 | +0.052 |
| package_short | s11_915 | −20.656 | −16.716 | +3.940 |
| package_short | s11_band | −15.746 | −13.532 | +2.214 |
| package_short | noise_figure | 2.373 | 2.442 | +0.069 |
| package_long | s11_915 | −19.017 | −25.897 | −6.880 |
| package_long | s11_band | −15.002 | −18.458 | −3.456 |
| package_long | noise_figure | 2.418 | 2.457 | +0.039 |
| stack_high | s11_915 | −13.148 | −16.542 | −3.394 |
| stack_high | s11_band | −10.943 | −13.349 | −2.406 |
| stack_high | noise_figure | 3.111 | 3.116 | +0.005 |
| stack_low | s11_915 | −15.267 | −13.350 | +1.917 |
| stack_low | s11_band | −12.793 | −11.462 | +1.331 |
| stack_low | noise_figure | 1.763 | 1.842 | +0.079 |

- DR-2, the supply current at 85 °C with low resistors: 0.933 mA against 0.878 mA predicted, 6.2 %
  over. The bias copies carry more than their nominal currents, as at the corners (1 % to 5 %
  over at tt, ss and ff). `tests/test_compare.py` keeps the comparison at hot_low as a listed
  miss (strict xfail) with these numbers, because it is outside its 3 % tolerance.
- DR-3, the noise figure hot: 2.75 dB at hot_low against 2.79 dB predicted, and 3.04 dB at ss
  (85 °C, high resistors) against 3.00 dB; the model holds within 0.1 dB at every crossing it has.
- DR-13, the stacked match: at stack_high S11 at 915 MHz is −16.54 dB against −13.15 dB
  predicted, and over the band −13.35 dB against −10.94 dB, so the model is pessimistic there. At
  stack_low it is optimistic: −13.35 dB against −15.27 dB at 915 MHz, and −11.46 dB against
  −12.79 dB over the band, 1.3 dB to 1.9 dB. stack_low is the worst crossing of both S11 rows, with
  1.46 dB of margin over the band, and the sizer's own margin there (2.79 dB) is larger than the
  schematic's. The corners show differences of both signs too (doc/frontend_schematic.md), where
  M1 carries more current than the model's and the schematic has none of its 20 fF of gate
  wiring; no run has taken those two apart at stack_low.

## The 1 ms supply ramp (DR-25)

With the supply ramped over 1 ms, the reference and the LNA settle before the ramp ends at tt,
ss, ff and hot_low, and the startup figure counted from the end of the ramp is 0 µs at each.

The startup_removed fault (doc/faults.md) was planted at the same four slow ramps, in a copy
whose netlists the fault's patch wrote. It is caught at tt and ff, where the core stays at zero
current and the figure is the run length (60 µs after the ramp). It is not caught at ss and at
hot_low: at 85 °C the reference leaves its zero-current state by leakage during the 1 ms ramp
and settles by its end, so the startup figure reads 0 µs. The row can't tell the fault from a
good block at 85 °C with a slow ramp, and only the 27 °C and −40 °C runs show it. The fault's
rows in signoff (10 µs ramp, 60 µs run) catch it at all three corners.

## Still open

- The crossings after extraction: the front end is not laid out yet, so
  `study:crossings:extracted` stays in signoff/pending.
- The supply current at hot_ff over mismatch (above): at the sizer's own point the row is met,
  nominal, by 0.035 mA, and 9 of 40 samples draw more than 1.0 mA. No row of the specification
  covers it; it is named here for the layout's bias network and for the sizer, whose tables have
  no ff at 85 °C.
- The conversion gain at cold_ss keeps 0.06 dB at the sizer's own point.
- The startup_removed fault is not caught with a 1 ms ramp at 85 °C (above).
- The study runs its decks with the schematic only, and has no layout path yet.
