# plumbdelay
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
CORNERS ?= tt ss ff
CELLS ?= sg13g2_inv_2 sg13g2_nand3_1 sg13g2_nor2_2 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_buf_8
VARIANTS := spice formula

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

# One BLAS thread per process: the fits run in a process pool, and threaded BLAS made one fit
# slower, not faster
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

CELL_ARGS := $(foreach cell,$(CELLS),--cell $(cell))

.PHONY: bench-solver bench-char all venv fit playback stacks solve classes caps characterise statics calibrate libs paths config report energy doc check test test-first test-second signoff grids clean

all: libs paths config playback stacks solve classes report energy

# project environment
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(STAMP)

# stages, in the order the data flows
# every device and stage pair of the library's cells, whatever CELLS holds, held to the current
# planes of the plain stages along the grid's switching trajectories
fit: caps
	for corner in $(CORNERS); do $(PY) -m plumbdelay fit --corner $$corner || exit 1; done

# the fitted laws as B sources against the transistors, every stage pair
playback: fit
	for corner in $(CORNERS); do $(PY) -m plumbdelay playback --corner $$corner || exit 1; done

# series stacks reduced to one device, held to each stack's own DC sweep
stacks: fit
	for corner in $(CORNERS); do $(PY) -m plumbdelay stacks --corner $$corner || exit 1; done

# the method's error per cell class at a fixed sample of every arc and state
classes: stacks caps
	$(PY) -m plumbdelay classes $(foreach corner,$(CLASS_CORNERS),--corner $(corner))

# the solver against ngspice at points no fit has seen, and against its transient playback in
# ngspice; fails when it misses 5 % or 2 ps
solve: fit caps characterise
	$(PY) -m plumbdelay solve $(foreach corner,$(CORNERS),--corner $(corner)) --chain --form

# every library cell's planes at every corner, with the DC current planes of the plain inverter
# stages, which the fit holds its pair laws to along the switching trajectories and the solver's
# chain check reads; the stacks' current planes cost as much again and only the split in doc reads them
CLASS_CORNERS ?= tt
caps: $(STAMP)
	for corner in $(sort $(CORNERS) $(CLASS_CORNERS)); do $(PY) -m plumbdelay caps --corner $$corner --library --plain-current || exit 1; done

# every cell on its committed grids, under the straight ramp that the formula variant is held to and
# under the driver waveform that the spice library is made with
characterise: $(STAMP)
	for corner in $(CORNERS); do \
	  $(PY) -m plumbdelay characterise --corner $$corner $(CELL_ARGS) || exit 1; \
	  $(PY) -m plumbdelay characterise --corner $$corner --shape driver $(CELL_ARGS) || exit 1; \
	done

# leakage of every input state, and pin capacitance over every state of the other inputs under
# each input shape
statics: characterise
	for corner in $(CORNERS); do \
	  $(PY) -m plumbdelay leakage --corner $$corner $(CELL_ARGS) || exit 1; \
	  $(PY) -m plumbdelay pins --corner $$corner $(CELL_ARGS) || exit 1; \
	  $(PY) -m plumbdelay pins --corner $$corner --shape driver $(CELL_ARGS) || exit 1; \
	done

calibrate: fit stacks caps characterise
	for corner in $(CORNERS); do $(PY) -m plumbdelay calibrate --corner $$corner $(CELL_ARGS) || exit 1; done

# one Liberty library per cell and corner, then one merged library per variant and corner, each read
# in OpenSTA on its own; a formula cell that misses its acceptance is left out and listed in build/report
libs: calibrate characterise statics
	for corner in $(CORNERS); do \
	  $(PY) -m plumbdelay liberty write --variant spice --corner $$corner $(CELL_ARGS) || exit 1; \
	  $(PY) -m plumbdelay liberty write --variant formula --corner $$corner $(CELL_ARGS) || exit 1; \
	  for variant in $(VARIANTS); do \
	    $(PY) -m plumbdelay liberty header --variant $$variant --corner $$corner || exit 1; \
	    $(PY) -m plumbdelay liberty merge --variant $$variant --corner $$corner || exit 1; \
	    $(PY) -m plumbdelay liberty read --variant $$variant --corner $$corner || exit 1; \
	  done; \
	done

