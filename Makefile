PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

BENCHES := $(foreach bench,match noise convert twotone switching startup,benches/$(bench).sp)
DRAWN := gilbert_quad lna_core reference
GENERATED := cells/reference.spice cells/lna_core.spice cells/gilbert_quad.spice cells/frontend.spice \
	$(foreach cell,$(DRAWN),layout/$(cell).tcl) $(BENCHES) \
	benches/ideal_switch_double.sp benches/ideal_switch_single.sp
SOURCES := $(wildcard mouse_tuner/*.py mouse_tuner/layout/*.py mouse_tuner/templates/*) design/frontend.toml
TABLES := $(foreach device,nfet_01v8_lvt pfet_01v8_lvt,$(foreach corner,tt ss ff,build/tables/$(device)_$(corner).npz))

.PHONY: all size generate touchstone compare layout pictures signoff test tables lna clean

all: size signoff

$(BIN)/mouse-tuner: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

generate: $(GENERATED)

# The package is installed editable from the tree that made .venv, so a copy of the project (a
# fault's) runs it with python -m to generate from its own sources.
$(GENERATED) &: $(SOURCES) $(BIN)/mouse-tuner
	$(BIN)/python -m mouse_tuner.cli generate

# S11 of the input at each corner for the board, from the match bench's network
touchstone: $(BIN)/mouse-tuner
	$(BIN)/mouse-tuner touchstone

# the sizer's predictions against simulations of the schematic
compare: $(BIN)/mouse-tuner
	$(BIN)/mouse-tuner compare

layout: $(foreach cell,$(DRAWN),build/gds/$(cell).gds)

# Magic goes on after an error in a script, so a GDS it did not write fails here.
build/gds/%.gds: layout/%.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@

# KLayout's own Python draws the pictures, because the venv has no klayout module.
pictures: $(foreach cell,$(DRAWN),doc/pictures/$(cell).png)

doc/pictures/%.png: build/gds/%.gds mouse_tuner/layout/render.py
	mkdir -p $(@D)
	$(PYTHON_EXE) mouse_tuner/layout/render.py $< $@

signoff: generate layout
	signoff run signoff/frontend.toml

# The model tests run on the full tables.
test: $(BIN)/mouse-tuner $(TABLES)
	$(BIN)/pytest -q

tables: $(TABLES)

$(TABLES) &: mouse_tuner/tables.py mouse_tuner/templates/tables.sp.j2 | $(BIN)/mouse-tuner
	$(BIN)/mouse-tuner tables

# design/frontend.toml is committed, and its date says nothing about its sources, so the sizer
# always runs.
size: $(BIN)/mouse-tuner $(TABLES)
	$(BIN)/mouse-tuner size

lna: $(BIN)/mouse-tuner
	$(BIN)/mouse-tuner lna --check

clean:
	rm -rf build
