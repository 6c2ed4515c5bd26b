VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TRAIN := build/signoff/guiska.sim.train/spec/train/tt/train.txt

.PHONY: sim test venv stimulus corners clean

sim: venv
	signoff sim signoff/guiska.toml train --corner tt
	$(PYTHON) -m guiska.plots $(TRAIN) build/burst_tt.png --label "schematic, tt, signoff sim train"

test: venv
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

clean:
	rm -rf build
