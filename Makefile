# marfold build, sign-off and tests

SHELL := /bin/bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
APT_PACKAGES := python3-numpy python3-scipy python3-pytest python3-matplotlib python3-venv

.PHONY: all setup netlist layout picture signoff test pending crossings curves start-limit foldback noise surfaces clean

all: netlist

# Debian's numpy, scipy, pytest and matplotlib, seen through a venv so that
# python3 is the same interpreter with any HOME
setup: $(VENV)/.done

$(VENV)/.done:
	@missing=$$(for package in $(APT_PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; fi
	/usr/bin/python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python3 -c "import numpy, scipy, pytest, matplotlib"
	touch $@

# every cell and the top elaborated by ngspice with the kit's models
netlist: setup
	bash scripts/elaborate.sh

# ldo_core drawn by Magic in batch from the kit's device generators
LAYOUT := build/layout/ldo_core.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT)

$(LAYOUT): layout/ldo_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ldo_core.tcl < /dev/null > $(@D)/magic.log 2>&1
	@test -s $@ || { grep -iE 'error|invalid' $(@D)/magic.log | head -20; echo "layout failed: see $(@D)/magic.log"; exit 1; }

# doc/ldo_core_layout.png, drawn from the GDS by KLayout's module
picture: layout
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT) doc/ldo_core_layout.png

signoff: netlist layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

test: setup
	$(VENV)/bin/python3 -m pytest

# each block's bench at the crossings of the ranges, outside CI; results go to
# build/crossings/spec/table.md and are recorded in doc/crossings.rst
CROSSING_BENCHES := function regulation dropout loop loop_light noload limit foldback short start_load start_short \
	startup limit_loop thermal vin_ramp uvlo uvlo_fall
CROSSING_JOBS ?= 4
crossings: netlist layout
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --samples 0 -j $(CROSSING_JOBS) --out build/crossings

# typical curves for the datasheet and the largest current load that starts,
# outside CI; CSVs and pictures land in doc/figures/
CURVE_BENCHES := load_regulation line_regulation startup load_step short loop psr
curves: netlist layout
	signoff sim records/curves.toml $(CURVE_BENCHES) --corner tt --samples 0 -j 2 --out build/curves
	python3 scripts/curves.py curves build/curves/spec doc/figures

start-limit: netlist layout
	signoff sim records/curves.toml start_limit --samples 0 -j 2 --out build/start_limit
	python3 scripts/curves.py start-limit build/start_limit/spec doc/figures

pending:
	@cat signoff/pending

clean:
	rm -rf build

# records on the model, outside CI: CSV and PNG into doc/figures
RECORD_CORNERS := tt_cold tt tt_hot
RECORD_JOBS ?= 3
build/records/.done: netlist layout
	signoff sim records/model.toml model foldback_curve --samples 0 -j $(RECORD_JOBS) --out build/records
	touch $@

foldback: build/records/.done
	python3 scripts/records.py foldback --runs build/records --configuration records/model.toml --corners $(RECORD_CORNERS)

noise: build/records/.done
	python3 scripts/records.py noise --runs build/records --configuration records/model.toml --corners $(RECORD_CORNERS)

SURFACE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
surfaces: netlist layout
	signoff sim signoff/marfold.toml model --samples 0 -j 5 --out build/surfaces
	python3 scripts/records.py surfaces --runs build/surfaces --configuration signoff/marfold.toml --corners $(SURFACE_CORNERS)
