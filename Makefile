VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := build/crossings
CROSSING_CONFIG := $(CROSSINGS)/guiska_crossings.toml
JOBS ?= 2

.PHONY: sim test venv stimulus corners crossings spread trim timing wakeup datasheet clean layout layout-png lef

sim: venv layout
	signoff sim signoff/guiska.toml train --corner tt
	$(PYTHON) -m guiska.plots burst build/burst_tt.png --spec build/signoff/guiska.sim.train/spec \
		--label "the whole macro extracted, signoff sim train"

# the tests and the configurations run side by side, each into its own log, which is printed after it ends;
# any failure fails the target
TESTLOGS := build/test
test: venv layout
	@rm -rf $(TESTLOGS) && mkdir -p $(TESTLOGS); status=0; \
	$(PYTHON) -m pytest -q tests > $(TESTLOGS)/pytest.log 2>&1 & set -- "$$!:pytest"; \
	for config in $(CONFIGS); do \
		signoff run $$config > $(TESTLOGS)/$$(basename $$config .toml).log 2>&1 & set -- "$$@" "$$!:$$config"; \
	done; \
	for entry in "$$@"; do \
		pid=$${entry%%:*}; name=$${entry#*:}; wait $$pid || status=1; \
		if [ "$$name" = pytest ]; then echo "== pytest -q tests"; cat $(TESTLOGS)/pytest.log; \
		else echo "== signoff run $$name"; cat $(TESTLOGS)/$$(basename $$name .toml).log; fi; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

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

# outside CI: pol's setup and hold on the inversion bench at the locked corners. pol rises before the third
# burst (setup) or after the second (hold), and falls before the second burst (setup) or in the third (hold).
TIMING := build/timing
LOCKED := tt,ss_cold,ss_hot,ff_hot,fs_cross
timing: venv layout
	rm -rf $(TIMING) && mkdir -p $(TIMING)
	signoff sim signoff/guiska.toml inversion --corner $(LOCKED) -j $(JOBS) --samples 0 --out $(TIMING)/rise \
		--at poledge=17.2n,17.5n,17.7n,17.8n,11.6n,12n,12.4n | tee $(TIMING)/rise.out
	signoff sim signoff/guiska.toml inversion --corner $(LOCKED) -j $(JOBS) --samples 0 --out $(TIMING)/fall \
		--at polfall=8.6n,8.8n,9n,9.2n | tee $(TIMING)/fall.out
	signoff sim signoff/guiska.toml inversion --corner $(LOCKED) -j $(JOBS) --samples 0 --out $(TIMING)/fall_hold \
		--at polend=19.6n,20n,20.4n | tee $(TIMING)/fall_hold.out

# outside CI: the first burst after power-up at the slow corners and tt, against the wait from the end of a fast
# and of the bench's slow supply ramp to the first din edge, into doc/tables/wakeup.rst
WAKEUP := build/wakeup
WAKEUP_CORNERS := ss_cold,ss_hot,fs_cross,tt
WAKEUP_RAMPS := 1n,2u
WAKEUP_WAITS := 10n,20n,50n,100n,200n,500n,1u
wakeup: venv layout
	rm -rf $(WAKEUP) && mkdir -p $(WAKEUP)
	signoff sim signoff/guiska.toml powerup --corner $(WAKEUP_CORNERS) -j $(JOBS) --samples 0 --out $(WAKEUP)/runs \
		--at ramp=$(WAKEUP_RAMPS) --at wait=$(WAKEUP_WAITS) | tee $(WAKEUP)/powerup.out
	$(PYTHON) -m guiska.datasheet wakeup --runs $(WAKEUP)/runs --corners $(WAKEUP_CORNERS) --ramps $(WAKEUP_RAMPS) \
		--waits $(WAKEUP_WAITS) --run "make wakeup on commit $$(git rev-parse --short HEAD)"

# outside CI: the model at the locked corners and the crossings, each against its own transistor train
spread: venv layout
	rm -rf build/spread build/signoff/guiska_spread.sim.model
	$(PYTHON) -m guiska.spread spread config
	signoff validate build/spread/guiska_spread.toml
	signoff sim build/spread/guiska_spread.toml model --corner $$($(PYTHON) -m guiska.spread spread corners) \
		-j $(JOBS) --samples 0 | tee build/spread/model.out
	$(PYTHON) -m guiska.spread spread table --run "make spread on commit $$(git rev-parse --short HEAD)"

# outside CI: the four trim codes at tt, one signoff sim each, run side by side
trim: venv layout
	rm -rf build/trim build/signoff/guiska_trim.sim.*
	$(PYTHON) -m guiska.spread trim config
	signoff validate build/trim/guiska_trim.toml
	@set -e; for bench in $$($(PYTHON) -m guiska.spread trim benches); do \
		signoff sim build/trim/guiska_trim.toml $$bench --corner tt --samples 0 > build/trim/$$bench.out 2>&1 & \
	done; wait
	cat build/trim/*.out
	$(PYTHON) -m guiska.spread trim table
	$(PYTHON) -m guiska.datasheet trim --run "make trim on commit $$(git rev-parse --short HEAD)"

# datasheet tables and plots from the last signoff run in build/signoff, named by RUN
RUN ?= signoff run on commit $(shell git rev-parse --short HEAD)
datasheet: venv
	$(PYTHON) -m guiska.datasheet tables --run "$(RUN)"
	$(PYTHON) -m guiska.plots burst doc/burst_tt.png --label "the whole macro extracted, $(RUN)"
	$(PYTHON) -m guiska.plots corners doc/spectrum_corners.png --label "the whole macro extracted, $(RUN)"
	$(PYTHON) -m guiska.plots pattern doc/pattern_tt.png --label "the whole macro extracted, $(RUN)"
	$(PYTHON) -m guiska.plots psd doc/psd_tt.png --label "fitted to the whole macro extracted, $(RUN)"

# the drawn blocks: Magic draws each from the kit's device generators (layout/guiska_*.tcl)
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# the macro reads the GDS of the three blocks, so it is drawn last
BLOCKS := guiska_schmitt guiska_core guiska_tank guiska_macro

layout:
	mkdir -p build/layout
	@set -e; for block in $(BLOCKS); do \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl > build/layout/$$block.log 2>&1 \
			|| { tail -20 build/layout/$$block.log; exit 1; }; \
		grep -E "^($$block bbox|wrote)" build/layout/$$block.log; \
	done

# doc/NAME_layout.png is drawn by KLayout from each block's GDS with the kit's layer colours:
#   klayout -zz -r layout/render.py -rd gds=build/layout/NAME.gds -rd png=doc/NAME_layout.png
layout-png: layout
	@set -e; for block in $(BLOCKS); do \
		klayout -zz -r layout/render.py -rd gds=build/layout/$$block.gds -rd png=doc/$${block}_layout.png; \
	done

# the macro's script writes its LEF abstract (pins on metal, an obstruction over the rest) beside its GDS
lef: layout
	@grep -c "^  PIN " build/lef/guiska_macro.lef | xargs echo "pins in build/lef/guiska_macro.lef:"

clean:
	rm -rf build
