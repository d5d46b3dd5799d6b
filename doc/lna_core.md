# The LNA core and the reference after layout

Two cells of the front end are drawn by our own Python: `lna_core` (M1, the cascode M2, the
mirror device MB and RB) and `reference` (the constant-gm reference with its start-up devices
and bias-line capacitors). `mouse-tuner generate` writes `layout/lna_core.tcl` and
`layout/reference.tcl` from `design/frontend.toml` through the layout package
(`mouse_tuner/layout/`, one module per cell and `geometry.py` for the shapes they share), and
`make layout` runs them in Magic to write `build/gds/CELL.gds`. Every device comes from the
kit's generator (`magic::gencell`), and the wiring, guard rings and port labels are painted on a
5 nm grid. The schematic of each cell is its own file (`cells/lna_core.spice`,
`cells/reference.spice`), so that LVS compares cell against cell.

`signoff run signoff/frontend.toml` checks both cells in CI with drc, lvs and pex, beside the
quad. The front end itself is not laid out yet, so the specification's rows are still simulated
on the schematic and stay in `signoff/pending`.

## lna_core

![lna_core](pictures/lna_core.png)

M1 and MB sit in one row with the same finger, both contacted at both ends of every gate. M2 is
the row above, joined to M1's drains by a metal2 bus over each row and four metal2 links. M1's
sources come out on a metal2 and metal3 bus, 1.9 µm wide, across the lower half of the device
and straight to RF_DEG at the right edge. The gate straps above and below M1 are metal1, 1 µm
wide, joined at both ends by metal1 bars, and RF_IN is labelled on the right bar. RB stands at
the left edge, its lower end on the RF_IN route below the straps and its upper end on the IREF
bar that joins MB's two straps. A p+ ring on VSS surrounds the cell. Cex is not drawn, because
the design point has none (cex_pf = 0), and the writer refuses a design with one
(`tests/test_layout_lna_core.py`).

| Device | Generator | Drawn | Net (d g s) |
|---|---|---|---|
| M1 | nfet_01v8_lvt | 40 fingers of 5 µm at 0.35 µm, gates contacted top and bottom | cascode RF_IN RF_DEG |
| M2 | nfet_01v8_lvt | 40 fingers of 5 µm at 0.35 µm, gates contacted on top | LNA_OUT VCAS cascode |
| MB | nfet_01v8_lvt | 2 fingers of 5 µm at 0.35 µm, as M1, 2 µm from it | IREF IREF VSS |
| RB | res_high_po_0p35 | 0.35 × 19.14 µm (the schematic's 19.135 µm in the generator's 10 nm steps) | IREF to RF_IN |

| Port | Metal | Where |
|---|---|---|
| RF_IN | metal1 | bar at the right end of M1's straps |
| RF_DEG | metal2 (metal3 above it over M1) | right edge |
| LNA_OUT | metal2 | right edge |
| VCAS | metal1 | M2's gate strap |
| IREF | metal1 | the bar beside MB |
| VSS | metal2 | over the guard ring's lower side |

