# iridium-quiet

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := vref iq tc line psrr noise startup loop filter ladder

.PHONY: all build layout images tt test signoff ci pending clean pnp-noise

all: build

# generated files
build: layout
	$(PYTHON) tests/cases/make_cases.py

# drawn cells, GDS into build/gds
layout:
	$(PYTHON) layout/mos.py build/gds
	$(PYTHON) layout/core.py build/gds

# datasheet pictures of the drawn cells
images: layout
	$(PYTHON) layout/snapshot.py build/gds doc/img
	$(PYTHON) layout/snapshot_core.py build/gds/iq_core.gds doc/img/iq_core.png

# whole circuit at the typical corner, one bench at a time
tt: build
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim signoff/iq_vref.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# measurement and generator tests
test: build
	$(PYTHON) tests/test_measure.py
	$(PYTHON) tests/test_body_noise.py

# sign-off of every configuration
signoff: build
	@status=0; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

ci: test signoff pending

clean:
	rm -rf build

# core-only noise of the two PNP units, at tt and 27 C, with the kit's own library
pnp-noise:
	mkdir -p build/pnp_noise
	printf '* PNP unit noise comparison\n.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include ../../benches/pnp_noise.sp\n.end\n' > build/pnp_noise/run.sp
	cd build/pnp_noise && ngspice -b run.sp 2>&1 | grep -E '^(en|vn)_'
