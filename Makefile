PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

GENERATED := cells/gilbert_quad.spice layout/gilbert_quad.tcl \
	benches/ideal_switch_double.sp benches/ideal_switch_single.sp
SOURCES := $(wildcard mouse_tuner/*.py mouse_tuner/templates/*) design/frontend.toml

.PHONY: all generate layout signoff test tables lna clean

all: signoff

$(BIN)/mouse-tuner: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

generate: $(GENERATED)

$(GENERATED) &: $(SOURCES) $(BIN)/mouse-tuner
	$(BIN)/mouse-tuner generate

layout: build/gds/gilbert_quad.gds

# Magic goes on after an error in a script, so a GDS it did not write fails here.
build/gds/gilbert_quad.gds: layout/gilbert_quad.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gilbert_quad.tcl </dev/null
	test -s $@

signoff: generate layout
	signoff run signoff/frontend.toml

test: $(BIN)/mouse-tuner
	$(BIN)/pytest -q

tables: $(BIN)/mouse-tuner
	$(BIN)/mouse-tuner tables

lna: $(BIN)/mouse-tuner
	$(BIN)/mouse-tuner lna --check

clean:
	rm -rf build
