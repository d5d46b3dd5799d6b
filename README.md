# mouse_tuner

`mouse_tuner` sizes RF receiver front ends on sky130. We prove it on a 915 MHz wake-up receiver front end for battery tags: a cascode LNA with inductive source degeneration and a mirror bias, and a doubly balanced Gilbert-cell mixer to a 2 MHz IF, at 1.2 V. Every width it returns is drawn by its own layout writer and signed off after extraction at tt, ss and ff and over mismatch.

The work so far covers the mixer quad (`gilbert_quad`) from the design file to a signed-off layout, the ideal-switch testbench that checks the spectrum code against the 2/π switching gain, the gm/ID tables of the two lvt devices with their lookup, and the LNA model, which predicts the match, gain, noise figure and IIP3 at every corner and is held against an LNA-only testbench (doc/lna_model.md). What is still open is listed in `signoff/pending`.

## On a fresh machine

```
make          # builds every netlist and layout from source, then runs signoff run signoff/frontend.toml
make test     # runs the tests
```

Both create a Python 3.11 virtual environment in `.venv` on first use and install the project into it. `.ci/run` runs both, checks that the committed generated files equal what the sources make, and prints the open items.

The sizer's tables and the LNA model are made outside CI:

```
make tables   # mouse-tuner tables: 24 ngspice runs into build/tables, about 12 minutes with 6 runs at a time
make lna      # mouse-tuner lna --check: the LNA model at every corner, held against its testbench at tt
```

The tests run the LNA model on a slice of the tables in `tests/cases/`, which `mouse-tuner tables --slice` cuts from them.

## Tools the project needs

These must be installed on the machine. None of them comes from a Python registry.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; installed and tested on the machine |
| Magic 8.3 | draws the layouts from the generated Tcl and writes GDS |
| Netgen, KLayout | called by `signoff` for LVS and DRC |
| ngspice 45 | every bench |
| sky130A in `$PDK_ROOT` (default `/opt/pdk`) | models, device generators and rule decks |
| Python 3.11 | the package and its tests |
| GNU time (`/usr/bin/time`) | `mouse-tuner time-convert` only, which CI does not run |

Only a run of `signoff run signoff/frontend.toml` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and the block is not signed off.

## Layout of the repository

| Path | Contents |
|---|---|
| `mouse_tuner/` | the package and its command `mouse-tuner` |
| `mouse_tuner/templates/` | Jinja2 templates of the netlists and testbenches |
| `mouse_tuner/ngspice.py` | the one runner of ngspice, with signoff's model lines for each corner |
| `design/frontend.toml` | the design point (placeholder sizes until the sizer exists) |
| `cells/`, `benches/`, `layout/` | generated netlists, decks and Magic Tcl, committed |
| `signoff/` | the sign-off configuration, the specification's limits (a copy of the locked file) and the pending list |
| `tests/` | pytest; `tests/cases/` holds inputs we wrote, `tests/fixtures/` files from elsewhere |
| `doc/` | design notes and the design review table |

Generated files say so in their first line and are made again by `make generate`. Built output (GDS, extraction, waveforms, logs) goes to `build/` and is never committed.
