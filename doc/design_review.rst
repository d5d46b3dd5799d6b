Design review of the front end plan
===================================

The findings below come from the review of the front end plan that was held before any cell
was drawn. They are kept in our own words, each with the test or run that covers it. A finding
stays open until that test or run exists, and the last column says so where it does not exist
yet. The sizer's predictions are held against the front end's benches by ``mouse-tuner compare``
(doc/frontend_schematic.md), and a comparison that misses is a listed miss with its numbers.
The three planted faults are caught on the schematic (doc/faults.md), so fault:quad_narrowed,
fault:mirror_halved and fault:startup_removed are no longer in signoff/pending. The crossings of
the schematic have run (doc/crossings.md), so only their extracted part stays in the list.
lna_core and the reference are laid out and pass drc, lvs and pex in CI (doc/lna_core.md), and
the review of that step is the last table.

Findings DR-1 to DR-12
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - serious
     - A reference stuck at zero current settles on its leakage. Judged against its own final
       value, the startup figure read about 10 µs and the row passed a block that never starts.
     - The final current is the mean over the last 5 µs of a 60 µs run, and a final current under
       half the lowest predicted supply current prints the run length. The startup_removed fault
       ties the start-up device's gate to VSS and must fail spec:startup. A 1 ms ramp is run once
       outside CI.
     - The startup bench (``benches/startup.sp``) and its rule in ``mouse_tuner/figures.py``, with
       synthetic waveforms in ``tests/test_figures.py`` for a block that settles (12.30 µs against
       12.30 µs analytic), one that starts at 35 µs and one that never starts (60 µs). On the
       schematic the row reads 9.47 µs to 9.54 µs at the three corners, and with the startup_removed
       fault planted 60 µs at every corner, the supply current ending at a few nA (doc/faults.md).
       With a 1 ms ramp (``mouse-tuner crossings``, doc/crossings.md) the block settles before the
       ramp ends at tt, ss, ff and hot_low. The fault planted there is caught at tt and ff and not
       at ss and hot_low, where the reference starts by leakage at 85 °C during the ramp.
   * - DR-2
     - serious
     - The constant-gm current follows T/R, so at 85 °C with low resistors it is 1.32 times tt. A
       budget of 0.85 mA at tt reaches 1.13 mA there.
     - The total is at most 0.72 mA at tt, with sub-budgets that add up to it. The 85 °C
       low-resistor case is one of the crossings.
     - The sizer now models every bias current from the bias network as drawn, each pfet copy at
       its own VSD and finger width and each nfet mirror at its own VDS (``mouse_tuner/biasing.py``).
       At commit f88f4d5 it predicts 0.934 mA at 85 °C with low resistors and the convert bench
       gives 0.945 mA, 1.1 % apart against the 3 % allowed (``mouse-tuner compare``, held in
       ``tests/test_compare.py``). At the point of commit bbe70cf the ratio model had predicted
       0.948 mA against 1.018 mA simulated, and the crossings' overrides of M1 and the tail came
       from that miss. The point of f88f4d5 carries no override: M1 is 0.47 mA and the tail
       0.16 mA by design, and the sizer's hot supply budget of 0.95 mA ranks M1 at 0.50 mA
       (0.99 mA there) after every M1 at 0.47 mA. ``mouse-tuner crossings`` at f88f4d5 gives
       0.944 mA at hot_low and 0.965 mA at hot_ff, the least margin of the row, and over 40
       mismatch samples at hot_ff 9 draw more than 1.0 mA, which the row
       (judged without mismatch) does not cover (doc/crossings.md). Open: after extraction
       (pending: study:crossings:extracted).
   * - DR-3
     - serious
     - At ss and 85 °C every noise source but the 290 K source is hotter, and high resistors lower
       gm through the constant-gm bias. The first estimate's 3.1 dB becomes about 3.8 dB.
     - The sizer budgets the noise figure at ss and predicts every corner at that corner's
       temperature.
     - The LNA model runs every noise source at the corner's temperature with the source at 290 K
       (``tests/test_lna.py``, doc/lna_model.md). The noise bench on the schematic gives 3.04 dB at ss
       against 2.88 dB predicted without Rg, and 2.43 dB at tt against 2.26 dB (signoff run at
       commit a041d66, doc/frontend_schematic.md). Rg adds 0.12 dB at tt by the explicit-resistor run. At the
       crossings the noise figure is 2.75 dB at hot_low against 2.79 dB predicted and 3.12 dB at
       stack_high against 3.11 dB, the worst crossing, with 0.38 dB of margin (doc/crossings.md).
       Open: after extraction (pending: frontend:spec:noise_figure).
   * - DR-4
     - serious
     - Noise figure at ss wants RL above about 400 Ω, while IIP3 at ff wants RL below about
       320 Ω. No load meets both with an undegenerated RF pair.
     - The RF pair is degenerated by poly resistors with gm·Rdeg of about 2 to 3, and IIP3 is
       budgeted at ff.
     - The sizer computes the pair's IIP3 from its DC transfer with Rdeg and combines it with the
       LNA's own term. Against the twotone bench at tt the total is 4.2 dB low and each term about 4
       dB (listed misses in ``tests/test_compare.py``). On the schematic IIP3 followed the LNA's gain
       and not Rdeg, so RL was lowered to 350 Ω by an override, and the row is met at every corner
       (−18.78 dBm at ff at commit a041d66, doc/frontend_schematic.md). Open: after extraction (pending:
       frontend:spec:iip3).
   * - DR-5
     - serious
     - The IF pole is about 1.6 times higher at ff than at ss, and 40 samples reach 2.4σ. The
       first estimate's RF pair leaves about −35 dBc of LO at the IF.
     - Each RF pair device gets about 28 µm² of gate, sized for the worst of 40 samples at ff.
     - The sizer's worst of 40 at ff is −48.4 dBc. The convert bench over 40 samples gives −45.6 dBc
       worst and −59.4 dBc median at ff (the sizer's median −58.7 dBc), so the row is met on the
       schematic with 5.6 dB (commit a041d66, doc/frontend_schematic.md). The hand form's median against the plan's
       table stays a listed miss (``tests/test_mixer.py``). Open: after extraction (pending:
       frontend:spec:lo_feedthrough).
   * - DR-6
     - serious
     - The textbook input impedance leaves out Cgd times the cascode node's gain, Cgb and the
       gate wiring, 0.2 pF to 0.25 pF in all. With them S11 is −9.1 dB at 928 MHz, so s11_band
       fails at tt.
     - The sizer solves the whole input network with that admittance.
     - The LNA model's Zin agrees with the LNA-only testbench within 0.4 Ω (doc/lna_model.md). In the
       front end the match bench reads 54.5 − j4.7 Ω at 915 MHz at tt, where the sizer predicted its
       null, and the band figure is 4.0 dB off the prediction (listed misses in
       ``tests/test_compare.py``). The rows keep 5.9 dB or more at every corner on the schematic.
       Open: after extraction (pending: frontend:spec:s11_band).
   * - DR-7
     - serious
     - Comparing V95 with the LO amplitude passes a quad at an inversion coefficient of 10. Behind
       a 0.4 pF coupling capacitor its gates see 0.20 V, and it loses 1.13 dB when the LO drops by
       3 dB.
     - The check takes the gate amplitude after the coupling divider and the 100 Ω source,
       integrates the switching curve over a sine at that amplitude and at 0.707 of it, and
       rejects a quad predicted above 0.7 dB.
     - The sizer rejects a quad predicted above 0.7 dB, and the DR-7 quad is rejected
       (``tests/test_mixer.py``). The switching bench at tt gives 0.256 dB against 0.219 dB predicted,
       and the gate amplitude 0.220 V and 0.155 V against 0.217 V and 0.153 V, within 0.2 dB and 5 %
       (``mouse-tuner compare``, doc/frontend_schematic.md). Open: after extraction (pending:
       frontend:spec:lo_margin).
   * - DR-8
     - serious
     - (2/π)·gm·RD leaves out the RF current lost into the quad's source node, switching by a sine
       LO and the coupling divider at the pair's gate. A point predicted at 15.5 dB would simulate
       near 14 dB.
     - The sizer includes those losses and the pole at ``lna_out``, and budgets at least 16 dB at
       ss.
     - The ideal 2/π factor is reproduced by the ideal-switch testbench (doc/ideal_switch.md). The
       model counted the pair's drain capacitance twice at the quad's sources, which
       ``mouse-tuner gain-stages`` found by probing each stage of the convert transient. With it
       counted once and the bias currents modelled, the convert bench at commit f88f4d5 gives
       17.04, 17.04 and 16.52 dB at tt, ss and ff against 17.15, 17.00 and 16.79 dB predicted,
       within 0.27 dB at every corner against the 0.5 dB allowed (``mouse-tuner compare``, held in
       ``tests/test_compare.py``). Before, it was 1.3 dB above the prediction at tt and 1.9 dB at
       ss (commit a041d66).
   * - DR-9
     - serious
     - M1's gate charges through RB into the off-chip DC block. With 100 pF and 30 kΩ at ss the
       current settles near 24 µs and the startup row fails.
     - The sizer chooses Cb (E12, 10 pF to 100 pF) together with RB, and the startup bench keeps
       the off-chip network.
     - Not built yet. The startup bench at ss after extraction (pending: frontend:spec:startup).
   * - DR-10
     - serious
     - About 260 transient runs at 20 s to 30 s each come to about 54 minutes on two cores before
       DRC, LVS, extraction and the fault copies.
     - One extracted convert-length run at ss is timed with its model load, sign-off is budgeted
       at 45 minutes on two cores, and a shorter feedthrough bench is the prepared remedy.
     - The whole sign-off on the schematic (every bench at three corners and 120 mismatch runs of
       convert) took 6 min 51 s pinned to two cores. CI on a clean clone pinned to two cores took 22
       min 5 s without the planted faults and 37 min 29 s with them, the faults check alone 872 s
       (doc/ci_time.md). Open: the timing after extraction.
   * - DR-11
     - minor
     - Halving M1's current costs 1.8 dB to 3.9 dB of gain depending on its inversion level, so a
       design near the limit may let the mirror_halved fault pass.
     - The sizer predicts the worst-corner gain with the ratio halved and reports whether the
       fault is caught. The gain is never lowered to catch it, and an uncaught fault is listed.
     - The sizer predicts 12.97 dB at ss with MB doubled at commit f88f4d5, so the fault is
       predicted caught without lowering the gain. The mirror_halved fault, planted by
       ``tests/faults/mirror_halved.patch`` in signoff's faults check, gives 13.26 dB at ss, 13.38 dB
       at ff and 13.59 dB at tt against the 15 dB row, caught at every corner (signoff run at
       f88f4d5, doc/faults.md). The sizer's figure is 0.29 dB under the bench's, where it was 2.2 dB
       under before the conversion gain model was mended.
   * - DR-12
     - minor
     - A value trimmed by simulation is written back by the sizer when CI regenerates the design,
       and a design that CI does not regenerate may differ from what its sources make.
     - Trimmed values live in design/overrides.toml with the run that justifies each, the sizer
       applies them, and CI checks that regeneration changes nothing.
     - ``.ci/run`` builds the tables, runs ``mouse-tuner size``, which applies design/overrides.toml
       after its own solve, regenerates every generated file and fails on any difference with
       ``git diff --exit-code``. A garbled override or one of a name that the design has not stops
       the sizer and leaves the design file as it was (``tests/test_sizer.py``,
       ``tests/test_design_file.py``). RL 350 Ω was held by an override from commit bbe70cf, and
       M1 0.46 mA, the tail 0.15 mA and RD 1600 Ω from the crossings at 891de8b. From commit
       6039a28 on, design/overrides.toml holds none: the IIP3 model with the pair's input, the bias
       currents and the conversion gain now agree with the benches, and the sizer's own point
       meets every row on the schematic.

Cases from the second review
----------------------------

A second reading of the plan raised two more cases. Nothing was simulated for them yet, because
the parts they concern are not built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - SR-1
     - serious
     - A crossing that runs only the shortest bench (match or noise) cannot see the faults it is
       there for. At ss, −40 °C and 1.14 V the RF pair may drop into triode and the gain
       collapse while S11 hardly moves. The low-resistor crossing at 85 °C is there for the
       supply current, which the match bench does not print, and start-up is never run cold on
       slow transistors.
     - Every crossing runs match, noise, convert, twotone, switching and startup once against
       all their limits, on the schematic when the front end is first simulated and again after
       extraction.
     - ``mouse-tuner crossings`` runs all six benches at every crossing and holds every figure
       against every limit (doc/crossings.md, tests in ``tests/test_crossings.py``). On the
       schematic every crossing meets every row after the mend; the least margins are 0.049 mA of
       supply current at hot_ff and 0.17 dB of conversion gain at cold_ss. Open: after extraction
       (pending: study:crossings:extracted).
   * - SR-2
     - serious
     - The match stops at the RF_IN and RF_DEG pins. The pads, ESD devices, bond wires and board
       lands between the off-chip inductors and M1 can add as much gate-to-ground capacitance as
       the 0.2 pF that already moved the match by 70 MHz (DR-6), and 1 nH of bond wire in series
       with Ls raises the real part by about 16 %.
     - The plan now specifies the package ("Package and pads"), and its review is DR-13 to DR-15.
     - The LNA model and the LNA-only testbench both include it, the bench from one shared template.
       See DR-13 and DR-15.

Findings DR-13 to DR-26
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-13
     - serious
     - Each tolerance alone passed, but ss with a long package and Lg and Ls at their tolerance
       in the direction that hurts gave S11 of −8.7 dB at 928 MHz.
     - The package is specified. The sizer holds both S11 rows at every corner over a stacked case
       at each band edge, with a lower-Q match where needed, and the crossings run both stacks.
     - The LNA model evaluates every candidate network at tt, ss and ff with the nominal package
       and both stacked cases, and reports the noise figure that a lower-Q match costs
       (``lna.choose``). Its S11 in the worse stack at ss agrees with an AC run of the testbench
       within 0.2 dB (doc/lna_model.md). On the schematic (doc/crossings.md) stack_low is the worst
       crossing of both S11 rows: −13.35 dB at 915 MHz and −11.46 dB over the band, 1.9 dB and
       1.3 dB above the model's, and stack_high reads −16.54 dB and −13.35 dB, below the model's.
       Open: after extraction (pending: study:crossings:extracted).
   * - DR-14
     - serious
     - R□·Wf/(12·L·nf) leaves out the poly contacts, about half of Rg, and the plan charged each
       ohm as a bare series ohm although Rg is in series with Cgs only.
     - Rg = R□·Wf/(12·L·nf) + Rcon/(2·nf) in series with the intrinsic Cgs, in the sizer's noise
       figure.
     - ``lna.gate_resistance`` gives 2.78 Ω for 48 fingers of 5 µm (``tests/test_lna.py``). A
       ``.noise`` run with an explicit resistor between RF_IN and M1's gate adds 0.111 dB at tt,
       exactly the model's term (doc/lna_model.md). From the drawn layout,
       ``mouse_tuner/layout/gate.py`` reads 40 fingers of 5 µm at 0.35 µm with one contact at each
       end and gives 3.33 Ω, the sizer's figure, plus 0.33 Ω in the 0.19 µm of poly between the
       diffusion and each contact, which the formula leaves out (3.66 Ω). The Magic test in
       ``tests/test_layout_lna_core.py`` holds the drawn figure to ``lna.gate_resistance`` within
       0.01 Ω (doc/lna_core.md). Open: the head term is not in the sizer's noise figure.
   * - DR-15
     - minor
     - The plan said the bond wire adds to Ls and the RF_DEG capacitance shunts the degeneration.
       In the full network the shunt at RF_IN transforms the real part down, so Ls rises.
     - The text states the effect as it is, and the hand check is made on the whole network.
     - The model solves the whole network. With the package the solved Ls rises by more than 10 %
       (``tests/test_lna_check.py``), and Zin agrees with the testbench at 902, 915 and 928 MHz.
   * - DR-16
     - serious
     - With a differential LO the quad's common-source nodes carry only even LO harmonics, so
       balancing the pair's gates at f_LO alone leaves the leak.
     - M4's gate sees RL's twin with the output node's capacitance, compared at 2·f_LO and
       4·f_LO at every corner.
     - The gate impedances of M3 and M4 at 1.826 GHz agree with an AC run within 2 %, and their ratio
       within 0.4 % (``mouse-tuner compare``). The nominal convert run at ff gives −62.4 dBc against
       the sizer's −78.9 dBc, a listed miss of 16.5 dB, still 22 dB under the worst mismatch sample
       (doc/frontend_schematic.md). Open: after extraction.
   * - DR-17
     - serious
     - The twin lowers the conversion gain by 1.2 dB in the reference, which a model that grounds
       M4's gate would miss.
     - The mixer model solves the pair with both gate impedances.
     - The mixer model solves the pair with both gate impedances. The convert bench at tt is 1.2 dB
       above the prediction with the twin in place (listed miss, see DR-8).
   * - DR-18
     - serious
     - The twin's resistor adds noise at the pair's second gate that the LNA's row can't see.
     - The sizer reports the noise figure of the LNA and mixer together.
     - The sizer reports the noise figure at the pair's drains (6.1 dB at tt). A noise run of the
       schematic to the same nodes with the LO off gives 9.0 dB, with the quad and RD in it (listed
       miss in ``tests/test_compare.py``). Nothing in the search lowers the figure yet.
   * - DR-19
     - serious
     - ID·ΔRdeg is an offset as large as the pair's own, and res_generic_po has mismatch in the
       library that signoff loads.
     - The random estimate sums the pair, Rdeg and the quad, and our runs use the combined library.
     - The resistor spread is held against 40-pair ngspice runs (``tests/test_mismatch.py``). The
       40-sample convert run at ff on the schematic, written with Rdeg at the sizer's width, gives
       −45.6 dBc worst at commit a041d66 (doc/frontend_schematic.md).
   * - DR-20
     - serious
     - m= copies of a kit transistor share one mismatch draw.
     - Devices whose mismatch matters are written with nf or repeated.
     - The schematic writes the pair, the quad and the tail as a total width with nf and no m=
       (``cells/frontend.spice``), and the 40-sample run at ff gives a median within 0.6 dB of the
       sizer's estimate (commit a041d66).
   * - DR-21
     - serious
     - 2.8 dB at tt is 3.55 dB at ss, and at the noise figure's RL the LNA's own third-order term
       holds IIP3 near −19 dBm whatever Rdeg does.
     - The noise figure is budgeted at ss and IIP3 at every corner, and the sizer combines the
       LNA's and the pair's third-order terms.
     - The sizer's IIP3 is one Volterra network of M1, M2 and the RF pair, each nonlinear in its
       current and charges, so the pair's input loads ``lna_out`` nonlinearly in the model as on
       the bench. At commit f88f4d5 the total is within 0.71 dB of the twotone bench at tt, ss and
       ff and the pair's inferred term within 0.92 dB, where both were about 4 dB optimistic
       before. The LNA's term at ``lna_out`` is 1.1 dB and 1.5 dB pessimistic at tt and ff,
       because the LO's swing at the quad's sources makes the pair more linear on the bench
       (listed misses, doc/sizing.md). The search lowered RL to 300 Ω for IIP3 by itself, and the
       noise figure at ss reads 3.13 dB on the schematic against 3.12 dB predicted with Rg, and
       3.49 dB with lna_core extracted (doc/lna_core.md). Open: after
       extraction (pending: frontend:spec:noise_figure, frontend:spec:iip3).
   * - DR-22
     - serious
     - The noise budget came from a high-Q match that fell to −6.1 dB over the band in the stack.
     - Q = 40 and ±2 % parts, a budget of 3.3 dB at ss with the match held, the corner rows first.
     - The model holds both stacks and reports the cost of a lower-Q match in noise figure at ss
       (0.00 dB by ``mouse-tuner lna`` at commit 930f0bb, whose best-noise network holds both
       stacks; 3.00 dB predicted at ss with Rg after the crossings' mend). At both stacked crossings on the schematic (doc/crossings.md) the match holds (S11 over
       the band −13.35 dB at stack_high, −11.46 dB at stack_low) and the noise figure is 3.12 dB at
       stack_high, 0.38 dB inside its row. Open: after extraction (pending:
       study:crossings:extracted).
   * - DR-23
     - serious
     - The current sub-budgets exceeded the total.
     - A total of 0.72 mA at tt and a mirror ratio of 20 or more.
     - The design file refuses a mirror ratio under 20 (``tests/test_lna.py``). The sizer's supply
       parts add up to its total (0.709 mA at tt, ``tests/test_sizer.py``), and the reference and
       bias branches take 0.049 mA. The hot low-resistor crossing reads 0.933 mA after the mend of
       the crossings, and hot_ff 0.951 mA (doc/crossings.md). Open: after extraction (pending:
       study:crossings:extracted).
   * - DR-24
     - serious
     - Headroom was checked at the wrong temperature.
     - Checked at ss, 85 °C and 1.14 V, and at −40 °C for the VGS stacks.
     - The sizer holds the tail, pair and quad in saturation at every corner (doc/sizing.md). The
       convert bench prints the stack at its operating point: at ss the pair keeps 0.12 V across it
       against the sizer's 0.16 V, because the tail node sits at 0.186 V, and the pfet under the
       quad's gate bias keeps 0.19 V (doc/frontend_schematic.md). The −40 °C stacks are checked with
       the ff tables only. At cold_ss (ss, −40 °C, 1.14 V) the conversion gain is 15.17 dB, the
       least margin of that row, and the other rows are met (doc/crossings.md). Open: after
       extraction (pending: study:crossings:extracted).
   * - DR-25
     - serious
     - With a 1 ms ramp the 60 µs startup run ends before the supply is up.
     - That crossing runs for the ramp plus 60 µs.
     - ``mouse-tuner crossings`` runs the startup bench for the 1 ms ramp plus 60 µs at tt, ss, ff
       and hot_low and counts the settling time from the end of the ramp
       (``tests/test_crossings.py`` on synthetic waveforms). The block settles before the ramp
       ends at all four (doc/crossings.md).
   * - DR-26
     - serious
     - The weight of Rg is (Cgs/Ct)² of a bare series ohm, up to 0.06 dB per ohm near Cex = 0.
     - The weight is computed from the sized Cgs and Ct and counted against the noise budget.
     - The model's Rg term is 0.113 dB at tt. A noise run of the schematic with an explicit 3.33 Ω
       resistor between RF_IN and M1's gate adds 0.120 dB (``mouse-tuner compare``, held within 0.036
       dB). On the extracted lna_core, the drawn 3.66 Ω adds 0.12 dB at tt and ss and 0.10 dB at
       ff (``mouse-tuner extracted``, doc/lna_core.md).