The cell is 35.67 × 25.50 µm (signoff's area 924.94 µm²). The capacitance that Magic extracts
between nets (c parasitics, 132.3 fF in all) is mostly that of the devices' own strips:

| Nets | fF |
|---|---|
| RF_DEG to cascode | 33.7 |
| LNA_OUT to cascode | 32.9 |
| RF_DEG to RF_IN | 10.9 |
| RF_IN to cascode | 10.9 |
| RF_IN to VSS | 10.4 |
| LNA_OUT to VCAS | 7.8 |
| VCAS to cascode | 7.0 |
| IREF to VSS | 5.7 |
| VCAS to VSS | 5.4 |
| RF_DEG to VSS | 3.0 |

A first drawing joined M1's drains to M2's sources with one metal2 plate over M1's upper gate
strap, which put 14.0 fF between RF_IN and the cascode node. Four 1 µm links in its place left
10.9 fF, most of it along the fingers.

## reference

![reference](pictures/reference.png)

| Device | Generator | Drawn |
|---|---|---|
| MN1, MN2 | nfet_01v8_lvt | five units of 5 fingers of 5 µm at 1 µm in one row, MN2 MN2 MN1 MN2 MN2, with a dummy unit at each end |
| MP1, MP2 | pfet_01v8_lvt | one-finger units of 5 µm at 1 µm, MP1 MP2 MP2 MP1, with a dummy at each end, in one n-well with an n+ ring on VDD |
| RREF | res_high_po_1p41 | one resistor of 1.41 × 43.62 µm with a dummy of the same size on each side |
| CP, CN | cap_mim_m3_1 | each 2 × 2 units of 20 µm, top plate on pbias and nbias, as the schematic writes them |
| MSU, MSP, MSD | nfet, pfet, nfet | 1/0.5, 0.42/10 and 1/1 µm |

RREF is one resistor, as in the schematic. A first drawing split it into six series segments of
7.27 µm with metal between them, and LVS passed it because it adds the lengths, but each
segment carries its own heads and contacts. In a run of the kit's model made for the layout
review (LR-5), the whole resistor gave 10.32 kΩ, four segments 11.16 kΩ and eight 12.27 kΩ, and
every current of the block follows RREF. The extracted RREF is one device of 43.62 µm.

The cell is 102.23 × 67.35 µm (signoff's area 6927.6 µm²). Its extracted capacitance is 453.9 fF,
of which 167.8 fF lies between nbias and VSS and 154.5 fF between VDD and pbias, in parallel with
CN and CP, and 68.7 fF between VDD and VSS from CP's bottom plates.

## Parasitics: c for both cells

Magic's "rc" extraction lumps the resistance of each finger's gate poly at the middle of the
device. One finger of 5 µm at 0.35 µm, contacted at both ends and drawn alone, read 272 Ω from its
gate label to the device. Distributed along the finger, the poly and the two contacts give
48.2·5/(12·0.35) + 152/2 = 133 Ω, and lumped at the middle they give
48.2·(2.5 + 0.19)/(2·0.35) + 152/2 = 261 Ω, close to what Magic reports. Over M1 the rc network put
7.5 Ω between the RF_IN label and the 40 gates, against 3.66 Ω for the drawn gate below, and with
it the noise figure at ss read 3.59 dB after extraction, 0.55 dB over the schematic. We therefore
extract lna_core with "c" and put M1's gate resistance from the drawn layout into the study as a
resistor between RF_IN and M1's gates. The resistance of the straps and of the RF_DEG bus is then
left out. From the metals' sheet resistance (0.125 Ω per square for metal1 and metal2, 0.047 Ω
for metal3) and a load spread evenly along each wire, it is about 0.14 Ω in the gate straps (26
squares of metal1 in each, fed at both ends) and about 0.2 Ω in the RF_DEG bus (metal2 and metal3
in parallel, fed from one end).
The rc extraction gave RF_DEG 1.55 Ω, all of it in resistors of 100 Ω and more at the source
strips, the same lumping. The reference holds DC bias and large MIMs, where wire resistance
changes no figure, so it is extracted with "c" too.

## Gate resistance of M1

`mouse_tuner/layout/gate.py` reads M1's gate from the GDS in KLayout: the gates are poly over
diffusion within M1's box (`lna_core.m1_box`), and the contacts are licon on each finger's poly
above and below the diffusion. With `--label RF_IN` it also traces local interconnect and metal,
without poly, from the RF_IN label to every contact, and fails on a contact that only poly
reaches. Run at a6be4c1 on `build/gds/lna_core.gds` (the layout of 3beacd9):
`gate.py build/gds/lna_core.gds --box 7.38 2.76 33.27 8.64 --label RF_IN` (under `$PYTHON_EXE`).

| | Drawn layout | Sizer |
|---|---|---|
| Fingers, width, length | 40 × 5 µm at 0.35 µm | 40 × 5 µm at 0.35 µm |
| Contacts | 1 at each end of every finger | both ends assumed |
| Poly along the fingers and contacts | 3.33 Ω | 3.33 Ω |
| Poly between diffusion and contact (0.19 µm each end) | 0.33 Ω | not counted |
| Rg | 3.66 Ω | 3.33 Ω |

The head term is not in the sizer's noise figure. The study below uses 3.66 Ω.

## Match and noise after extraction

`mouse-tuner extracted` (`mouse_tuner/extracted.py`) runs the match and noise benches of the
front end at tt, ss and ff with the nominal package, once with the schematic of lna_core and once
with `signoff extract`'s `build/extracted/lna_core.spice` in its place, and once more with the
drawn gate resistance added. Every other cell stays a schematic. The runs use signoff's model
lines, one folder and one ngspice thread each. A run that swaps in the schematic's own lna_core
with an inner net renamed shifts nothing (`tests/test_extracted.py`), and the schematic's S11 at
915 MHz equals the one that `signoff run` printed for the same commit at all three corners
(−26.4247, −27.3831 and −20.1128 dB).

Run at 3beacd9: `signoff extract signoff/frontend.toml lna_core reference`, then
`mouse-tuner extracted --rg-ohm 3.6616`.

| Corner | Figure | Schematic | Extracted | With Rg | Shift |
|---|---|---|---|---|---|
| tt | S11 at 902 MHz (dB) | −18.78 | −32.18 | −30.46 | −11.68 |
| tt | S11 at 915 MHz (dB) | −26.42 | −20.72 | −20.86 | +5.56 |
| tt | S11 at 928 MHz (dB) | −30.08 | −16.02 | −16.20 | +13.88 |
| tt | worst band S11 (dB) | −18.78 | −16.02 | −16.20 | +2.58 |
| tt | noise figure (dB) | 2.43 | 2.57 | 2.69 | +0.26 |
| ss | S11 at 902 MHz (dB) | −19.89 | −23.92 | −25.65 | −5.76 |
| ss | S11 at 915 MHz (dB) | −27.38 | −18.02 | −18.60 | +8.78 |
| ss | S11 at 928 MHz (dB) | −23.73 | −14.34 | −14.69 | +9.04 |
| ss | worst band S11 (dB) | −19.89 | −14.34 | −14.69 | +5.20 |
| ss | noise figure (dB) | 3.04 | 3.27 | 3.39 | +0.35 |
| ff | S11 at 902 MHz (dB) | −16.81 | −22.98 | −21.59 | −4.78 |
| ff | S11 at 915 MHz (dB) | −20.11 | −19.83 | −19.28 | +0.84 |
| ff | S11 at 928 MHz (dB) | −21.61 | −16.30 | −16.17 | +5.44 |
| ff | worst band S11 (dB) | −16.81 | −16.30 | −16.17 | +0.64 |
| ff | noise figure (dB) | 1.81 | 1.89 | 1.99 | +0.18 |

No row is broken. The layout's capacitance on RF_IN and RF_DEG moves the input resonance down,
so S11 improves at 902 MHz and worsens at 928 MHz, and the worst band S11 at ss is −14.69 dB
against the −10 dB limit. The noise figure at ss, the binding row, is 3.39 dB against 3.5 dB, a
margin of 0.11 dB, where the schematic had 0.46 dB. The same study on the rc extraction
(`mouse-tuner extracted --netlist` on a copy extracted with "rc") gave 3.59 dB at ss, which
misses the row. That figure holds only if the lumped gate network above were true.

The same two commands at commit f88f4d5, the sizer's own point (M1 at 0.47 mA, RL 300 Ω, the
same lna_core layout and input network, vcas at 0.90 V), give shifts within 0.9 dB of those above:
the worst band S11 at ss −14.40 dB with Rg, and the noise figure 2.77 dB at tt, 3.49 dB at ss and
2.06 dB at ff. The noise figure at ss keeps 0.01 dB of margin after extraction of lna_core alone,
and the stacked case stack_high, 3.21 dB on the schematic (doc/crossings.md), would miss the row
by about 0.1 dB with the same shift.

