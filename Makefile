VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TRAIN := build/signoff/guiska.sim.train/spec/train/tt/train.txt
CROSSINGS := build/crossings
CROSSING_CONFIG := $(CROSSINGS)/guiska_crossings.toml
JOBS ?= 2

.PHONY: sim test venv stimulus corners crossings clean layout layout-png

sim: venv layout
	signoff sim signoff/guiska.toml train --corner tt
	$(PYTHON) -m guiska.plots $(TRAIN) build/burst_tt.png --label "guiska_core extracted, tt, signoff sim train"

test: venv layout
	$(PYTHON) -m pytest -q tests
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done
	@echo "== signoff/pending"; cat signoff/pending

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

stimulus:
	python3 -m guiska.stimulus

corners: venv
	signoff sim signoff/guiska.toml train --corner tt,ss_cold,ss_hot,ff_hot -j 4

# outside CI: a voided run shows as failed in the table, so the loop goes on past it
crossings: venv
	rm -rf $(CROSSINGS)
	$(PYTHON) -m guiska.crossings config
	signoff validate $(CROSSING_CONFIG)
	@set -e; corners=$$($(PYTHON) -m guiska.crossings corners); \
	for bench in $$($(PYTHON) -m guiska.crossings benches); do \
		echo "== signoff sim $(CROSSING_CONFIG) $$bench --corner $$corners -j $(JOBS) --samples 0"; \
		signoff sim $(CROSSING_CONFIG) $$bench --corner $$corners -j $(JOBS) --samples 0 | tee $(CROSSINGS)/$$bench.out; \
	done
	$(PYTHON) -m guiska.crossings table

# guiska_core's layout: Magic draws it from the kit's device generators (layout/guiska_core.tcl)
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/guiska_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -E "^(guiska_core bbox|wrote)" build/layout/magic.log

# doc/guiska_core_layout.png is drawn by KLayout from the GDS with the kit's layer colours:
#   klayout -zz -r layout/render.py -rd gds=build/layout/guiska_core.gds -rd png=doc/guiska_core_layout.png
layout-png: layout
	klayout -zz -r layout/render.py -rd gds=build/layout/guiska_core.gds -rd png=doc/guiska_core_layout.png

clean:
	rm -rf build