Findings of the layout step
---------------------------

Before lna_core and the reference were drawn, the plan of that step was read against the
requirements alone, and small cases were run in ngspice, Magic and KLayout. DR-29 is the plan's
own finding for this step. A finding stays open where the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-29
     - minor
     - mirror_halved and startup_removed patched the schematic writer alone, so once MB and MSU
       are drawn the faulted copy's layout no longer carries the fault.
     - mirror_halved changes ``netlist.mirror_fingers`` and startup_removed changes
       ``reference.STARTUP_GATE``, each read by the schematic and the layout writer, and both
       build with ``make generate layout``.
     - ``tests/test_faults.py`` applies each patch to a copy, generates, and checks MB's fingers in
       ``layout/lna_core.tcl`` and a changed ``layout/reference.tcl``.
       ``tests/test_layout_reference.py`` checks where MSU's gate goes when the name is VSS. Open:
       the faults after extraction of the whole front end.
   * - LR-1
     - serious
     - ngspice keeps the first of two ``.subckt lna_core``, so an extraction appended after the
       schematic compares the schematic with itself and only warns.
     - The study replaces the schematic's block with the extracted one and refuses an extraction
       equal to the schematic.
     - ``tests/test_extracted.py``: one ``lna_core`` after the swap, the schematic refused as its
       own extraction, and a null run (the schematic with an inner net renamed) that shifts no
       figure at tt.
   * - LR-2
     - serious
     - A gate strap reached only through poly passes LVS and still reads 3.33 Ω from a count of
       contacts, while the true Rg is 9.54 Ω.
     - Both straps of M1 are joined by metal1 bars at both ends of the device.
     - ``gate.py --label RF_IN`` traces local interconnect and metal without poly from the label to
       every poly contact it counts, and fails on a contact that only poly reaches
       (``tests/test_layout_gate.py``, both cases). The Magic test of lna_core runs it on M1.
   * - LR-3
     - serious
     - A 0.23 µm metal1 strap fed at one end adds 5.56 Ω to M1's 3.33 Ω.
     - The straps are 1 µm of metal1 past the generator's pads and are fed at both ends.
     - About 0.14 Ω, estimated from metal1's sheet resistance (doc/lna_core.md). Open: not
       extracted, because lna_core is extracted with c parasitics.
   * - LR-4
     - minor
     - Counting gates over the whole cell mixes M1, M2 and MB.
     - ``gate.py`` reads one device's box (``lna_core.m1_box``) and fails on a box that holds more
       than one diffusion or cuts a gate.
     - ``tests/test_layout_gate.py`` and the Magic test in ``tests/test_layout_lna_core.py`` (40
       fingers, both ends).
   * - LR-5
     - serious
     - RREF drawn as series segments carries each segment's heads and contacts (11.16 kΩ for four
       segments against 10.32 kΩ whole), and LVS, which adds the lengths, passes it.
     - RREF is one resistor of the schematic's length with a dummy on each side.
     - ``tests/test_layout_reference.py``. The extracted RREF is one device of 43.62 µm.
   * - LR-6
     - minor
     - The resistor generator ignores ``val`` and draws its default length.
     - Every resistor is drawn with its ``l`` from the ``[drawn]`` table.
     - The layout tests hold each drawn length to the schematic's, and LVS compares lengths.
   * - LR-7
     - serious
     - The split of the netlists moves the line that mirror_halved patches.
     - As DR-29.
     - As DR-29, and the faults check of ``signoff run``.
   * - LR-8
     - serious
     - ``make layout`` drew only the quad, so a faulted copy kept the clean GDS of the new cells.
     - One pattern rule draws every cell of ``DRAWN``.
     - ``test_make_layout_draws_every_cell`` in ``tests/test_layout_lna_core.py``.
   * - LR-9
     - minor
     - A fault planted through a design key is refused or dropped by the design loader.
     - The faults patch code names read by both writers, not the design file.
     - ``tests/test_faults.py`` (each patch changes one line).
   * - LR-10
     - minor
     - With gate contacts at the bottom too, the quad's way of bringing sources and drains out
       downward would short them to the gate.
     - M1's sources and drains go up to metal2 buses over the diffusion, with the generator's
       offsets for ``botc 1`` measured on its GDS (``geometry.Nfet``).
     - drc and lvs of lna_core in ``signoff run``.
   * - LR-11
     - minor
     - The extracted noise figure has no Rg.
     - The study runs the extracted cell once more with the drawn Rg as a resistor.
     - ``mouse-tuner extracted --rg-ohm`` (doc/lna_core.md), tested in ``tests/test_extracted.py``.
   * - LR-12
     - minor
     - Two runners with different model lines put a false shift into the study.
     - Both views run through one runner with signoff's model lines.
     - The null run of LR-1.
   * - LR-13
     - minor
     - The ABBA row matches MP1 to MP2 only, the reference's pfet copies have odd finger widths,
       and MB has no dummies.
     - None yet.
     - Open: the copies are not drawn yet, and MB sits 2 µm from M1 with the same finger.
   * - LR-14
     - minor
     - The Cex branch of the writer is never drawn or checked.
     - The writer refuses a design with Cex.
     - ``tests/test_layout_lna_core.py``. Open: Cex is not drawn.
   * - LR-15
     - minor
     - The convert bench probes ``xfe.xlna.cascode``, which lna_core does not label.
     - Part of DR-28.
     - Open: with the top cell.
   * - LR-16
     - minor
     - A committed PNG depends on the KLayout version.
     - The pictures are made by ``make pictures``, outside CI and its check of generated files.
       Two runs on this machine gave the same bytes.
     - None in CI.
