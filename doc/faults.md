# Planted faults

Three faults are planted on the schematic, each to show that its row catches what it guards. Each is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. signoff applies it to a copy of the project, runs the entry's build in that copy, and simulates the fault's row alone at tt, ss and ff. The fault is caught when the row's schematic item, which passes on the clean copy, fails.

| Fault | Patch changes | Build in the copy | Must fail |
|---|---|---|---|
| quad_narrowed | `netlist.quad_sizes`: M5 keeps a quarter of its fingers (2 of 8), in the schematic and in gilbert_quad's layout | `make generate layout` | spec:lo_feedthrough |
| mirror_halved | `netlist.mirror_fingers`: MB gets twice its fingers (4 of 2), so the mirror ratio halves, in the schematic and in lna_core's layout | `make generate layout` | spec:conversion_gain |
| startup_removed | `reference.STARTUP_GATE`: MSU's gate is on VSS, in the schematic and in the reference's layout | `make generate layout` | spec:startup |

The patches change the generator and not the generated files, so a fault follows the design point when the sizer moves it. `make generate` runs the package with `python -m`, because the editable install in `.venv` points at the tree that made it, and a copy must generate from its own sources. `tests/test_faults.py` checks that every patch still applies to the current sources with `patch --dry-run`, and fails with the file that it no longer fits. The same file applies each patch to a copy and checks the netlist and Tcl that come out.

## Predicted and measured

`signoff run signoff/frontend.toml` at commit f88f4d5, the sizer's own point (faults check PASS, 3 of 3 caught in 425 s on six cores), against the sizer's predictions in the `[fault.*]` tables of design/frontend.toml at the same commit:

| Fault | Figure | tt | ss | ff | Sizer | Limit |
|---|---|---|---|---|---|---|
| quad_narrowed | lo_feedthrough, worst of 40 (dBc) | −30.73 | −30.79 | −29.69 | −37.1, −37.6, −36.1 (no mismatch) | ≤ −40 |
| quad_narrowed | lo_feedthrough, median of 40 (dBc) | −32.94 | −32.59 | −32.37 | | |
| mirror_halved | conversion_gain (dB) | 13.59 | 13.26 | 13.38 | 12.97 at ss | ≥ 15 |
| startup_removed | startup (µs) | 60 | 60 | 60 | 60 (the run length) | ≤ 20 |

Every fault is caught at every corner. Without the faults the same rows read −43.47 dBc worst at ff, 16.52 dB at ff and 9.53 µs at ff (doc/frontend_schematic.md).

- quad_narrowed: the sizer adds two parts in amplitude. The narrow switch needs 65 mV more VGS for its share of the current, which costs its pair's commutating function part of its fundamental (−54.5 dBc at ff). The larger part is capacitive: M5 and M7 drive IF_P from LO_P and LO_N in opposite phase through their gate-drain capacitance, which no longer cancel, and that gives −37.2 dBc at ff. The median of the 40 samples lies 3.7 dB above the sizer's figure, which has no mismatch.
- mirror_halved: M1's current falls to about half, and the gain drops by 3.1 dB to 3.8 dB on the schematic. The sizer predicts 12.97 dB at ss, 0.29 dB under the bench. At the point of 183d258 it predicted 11.43 dB against 13.60 dB, because its conversion gain then ran low without the fault too. The gain was not lowered to catch the fault (DR-11).
- startup_removed: the core stays in its zero-current state, so the bench reports the run length. At the point of 183d258 the supply current at the end of the run was 4.5 nA at tt, 15 nA at ss and 2.3 nA at ff, far under the floor of 0.34 mA, and the reference started by leakage only after about 250 µs at 85 °C with low resistors. With a 1 ms supply ramp (doc/crossings.md) the fault is caught at tt and ff, and not at ss and at 85 °C with low resistors, where the reference leaves its zero-current state during the ramp.

The figures were read from the fault runs' folders under build/signoff/frontend/faults with `mouse_tuner.figures`.

## Random fault draw

Beside the three planted faults, eight single-line changes to the generated netlist were drawn at random and run with `signoff run signoff/frontend.toml --only spec` on copies of the project at commit 891de8b, one copy per change. The figures below are those of that run and were not made again here. A change is caught when a row fails at some corner.

| Change | Result | Worst figure moved |
|---|---|---|
| XM8 width halved | caught | lo_feedthrough −34.5 dBc at ff |
| XM8 with 7 of its 8 fingers (finger width kept) | survived | lo_feedthrough −43.7 dBc at ff |
| XRRQ length halved | survived | lo_margin 0.50 dB at ff, conversion gain 16.17 dB at ff |
| XCDP area halved | survived | no row moved by 0.01 dB |
| XM6 gate on LO_P | caught | conversion gain 5.3 dB at ss |
| XM7 gate on LO_P | caught | conversion gain 13.4 dB at ff |
| XMP2 with 1 of its 2 fingers (finger width kept) | caught | supply current 2.29 mA at ff |
| XRDEGP length halved | caught | lo_feedthrough −27.1 dBc at ff |

The three survivors:

- XM8 with 7 of its 8 fingers leaves one switch an eighth narrow. The worst feedthrough of 40 samples was −43.7 dBc at ff, against −45.3 dBc without the change at 183d258 (above), and kept 3.7 dB of margin. The quad_narrowed fault is the same defect at 2 of 8 fingers, and it fails the row. A one-finger loss is within the margin that the sizer keeps for the feedthrough, so no row should fail on it.
- XRRQ at half its length halves the drop across the quad's gate bias replica resistor, so the quad's gates sit lower and its sources leave the pair less VDS. lo_margin read 0.50 dB at ff against its 1 dB limit, and the conversion gain 16.17 dB at ff against 16.69 dB without the change at 183d258. lo_margin is the row that shows this defect, and the front end still meets it, so no row should fail.
- XCDP at half its area is 1 pF on the pair's gate bias line, which feeds the gates through 50 kΩ. At 915 MHz and at the IF both values are a short against 50 kΩ, so no row should see it, and none moved.
