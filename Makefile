# ------------------------------------------------------------------------------
# Makefile
# Karvo: tests, sign-off, typical benches and records
# ------------------------------------------------------------------------------

PYTHON  := build/venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp compress lm dcpower startup driver cm kick cbdiv thermal vcbhold model

.PHONY: all venv test pytest layout extracted layout-png signoff pending sim lm-sweep gmax-bound crossings step-study held am-pm im3 core-current-density touchstone plots clean

all: test

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: build/venv/.installed

build/venv/.installed: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# The kit's PCell library writes fixed file names into the temporary folder
# whenever KLayout starts with its technology, so two trees drawing or
# extracting at once (the planted faults' copies) each take their own folder.
OWN_TMP := TMPDIR=$(CURDIR)/build/layout/tmp
KLAYOUT := $(OWN_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# always rebuilt, so a patched copy of the generator never keeps an old GDS
layout:
	mkdir -p build/layout/tmp
	$(KLAYOUT) -r layout/karvo_core.py

# the benches probe the core's arrays and MIMs by their schematic names
# regroup.py needs no package, so a planted fault's copy rebuilds this
# without the venv
extracted: layout
	$(OWN_TMP) signoff extract signoff/karvo_core.toml
	python3 layout/regroup.py build/extracted/karvo_core.spice cells/karvo_core.sp build/layout/karvo_core.spice

layout-png: layout
	$(KLAYOUT) -r layout/karvo_core_png.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# pytest exits 5 when it collected nothing, which must not pass
pytest: venv
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest ran no test"; exit 1; fi; exit $$status

# every configuration runs, and the target fails if any of them failed
signoff: venv
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

test: pytest extracted
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# ------------------------------------------------------------------------------
# Design work
# ------------------------------------------------------------------------------

# a missed row makes signoff sim exit 1, so every bench runs before the
# status is returned
sim: venv extracted
	@status=0; \
	for bench in $(BENCHES) bias; do \
		signoff sim signoff/karvo.toml $$bench --corner tt || status=1; \
	done; \
	echo; echo "== results at tt (extracted core)"; \
	head -n 2 build/signoff/karvo.sim.sp/spec/table.md; \
	for bench in $(BENCHES) bias; do tail -n +3 build/signoff/karvo.sim.$$bench/spec/table.md; done; \
	exit $$status

lm-sweep: venv extracted
	$(PYTHON) -m karvo.lm_sweep

gmax-bound: venv extracted
	$(PYTHON) -m karvo.gmax_bound

crossings: venv extracted
	$(PYTHON) -m karvo.crossings

# the compress deck at tt at its step, twice it and half of it
step-study: venv extracted
	$(PYTHON) -m karvo.step_study

# The ramp's peak-PAE level and 1 dB either side, each held 65 ns from rest at
# tt in its own ngspice run, three side by side. The peak level's settled
# junction temperatures become benches/held_preset.sp for the CI bench held,
# and only after that deck, run from them, meets its rows. The record is
# written even when a level fails or does not settle, and the target then
# fails.
held: venv extracted
	$(PYTHON) -m karvo.held

# the model fitted at tt, slow_hot and fast_cold, swept from 160 to 180 GHz
am-pm: venv extracted
	$(PYTHON) -m karvo.records am-pm

# two tones 100 MHz and 1 GHz apart at 170 GHz, from the same fit
im3: venv extracted
	$(PYTHON) -m karvo.records im3

# ------------------------------------------------------------------------------
# Current density of the drawn core
# ------------------------------------------------------------------------------

# The currents come from the compress bench at tt, whose ramp ends about
# 3 dB past saturation and draws about 1.55 times the rest current there. The
# fast corners draw up to twice the rest current at the same drive, which
# signoff/pending lists. signoff sim exits 1 while a row misses, so its status
# is not the verdict; the record is written even when a path is over its
# limit, a unit is far from a tie or a figure is missing, and the target then
# fails.
CURRENT_RUNS := build/current_density

core-current-density: venv extracted
	-signoff sim signoff/karvo.toml compress --corner tt \
		--samples 0 --out $(CURRENT_RUNS) > $(CURRENT_RUNS).log 2>&1
	$(PYTHON) -m karvo.current_density build/layout/karvo_core.gds $(CURRENT_RUNS) \
		--out doc/records/core_current_density.txt

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Datasheet: Touchstone files and plots
# ------------------------------------------------------------------------------

CORNERS     := tt slow_cold slow_hot fast_cold fast_hot
TOUCHSTONES := $(CORNERS:%=build/touchstone/karvo_%.s2p)

# the sp bench runs again at every corner
touchstone: venv extracted
	$(PYTHON) -m karvo.touchstone $(CORNERS)

# make plots reuses the sp runs that make touchstone left, and runs only the
# corners that have none
$(TOUCHSTONES): build/touchstone/karvo_%.s2p: | venv extracted
	$(PYTHON) -m karvo.touchstone $*

plots: venv extracted $(TOUCHSTONES)
	$(PYTHON) -m karvo.plots datasheet