## Faults

`signoff run signoff/frontend.toml` at 3beacd9 caught all three faults on the schematic:
startup_removed with 60 µs at every corner, mirror_halved with 13.35 dB of conversion gain at ss
and quad_narrowed with −31.19 dBc of feedthrough at ff. The faults act on the drawn cells too.
startup_removed changes `reference.STARTUP_GATE`, which both the schematic and the reference's
layout read, and mirror_halved changes `netlist.mirror_fingers`, which both lna_core writers
read, so each patched copy is built with `make generate layout` and its layout carries the fault
(DR-29). The spec rows are still simulated on the schematic, so what is caught after extraction
is not known yet.

## Open

- The front end is not laid out whole, so no row of the specification is judged after
  extraction, and the crossings after extraction have not run (pending: cell:frontend,
  study:crossings:extracted).
- With lna_core, gilbert_quad and the reference extracted, the conversion gain fails its row at
  cold_ss, and just misses it at ss at 85 °C with low passives, which is not among the crossings.
- The noise figure at ss keeps 0.01 dB after extraction of lna_core alone at f88f4d5, and
  stack_high would miss the row by about 0.1 dB with the same shift (above).
- Cex is not drawn. The writer refuses a design with one.
- The resistance of the gate straps and the RF_DEG bus is estimated from sheet resistance, not extracted.
- MB has no dummies of its own, and the pfet copies of the reference (MPB, MPT and the
  replicas) are still in the front end's schematic and are not drawn.
