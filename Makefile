# iridium-quiet

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := vref iq tc line psrr noise startup loop filter ladder leak timer

.PHONY: all build layout images plots datasheet tt test model-test signoff ci pending clean pnp-noise crossings spread

all: build

# generated files
build: layout
	$(PYTHON) tests/cases/make_cases.py

# drawn cells, GDS into build/gds
layout:
	$(PYTHON) layout/draw.py build/gds

# datasheet pictures of the drawn cells
images: layout
	$(PYTHON) layout/snapshot.py build/gds doc/img

# datasheet plots from a run's bench files
# pip gets no cache and matplotlib its own config folder, because HOME may be empty.
RUN ?= build/signoff/iq_vref
OUT ?= doc/img
PLOT_VENV := build/plot-venv
PLOT_ENV := PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 MPLCONFIGDIR=$(CURDIR)/$(PLOT_VENV)/mplconfig

$(PLOT_VENV)/bin/python:
	$(PYTHON) -m venv $(PLOT_VENV)

plots: $(PLOT_VENV)/bin/python
	$(PLOT_ENV) $(PLOT_VENV)/bin/pip install matplotlib
	$(PLOT_ENV) $(PLOT_VENV)/bin/python scripts/plots.py $(RUN) $(OUT) $(if $(RUN_NAME),--name "$(RUN_NAME)")

# characteristics table of doc/datasheet.md from a run's values.csv
datasheet:
	$(PYTHON) scripts/datasheet_table.py $(RUN)/spec/values.csv $(if $(RUN_NAME),--run "$(RUN_NAME)")

# whole circuit at the typical corner, the benches side by side on the machine's cores
JOBS ?= $(shell nproc)
tt: build
	$(SIGNOFF) sim signoff/iq_vref.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS)

# every bench at the crossings that the locked corners leave out, outside CI
CROSSING_BENCHES := vref iq psrr filter loop ladder startup noise
crossings: build
	@mkdir -p build/crossings
	@status=0; \
	for corner in ff_high_r ss_low_r; do \
		$(SIGNOFF) sim signoff/iq_crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
			--at vdd=1.62,1.98 --at temp=-40,105 --out build/crossings/$$corner || status=1; \
		$(SIGNOFF) sim signoff/iq_crossings.toml tc --corner $$corner --samples 0 \
			--at vdd=1.62,1.98 --out build/crossings/$${corner}_tc || status=1; \
		$(SIGNOFF) sim signoff/iq_crossings.toml line --corner $$corner --samples 0 \
			--at temp=-40,105 --out build/crossings/$${corner}_line || status=1; \
	done; \
	$(SIGNOFF) sim signoff/iq_vref.toml $(CROSSING_BENCHES) --corner fast_hot --samples 0 \
		--at vdd=1.62 --at temp=-40,105 --out build/crossings/fast_hot_1v62 || status=1; \
	$(SIGNOFF) sim signoff/iq_vref.toml tc --corner fast_hot --samples 0 \
		--at vdd=1.62 --out build/crossings/fast_hot_1v62_tc || status=1; \
	exit $$status

# TC slope of each corner element alone at the typical corner, outside CI, into build/spread
spread: build
	@mkdir -p build/spread
	$(SIGNOFF) sim benches/spread.toml tc --corner tt,tt_high_r,tt_low_r,ss_typical_r,ff_typical_r \
		--samples 0 -j 2 --out build/spread/corners
	$(SIGNOFF) sim benches/spread.toml tc --corner tt --at vdd=1.62,1.98 --samples 0 -j 2 --out build/spread/supply

# measurement and generator tests
test: build model-test
	$(PYTHON) tests/test_measure.py
	$(PYTHON) tests/test_poly_body.py
	$(PYTHON) tests/test_blocks.py

# real-number model in Icarus
model-test:
	$(PYTHON) tests/test_model.py

# sign-off of every configuration, side by side, each log printed whole once all are done
signoff: build
	@mkdir -p build/logs
	@start=$$(date +%s); pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== starting $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; for entry in $$pids; do \
		wait $${entry%%:*} || status=1; \
	done; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== $(SIGNOFF) run $$config"; \
		cat build/logs/$$name.log; \
	done; \
	echo "== sign-off took $$(( $$(date +%s) - start )) s"; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "nothing is pending"; fi

ci: test signoff pending

clean:
	rm -rf build

# core-only noise of the two PNP units, at tt and 27 C, with the kit's own library
# Only the PNPs' flicker is compared here, so the resistors carry neither body noise nor the body TC.
pnp-noise:
	mkdir -p build/pnp_noise
	printf '* PNP unit noise comparison\n.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include ../../benches/pnp_noise.sp\n.end\n' > build/pnp_noise/run.sp
	cd build/pnp_noise && ngspice -b run.sp 2>&1 | grep -E '^(en|vn)_'
