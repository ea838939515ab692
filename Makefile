# ------------------------------------------------------------------------------
# Makefile
# Karvo: tests, sign-off, typical benches and records
# ------------------------------------------------------------------------------

PYTHON  := build/venv/bin/python
CORNERS := tt slow_cold slow_hot fast_cold fast_hot
comma   := ,
space   := $(subst ,, )
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sp compress lm dcpower startup driver cm kick cbdiv thermal vcbhold held model

.PHONY: all venv test pytest layout passives-drc extracted layout-png signoff pending sim lm-sweep gmax-bound crossings step-study held am-pm im3 core-current-density touchstone plots clean em-venv em em-lm em-out-xfmr em-mesh-check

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
# the drawn L_m joins and output transformer read the core's pads
layout:
	mkdir -p build/layout/tmp
	$(KLAYOUT) -r layout/karvo_core.py
	$(KLAYOUT) -r layout/karvo_lm_coil.py
	$(KLAYOUT) -r layout/karvo_out_xfmr.py
	$(KLAYOUT) -r layout/karvo_output_stage.py

# signoff's lvs and pex need a device in a cell's schematic, which a drawn
# coil has none of, so the structures are checked with the core by the kit's
# DRC deck on one thread; karvo/drc.py then reads rules M1.e and TV1.d in
# full, which the deck passes in part
PASSIVES_DRC := $(PYTHON) -m karvo.drc build/layout/karvo_output_stage.gds karvo_output_stage --folder build/drc/output_stage

passives-drc: venv layout
	$(PASSIVES_DRC)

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

# extracted has drawn the layout that the DRC reads
test: pytest extracted
	@status=0; echo "== passives DRC"; $(PASSIVES_DRC) || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# ------------------------------------------------------------------------------
# Design work
# ------------------------------------------------------------------------------

# The benches run side by side, as many at once as there are cores. Each
# signoff sim takes one core (-j 1), so the mismatch samples of sp and
# dcpower queue within their own bench instead of crowding the others. A
# missed row makes signoff sim exit 1, so every bench runs before the status
# is returned. Outputs and tables are printed in the order of BENCHES once
# all have finished. A bench's old table is removed first, so a run that
# fails before signoff empties its folder can't show one.
SIM_BENCHES := $(BENCHES) bias
SIM_LOGS    := build/sim

sim: venv extracted
	@rm -rf $(SIM_LOGS); mkdir -p $(SIM_LOGS); \
	printf '%s\n' $(SIM_BENCHES) | xargs -n 1 -P "$$(nproc)" sh -c ' \
		start=$$(date +%s); rm -f build/signoff/karvo.sim."$$1"/spec/table.md; \
		signoff sim signoff/karvo.toml "$$1" --corner tt -j 1 > $(SIM_LOGS)/"$$1".log 2>&1; \
		code=$$?; echo $$code > $(SIM_LOGS)/"$$1".status; \
		echo "== $$1 finished in $$(( $$(date +%s) - start )) s, exit $$code"' sim; \
	status=0; \
	for bench in $(SIM_BENCHES); do \
		echo; echo "== signoff sim $$bench"; cat $(SIM_LOGS)/$$bench.log; \
		[ "$$(cat $(SIM_LOGS)/$$bench.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo; echo "== results at tt (extracted core)"; \
	for bench in $(SIM_BENCHES); do \
		table=build/signoff/karvo.sim.$$bench/spec/table.md; \
		if [ -f $$table ]; then head -n 2 $$table; break; fi; \
	done; \
	for bench in $(SIM_BENCHES); do \
		table=build/signoff/karvo.sim.$$bench/spec/table.md; \
		if [ -f $$table ]; then tail -n +3 $$table; \
		else echo "| $$bench: no table, the run failed (see $(SIM_LOGS)/$$bench.log) |"; status=1; fi; \
	done; \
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

# The currents come from the compress and vcbhold benches at the five
# corners: the ramp ends at the rated input of 8 dBm available, where tt
# reaches Psat, and vcbhold holds that input for 10 ns. Each run's least
# margin is listed, and the paths are solved once more at the greatest
# current of each kind over the runs. signoff sim exits 1 while a
# row misses, so its status is not the verdict; the record is written even
# when a path is over its limit, a unit is far from a tie or a figure is
# missing, and the target then fails.
CURRENT_RUNS := build/current_density

core-current-density: venv extracted
	-signoff sim signoff/karvo.toml compress vcbhold --corner $(subst $(space),$(comma),$(CORNERS)) \
		--samples 0 -j 5 --out $(CURRENT_RUNS) > $(CURRENT_RUNS).log 2>&1
	$(PYTHON) -m karvo.current_density build/layout/karvo_core.gds $(CURRENT_RUNS) \
		--out doc/records/core_current_density.txt

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Datasheet: Touchstone files and plots
# ------------------------------------------------------------------------------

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

# ------------------------------------------------------------------------------
# EM structures (never in CI)
# ------------------------------------------------------------------------------

# EMerge lives in a venv of its own (about 2.3 GB). Its stamp sits beside the
# venv, so the venv is reinstalled only when em/requirements.txt is newer.
# Each solve holds the machine's EM lock, so that one large solve at a time
# is in memory, and runs on two threads.
EM_PYTHON := build/em-venv/bin/python
EM_LOCK   := flock /tmp/karvo-em.lock

em-venv: build/em-venv.stamp

build/em-venv.stamp: em/requirements.txt
	test -x $(EM_PYTHON) || python3 -m venv build/em-venv
	$(EM_PYTHON) -m pip install --quiet --disable-pip-version-check -r em/requirements.txt
	touch $@

em: em-lm em-out-xfmr

# The fit runs after a failed sweep too, so that its record gives the reason,
# and the target then fails.
em-lm: em-venv venv layout
	@status=0; \
	$(EM_LOCK) $(EM_PYTHON) em/lm_coil.py || status=1; \
	$(PYTHON) -m karvo.em_fit build/em/lm_coil.json --record doc/records/em_lm_coil || status=1; \
	exit $$status

# the output transformer's p half with the outp bus it leaves from
em-out-xfmr: em-venv venv layout
	@status=0; \
	$(EM_LOCK) $(EM_PYTHON) em/out_xfmr.py || status=1; \
	$(PYTHON) -m karvo.em_fit build/em/out_xfmr.json --record doc/records/em_out_xfmr || status=1; \
	exit $$status

# the sweep's mesh against a finer one on the coil's metal at 60, 170 and 280 GHz
em-mesh-check: em-venv layout
	$(EM_LOCK) $(EM_PYTHON) em/mesh_check.py
