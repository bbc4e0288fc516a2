# ---------------------------------------------------------------------------
# Makefile    halquad build, benches and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
KLAYOUT_PATH  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_ARGS     ?=
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: typ codes test pytest signoff blocks p1db crossed corners corners-record core core-gds core-plot model clean

# ---------------------------------------------------------------------------
# Channel at typical
# ---------------------------------------------------------------------------
typ: core-gds
	@mkdir -p results build/typ
	@tools/watch.sh "sweep tt" build/typ/sweep.log 128 build/typ/sweep/spec/sweep/tt/sweep.csv -- \
	  $(SIGNOFF) sim signoff/halquad.toml sweep --corner tt --samples 0 -j 1 --out build/typ/sweep \
	  || { tail -20 build/typ/sweep.log; exit 1; }
	@tools/watch.sh "cross tt" build/typ/cross.log 128 build/typ/cross/spec/cross/tt/cross.csv -- \
	  $(SIGNOFF) sim signoff/halquad.toml cross --corner tt --samples 0 -j 1 --out build/typ/cross \
	  || { tail -20 build/typ/cross.log; exit 1; }
	@{ echo "# make typ: schematic blocks with the drawn core extracted (capacitance only), corner tt, $$(date -u +%Y-%m-%d)"; \
	  cat build/typ/sweep/spec/sweep/tt/post.log build/typ/cross/spec/cross/tt/post.log; } > results/typ.txt
	@cat results/typ.txt

# ---------------------------------------------------------------------------
# State tables
# ---------------------------------------------------------------------------
codes:
	@mkdir -p build
	$(SIGNOFF) sim signoff/halquad.toml characterise --corner tt > build/codes.log 2>&1 || { tail -20 build/codes.log; exit 1; }
	$(PYTHON) tools/codes.py build/signoff/halquad.sim.characterise/spec/characterise/tt/characterisation.csv --out codes

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: core-gds
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config || exit 1; \
	  echo "signoff wall time: $$(( $$(date +%s) - start )) s"; \
	done

