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

.PHONY: typ codes test pytest signoff blocks p1db crossed corners core core-gds core-plot model clean

# ---------------------------------------------------------------------------
# Channel at typical
# ---------------------------------------------------------------------------
typ:
	@mkdir -p results build
	$(SIGNOFF) sim signoff/halquad.toml sweep --corner tt --samples 0 > build/typ.sweep.log 2>&1 || { tail -20 build/typ.sweep.log; exit 1; }
	$(SIGNOFF) sim signoff/halquad.toml cross --corner tt > build/typ.cross.log 2>&1 || { tail -20 build/typ.cross.log; exit 1; }
	{ echo "# make typ: schematic, corner tt, $$(date -u +%Y-%m-%d)"; \
	  cat build/signoff/halquad.sim.sweep/spec/sweep/tt/post.log build/signoff/halquad.sim.cross/spec/cross/tt/post.log; } > results/typ.txt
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
# Compression record, beam A state 0 at 28 GHz, typical
# ---------------------------------------------------------------------------
p1db:
	@mkdir -p results build
	$(SIGNOFF) sim signoff/halquad.toml p1db --corner tt > build/p1db.log 2>&1 || { tail -20 build/p1db.log; exit 1; }
	{ echo "# make p1db: schematic, corner tt, beam A state 0, $$(date -u +%Y-%m-%d)"; \
	  cat build/signoff/halquad.sim.p1db/spec/p1db/tt/post.log; } > results/p1db.txt
	@cat results/p1db.txt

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
core-gds:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(LAYOUT_PYTHON) layout/core.py

core: core-gds
	$(SIGNOFF) run signoff/hq_core.toml $(CORE_ARGS)
	$(SIGNOFF) sim signoff/halquad.toml quad --corner tt --samples 0 $(CORE_ARGS)

core-plot: core-gds
	$(LAYOUT_PYTHON) layout/plot.py build/gds/hq_core.gds doc/core_layout.png

# ---------------------------------------------------------------------------
# Not built yet
# ---------------------------------------------------------------------------
corners model:
	@echo "make $@ is not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf build
