PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
SIZING = designs/ota3/sizing.json
CELLS = ota3_pair ota3_mirror ota3_load1 ota3_stage1

.PHONY: all setup netlist record layout check-layout tables size signoff test clean

all: netlist record layout check-layout

.venv/bin/python:
	python3 -m venv .venv
	.venv/bin/python -m pip install --quiet --upgrade pip
	.venv/bin/python -m pip install --quiet -e '.[test]'

setup: .venv/bin/python

netlist:
	$(PYTHON) -m serac_miller.cli netlist --sizing $(SIZING) --out cells --benches benches

record:
	$(PYTHON) -m serac_miller.cli nmc-record --out doc/nmc_model.rst

layout:
	$(PYTHON) -m serac_miller.cli layout --sizing $(SIZING) --out build/gds

tables: setup
	$(PYTHON) -m serac_miller.cli tables --out build/tables

size: tables
	$(PYTHON) -m serac_miller.cli size --spec designs/ota3/spec.toml

check-layout: layout
	$(PYTHON) -m serac_miller.cli check-layout $(CELLS:%=build/gds/%.gds)

signoff: setup all
	signoff run signoff/ota3.toml

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