# ---------------------------------------------------------------------------
# Block benches, by hand
# ---------------------------------------------------------------------------
blocks:
	@for deck in benches/blocks/*.sp; do tools/blockrun.sh $$deck tt > /dev/null || exit 1; echo "ran $$deck"; done

# ---------------------------------------------------------------------------
# Compression record, both beams, every state, 28 and 39 GHz, typical
# ---------------------------------------------------------------------------
# One run of benches/records.toml a state and band, P1DB_JOBS runs (one
# ngspice each) at a time. tools/p1db_table.py writes results/p1db.txt and
# exits 1 when any run or beam failed.
P1DB_JOBS   ?= 3
P1DB_STATES := $(shell seq 0 31)
P1DB_BANDS  := 28 39
P1DB_RUN    := $(SIGNOFF) sim benches/records.toml p1db_states --corner tt --samples 0 -j 1 --at state=STATE --at band=BAND --out build/p1db_all/STATE_BAND

p1db: core-gds
	@rm -rf build/p1db_all
	@mkdir -p results build/p1db_all
	@echo "== make p1db: $(words $(P1DB_BANDS)) bands, $(words $(P1DB_STATES)) states, $(P1DB_JOBS) runs at a time"
	@for band in $(P1DB_BANDS); do for state in $(P1DB_STATES); do echo "$$state $$band"; done; done | \
	  P1DB_RUN="$(P1DB_RUN)" xargs -L 1 -P $(P1DB_JOBS) tools/p1db_run.sh build/p1db_all
	@$(PYTHON) tools/p1db_table.py build/p1db_all --out results/p1db.txt --command "$(P1DB_RUN)" \
	  --bands $(P1DB_BANDS) --states $(words $(P1DB_STATES))

# ---------------------------------------------------------------------------
# Crossed corners, once, outside CI
# ---------------------------------------------------------------------------
CROSSED         := slow_cold_high fast_hot_low slow_bcs_cold slow_bcs_hot fast_wcs_cold fast_wcs_hot
CROSSED_BENCHES := quad headroom bias power sweep_phase

crossed: core-gds
	@mkdir -p results build/crossed
	@for corner in $(CROSSED); do ( for bench in $(CROSSED_BENCHES); do \
	  echo "== $$bench at $$corner"; \
	  $(SIGNOFF) sim benches/crossed.toml $$bench --corner $$corner --samples 0 -j 1 \
	    --out build/crossed/$$corner.$$bench > build/crossed/$$corner.$$bench.log 2>&1; \
	  grep -E "^$$bench $$corner|^row |rror" build/crossed/$$corner.$$bench.log; \
	done > build/crossed/$$corner.txt; echo "crossed: $$corner done" ) & done; wait
	@{ echo "# make crossed: $(CROSSED_BENCHES) at the crossed corners of benches/crossed.toml, no mismatch, $$(date -u +%Y-%m-%d)"; \
	  echo "# hq_core is its extraction (capacitance only); the other blocks are schematic"; \
	  for corner in $(CROSSED); do cat build/crossed/$$corner.txt; done; } > results/crossed.txt
	@cat results/crossed.txt

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------
# core-gds writes build/gds/hq_core.gds from spice/hq_core.sp; core signs it
# off and runs the channel's quadrature bench on its extraction. CORE_ARGS
# passes sign-off options, such as -j 2 on a shared machine.
# The kit's PCell library writes and deletes a fixed file in the temporary
# folder when it loads, so two layout builds at once (the two F1 fault
# entries, say) break each other; each build gets a folder of its own.
core-gds:
	@tmp=$$(mktemp -d) && \
	  KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$tmp $(LAYOUT_PYTHON) layout/core.py; \
	  status=$$?; rm -rf $$tmp; exit $$status

core: core-gds
	$(SIGNOFF) run signoff/hq_core.toml $(CORE_ARGS)
	$(SIGNOFF) sim signoff/halquad.toml quad --corner tt --samples 0 $(CORE_ARGS)

core-plot: core-gds
	$(LAYOUT_PYTHON) layout/plot.py build/gds/hq_core.gds doc/core_layout.png

# ---------------------------------------------------------------------------
# Datasheet plots
# ---------------------------------------------------------------------------
# matplotlib is pinned in its own environment under build/, installed with
# a private HOME and no cache, so neither the user's files nor the system's
# site-packages take part. The cross-state map and the array pattern are
# drawn last, from the model bench's run folder. Without its files the
# target stops there and names the missing one.
PLOTS_VENV      := build/plots/venv
PLOTS_STAMP     := $(PLOTS_VENV)/matplotlib-3.10.8.stamp
PLOTS_ENV       := HOME=$(CURDIR)/build/plots/home MPLCONFIGDIR=$(CURDIR)/build/plots/mplconfig PIP_NO_CACHE_DIR=1
PLOTS_PYTHON    := $(PLOTS_ENV) $(PLOTS_VENV)/bin/python
PLOTS_SWEEP     := build/plots/sweep_phase/spec/sweep_phase/tt
PLOTS_BAND      := build/plots/band/spec/band/tt
PLOTS_MODEL_RUN ?= build/model/spec/model/tt

.PHONY: plots

$(PLOTS_STAMP):
	rm -rf $(PLOTS_VENV)
	@mkdir -p build/plots/home
	$(PYTHON) -m venv $(PLOTS_VENV)
	$(PLOTS_PYTHON) -m pip install --disable-pip-version-check -q matplotlib==3.10.8
	touch $@

plots: core-gds $(PLOTS_STAMP)
	@mkdir -p doc/plots build/plots/home
	$(SIGNOFF) sim signoff/halquad.toml sweep_phase --corner tt --samples 0 -j 1 --out build/plots/sweep_phase \
	  > build/plots/sweep_phase.log 2>&1 || { tail -20 build/plots/sweep_phase.log; exit 1; }
	$(SIGNOFF) sim benches/plots.toml band --corner tt --samples 0 -j 1 --out build/plots/band \
	  > build/plots/band.log 2>&1 || { tail -20 build/plots/band.log; exit 1; }
	$(PLOTS_PYTHON) tools/plots/states.py $(PLOTS_SWEEP) doc/plots/states.png
	$(PLOTS_PYTHON) tools/plots/constellation.py $(PLOTS_SWEEP) doc/plots/constellation.png
	$(PLOTS_PYTHON) tools/plots/band.py $(PLOTS_BAND) doc/plots/band.png
	$(PLOTS_PYTHON) tools/plots/cross_map.py $(PLOTS_MODEL_RUN) doc/plots/cross_map.png
	$(PLOTS_PYTHON) tools/plots/array.py $(PLOTS_MODEL_RUN) doc/plots/array.png

# ---------------------------------------------------------------------------
# Datasheet characteristics
# ---------------------------------------------------------------------------
# The table is read from the values that the last full sign-off run left
# behind, so make signoff (or make test) must have run first.
DATASHEET_VALUES ?= build/signoff/halquad/spec/values.csv

.PHONY: datasheet

datasheet:
	$(PYTHON) tools/datasheet.py $(DATASHEET_VALUES) --config signoff/halquad.toml \
	  --pending signoff/pending --run "signoff run signoff/halquad.toml" --out doc/characteristics.rst

# ---------------------------------------------------------------------------
# Corner grid, once, outside CI
# ---------------------------------------------------------------------------
# The cross bench (transistors) and the model bench (block runs, the model,
# and beam A's transistor sweep at 28 GHz) run at each of the 27 corners of
# benches/corners.toml, and the quad bench with 30 mismatch samples at tt,
# CORNERS_JOBS runs (one ngspice each) at a time. results/corners.txt holds
# both tables with their failures; the target exits 1 when any run fails or
# misses a limit.
CORNERS_JOBS ?= 3
GRID         := $(foreach process,ss tt ff,$(foreach supply,3v135 3v3 3v465,$(foreach temp,m40 27 85,$(process)_$(supply)_$(temp))))
MODEL_RUNS   := $(foreach corner,$(GRID),$(corner)=build/corners/$(corner).model/spec/model/$(corner))

corners: core-gds
	@mkdir -p results build/corners
	@echo "== make corners: cross and model at $(words $(GRID)) corners, quad with 30 samples at tt, $(CORNERS_JOBS) at a time"
	@{ echo "quad tt 30 tt.quad"; for corner in $(GRID); do echo "cross $$corner 0 $$corner"; echo "model $$corner 0 $$corner.model"; done; } | \
	  xargs -L 1 -P $(CORNERS_JOBS) tools/corners_run.sh
	@$(MAKE) --no-print-directory corners-record

# the record alone, from the run folders under build/corners
corners-record:
	@$(PYTHON) tools/corners.py --folder build/corners --limits signoff/halquad.limits.toml \
	  --mismatch tt.quad --out build/corners/transistors.txt $(GRID); transistors=$$?; \
	  { cat build/corners/transistors.txt; echo; echo "Model bench at the same corners:"; \
	    echo "# model: signoff sim benches/corners.toml model --corner NAME --samples 0 -j 1 --out build/corners/NAME.model"; \
	    echo "# Every column is the model's, with parameters fitted to block runs at that corner, except tr_28:"; \
	    echo "# beam A's rms phase error at 28 GHz from its transistor sweep (schematic blocks, drawn core extracted)."; \
	    echo; $(PYTHON) tools/model_record.py --table $(MODEL_RUNS); } > results/corners.txt; model=$$?; \
	  cat results/corners.txt; [ $$transistors -eq 0 ] && [ $$model -eq 0 ]

# ---------------------------------------------------------------------------
# Behavioural model at typical
# ---------------------------------------------------------------------------
# The model bench fits the model to block runs at tt, runs it in Icarus and
# Verilator, and compares it with beam A's transistor sweep at 28 GHz.
model: core-gds
	@mkdir -p results build
	@echo "== model bench at tt: 6 fit points and 32 states of beam A (ngspice), then the model in Icarus and Verilator"
	@tools/watch.sh "model tt" build/model.log 38 "build/model/spec/model/tt/*_[0-9]*.txt" -- \
	  $(SIGNOFF) sim signoff/halquad.toml model --corner tt --samples 0 -j 1 --out build/model \
	  || { tail -20 build/model.log; exit 1; }
	@{ echo "# make model: model/halquad.sv in Icarus and Verilator, parameters fitted to block runs at tt, $$(date -u +%Y-%m-%d)"; \
	  echo "# the block runs and the transistor column are schematic blocks with the drawn core extracted (capacitance only)"; \
	  echo "# the model column, the map and the array figures come from the model"; \
	  echo; $(PYTHON) tools/model_record.py tt=build/model/spec/model/tt; } > results/model.txt
	@cat results/model.txt

clean:
	rm -rf build