# both designs mapped onto every library, and STA's path delays held to ngspice within 10 %
paths: libs
	$(PY) -m plumbdelay paths $(foreach corner,$(CORNERS),--corner $(corner))

# a formula corner gets a lib when its library holds an accepted cell and maps a design
config: paths
	$(PY) -m plumbdelay config

report: libs
	$(PY) -m plumbdelay report $(foreach corner,$(CORNERS),--corner $(corner)) $(CELL_ARGS)

# the published form's cycle energy of inv_2 beside the direct runs' internal energy under the ramp, reported
energy: fit caps characterise
	$(PY) -m plumbdelay energy $(foreach corner,$(CORNERS),--corner $(corner))

# the committed summary of the fits (never run in CI)
doc: libs stacks
	$(PY) -m plumbdelay report $(foreach corner,$(CORNERS),--corner $(corner)) $(CELL_ARGS) --doc doc/fit_summary.md
	for corner in $(CORNERS); do $(PY) -m plumbdelay caps --corner $$corner --library || exit 1; done
	$(PY) -m plumbdelay classes $(foreach corner,$(CORNERS),--corner $(corner)) --doc doc/method_error.md
	$(PY) -m plumbdelay solve $(foreach corner,$(CORNERS),--corner $(corner)) --chain --doc doc/solver_gate.md
	$(PY) -m plumbdelay report $(foreach corner,$(CORNERS),--corner $(corner)) --split doc/formula_misses.md

# Tests and sign-off run after every stage. The tests run in two shares of about equal time, the
# files that run ngspice longest in the first and every other file in the second, so that check can
# run both shares and sign-off side by side on two cores.
TESTS_FIRST := tests/test_step.py tests/test_chains.py tests/test_gate.py tests/test_caps.py tests/test_stages.py \
	tests/test_devices.py tests/test_dc_start.py tests/test_grids.py
TESTS_SECOND := $(filter-out $(TESTS_FIRST),$(sort $(wildcard tests/test_*.py)))

test: test-first test-second

test-first: $(STAMP)
	$(VENV)/bin/pytest -q $(TESTS_FIRST)

test-second: $(STAMP)
	$(VENV)/bin/pytest -q $(TESTS_SECOND)

# runs on the libraries already built; check builds them first. The spice tables are then held to
# signoff's runs at the grid points, and the arcs far from the kit's tables are listed.
signoff:
	@status=0; \
	signoff run signoff/plumbdelay.toml -D variant=formula || status=1; \
	signoff run signoff/plumbdelay.toml -D variant=spice || status=1; \
	$(PY) -m plumbdelay deckdiff build/signoff/plumbdelay-spice/report.json || status=1; \
	$(PY) -m plumbdelay report --reference build/signoff/plumbdelay-spice $(foreach corner,$(CORNERS),--corner $(corner)) || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

check: all
	$(MAKE) -k -j3 --output-sync=target test-first test-second signoff

# solver speed and ngspice budgets (a benchmark, never part of CI)
bench-solver: fit caps
	$(PY) -m plumbdelay bench $(foreach corner,$(CORNERS),--corner $(corner))

# the step rule against a fine step on every cell, and the core-minutes of the whole spice
# characterisation on the committed grids from an empty cache (a benchmark, never part of CI)
bench-char: $(STAMP)
	$(PY) -m plumbdelay bench-char $(foreach corner,$(CORNERS),--corner $(corner))

# probe centres of every grid cell and commit the refined index (never run in CI); inv_2's
# committed grids were refined to the tighter formula share and stay as they are
GRID_CELLS ?= sg13g2_nand3_1 sg13g2_nor2_2 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_buf_8
grids: $(STAMP)
	for corner in $(CORNERS); do \
	  $(PY) -m plumbdelay grids --corner $$corner $(foreach cell,$(GRID_CELLS),--cell $(cell)) || exit 1; \
	done

clean:
	rm -rf build
