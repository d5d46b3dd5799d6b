# mouse_tuner

`mouse_tuner` sizes RF receiver front ends on sky130. We prove it on a 915 MHz wake-up receiver front end for battery tags: a cascode LNA with inductive source degeneration and a mirror bias, and a doubly balanced Gilbert-cell mixer to a 2 MHz IF, at 1.2 V. Every width it returns is to be drawn by its own layout writer and signed off after extraction at tt, ss and ff, with lo_feedthrough judged over 40 mismatch samples.

The work so far covers the mixer quad (`gilbert_quad`) from the design file to a signed-off layout, the ideal-switch testbench that checks the spectrum code against the 2/π switching gain, the gm/ID tables of the two lvt devices with their lookup, the LNA model (doc/lna_model.md), the mixer model, the constant-gm reference and the sizer that makes the first design point from them (doc/sizing.md), and the whole front end as a schematic with its six benches, signed off on the schematic at tt, ss and ff (doc/frontend_schematic.md), and the same schematic at the crossings of doc/crossings.md. The LNA core and the reference are laid out too, and their match and noise figure are known after extraction (doc/lna_core.md). What is still open is listed in `signoff/pending`.

## On a fresh machine

```
make          # sweeps the tables, sizes the design, builds every netlist and layout, then runs signoff run signoff/frontend.toml
make test     # sweeps the tables if they are missing, then runs the tests
```

Both create a Python 3.11 virtual environment in `.venv` on first use and install the project into it. `.ci/run` runs the tests, sizes the design again, checks that the committed generated files (design/frontend.toml among them) equal what the sources make, signs off and prints the open items.

| Command | Does |
|---|---|
| `make tables` (`mouse-tuner tables`) | 1320 ngspice runs of one bias point each into build/tables; the model tests need them |
| `make layout`, `make pictures` | Magic draws every cell of `layout/` into build/gds, and KLayout renders each GDS into doc/pictures (`mouse_tuner/layout/render.py`, not run in CI) |
| `make size` (`mouse-tuner size`) | searches the budgets and writes design/frontend.toml, then applies design/overrides.toml; `--best` writes the best point even where it misses a row, with its misses listed in the file |
| `mouse-tuner trade` | moves RL, the pair's degeneration and area and the twin about the point and writes the two plots of doc/sizing.md; not run in CI |
| `make lna` (`mouse-tuner lna --check`) | the LNA model at every corner, held against its testbench at tt |
| `make generate` (`mouse-tuner generate`) | the front end's and the quad's netlists, the six benches and the quad's Magic Tcl, from design/frontend.toml |
| `mouse-tuner figures BENCH` | the figures of one finished bench run, as signoff's post script after each run |
| `make compare` (`mouse-tuner compare`) | the sizer's predictions against simulations of the schematic at tt, ss and ff, into build/compare; `--bias` prints the supply and every bias current at tt, ss, ff and hot_low instead; its tests run in CI |
| `mouse-tuner gain-stages` | the conversion gain split into its stages at tt, ss and ff, the model against probes and ammeters on the convert transient, into build/gain_stages (doc/frontend_schematic.md); under a minute on 2 cores, its tests run in CI |
| `mouse-tuner crossings` | every bench of the front end schematic at each crossing of the study (cold ss, hot ff, hot low resistors, ff with high passives, Lg and Ls at ±2 %, each end of the package, the two stacks) and the startup bench with a 1 ms supply ramp, each figure held against every limit, into build/crossings (doc/crossings.md); about a minute on 8 cores, not run in CI |
| `make touchstone` (`mouse-tuner touchstone`) | S11 of the input at each corner into doc/touchstone, for the board; CI checks that it is current |
| `mouse-tuner extracted --rg-ohm OHM` | the match and noise benches at tt, ss and ff with `signoff extract`'s lna_core in place of its schematic, and again with M1's drawn gate resistance, each figure beside the schematic's with its shift, into build/extracted_study (doc/lna_core.md); seconds, not run in CI |
| `mouse-tuner plots --commit HASH` | S11, noise figure and the feedthrough samples of a finished signoff run as SVG into doc/ |

A value refined by simulation goes in design/overrides.toml with the run that justifies it, never in design/frontend.toml, which the sizer writes.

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

The Python packages (Jinja2, NumPy, scikit-rf and pytest) are installed into `.venv` from the Python registry.

Only a run of `signoff run signoff/frontend.toml` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and the block is not signed off.

## Layout of the repository

| Path | Contents |
|---|---|
| `mouse_tuner/` | the package and its command `mouse-tuner` |
| `mouse_tuner/templates/` | Jinja2 templates of the netlists and testbenches |
| `mouse_tuner/ngspice.py` | the one runner of ngspice, with signoff's model lines for each corner |
| `design/frontend.toml` | the design point, written by `mouse-tuner size` with its predicted rows |
| `design/overrides.toml` | values refined by simulation, each with its run |
| `cells/`, `benches/`, `layout/` | generated netlists, decks and Magic Tcl, committed |
| `signoff/` | the sign-off configuration, the specification's limits (a copy of the locked file) and the pending list |
| `tests/` | pytest; `tests/cases/` holds inputs we wrote, `tests/fixtures/` files from elsewhere |
| `doc/` | design notes and the design review table |

Generated files say so in their first line and are made again by `make generate`. Built output (GDS, extraction, waveforms, logs) goes to `build/` and is never committed.
