# ember-mixer build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build chip test pytest signoff mismatch trim-noise clean layout

all: build

# trim logic for d_cosim
build: build/trim_sar.vvp

build/trim_sar.vvp: rtl/trim_sar.sv
	@mkdir -p build
	iverilog -g2012 -s trim_sar -o $@ $<

# whole circuit at typical: search, hand-over, conversion
chip: build
	signoff sim signoff/ember_mixer.toml chip --corner tt

# drawn core, from the sizes in cells/mixer_core.spice and cells/if_stage.spice
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	$(KLAYOUT_PYTHON) layout/core.py

# project tests, then sign-off on every configuration
test: build layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build layout
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# untrimmed DC offset over 200 fixed-seed mismatch samples (review finding R4)
mismatch: build
	signoff sim signoff/ember_mixer.toml offset_dc --corner tt --samples 200 --out build/mismatch

# trim residual with noisy comparator decisions (second review, case 1)
trim-noise:
	$(PYTHON) model/trim_search.py

# short benches at the 96 process crossings, outside CI (CROSSINGS_JOBS cores, default 6)
.PHONY: crossings
crossings: build
	$(PYTHON) benches/crossings.py $(CROSSINGS_ARGS)

# long benches and conversion at tt, chosen solver against gear, reltol 1e-4 and 1 ps (about 35 minutes on 2 cores)
.PHONY: solver-check
solver-check: build
	$(PYTHON) benches/solver_check.py

clean:
	rm -rf build
