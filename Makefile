# ember-mixer build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build chip test pytest signoff mismatch trim-noise clean layout tools packages

all: build

# trim logic for d_cosim
build: build/trim_sar.vvp

build/trim_sar.vvp: rtl/trim_sar.sv
	@mkdir -p build
	iverilog -g2012 -s trim_sar -o $@ $<

# machine's tools and the Python packages of requirements.txt
tools:
	@for tool in ngspice iverilog signoff; do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH; install it before running the benches" >&2; exit 1; }; \
	done
	@$(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || { echo "make: $(KLAYOUT_PYTHON) has no klayout module; set PYTHON_EXE to a Python that has it" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "make: no IHP SG13G2 kit under PDK_ROOT ($$PDK_ROOT)" >&2; exit 1; }

packages:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole circuit at typical: search, hand-over, conversion
chip: tools packages build layout
	benches/run_chip.sh

# drawn core, from the sizes in cells/mixer_core.spice and cells/if_stage.spice
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	$(KLAYOUT_PYTHON) layout/core.py

# project tests, then sign-off on every configuration
test: tools packages build layout pytest signoff

pytest: packages
	$(PYTHON) -m pytest -q tests

signoff: build layout
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# untrimmed DC offset over 200 fixed-seed mismatch samples, LO at rest
MISMATCH_JOBS ?= 4
mismatch: build layout
	signoff sim signoff/ember_mixer.toml offset_dc --corner tt --samples 200 -j $(MISMATCH_JOBS) --out build/mismatch
	$(PYTHON) benches/spread.py build/mismatch/spec/offset_dc --figure offset_signed_mv --figure if_level_v --out build/mismatch/spread.md

# LO feedthrough and the LO-on offset over 100 fixed-seed mismatch samples at fast (about 65 CPU-minutes)
.PHONY: leak-mismatch
leak-mismatch: build layout
	signoff sim signoff/ember_mixer.toml leak --corner fast --samples 100 -j $(MISMATCH_JOBS) --out build/leak_mismatch
	$(PYTHON) benches/spread.py build/leak_mismatch/spec/leak --figure lo_dbm --figure offset_lo_on_mv --limit lo_dbm=-33 --out build/leak_mismatch/spread.md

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

# datasheet: gain against IF frequency at tt, slow and fast (about 2 CPU-minutes)
.PHONY: if-sweep drift datasheet-plots
if-sweep: build
	@test -f build/gds/ember_core.gds || $(MAKE) layout
	$(PYTHON) benches/datasheet_runs.py if-sweep

# datasheet: trimmed offset at -20 C and 85 C with the 27 C code held, 5 samples at tt, with 27 C repeated (about 25 CPU-minutes)
drift: build
	@test -f build/gds/ember_core.gds || $(MAKE) layout
	$(PYTHON) benches/datasheet_runs.py drift

# datasheet plots from make if-sweep, the dac bench at tt, slow and fast, and the model's compression
datasheet-plots:
	@test -f build/runs/datasheet/dac/spec/values.csv || signoff sim signoff/ember_mixer.toml dac --corner tt,slow,fast -j 2 --out build/runs/datasheet/dac
	$(PYTHON) doc/plot_datasheet.py $(PLOT_ARGS)

# model bench at tt, whose parameters the model's long records read (about 1 CPU-minute)
MODEL_RUN := build/model/run
.PHONY: model-run compression intermod if-spectrum
model-run: build
	@test -f build/gds/ember_core.gds || $(MAKE) layout
	signoff sim signoff/ember_mixer.toml model --corner tt --out $(MODEL_RUN)

# transistor conversion from -35 dBm to -5 dBm against the model (about 4 CPU-minutes)
compression: model-run
	$(PYTHON) benches/model_bench.py compression --run $(MODEL_RUN)/spec/model/tt --out build/model/compression.csv

# two-tone intermodulation and IIP3 from the model
intermod: model-run
	$(PYTHON) model/ember_model.py intermod --parameters $(MODEL_RUN)/spec/model/tt/model.json --out build/model/intermod.csv

# IF spectrum to 200 GHz with the LO harmonics' products, from the model
if-spectrum: model-run
	$(PYTHON) model/ember_model.py if-spectrum --parameters $(MODEL_RUN)/spec/model/tt/model.json --out build/model/if_spectrum.csv

# trim logic: Icarus testbenches, then the stock OpenROAD flow (about 3 minutes on 2 cores)
.PHONY: logic flow
logic:
	$(PYTHON) benches/logic_bench.py

flow:
	$(PYTHON) benches/flow_bench.py

clean:
	rm -rf build

# RF and LO port impedance and return loss at tt, slow and fast, tabulated in build/ports/table.md
.PHONY: ports
ports:
	@test -f build/gds/ember_core.gds || $(MAKE) layout
	signoff sim signoff/ember_mixer.toml ports --corner tt,slow,fast -j 2 --out build/ports
	$(PYTHON) benches/port_impedance.py table build/ports

# conventional Gilbert core beside the swapped one at tt, schematics with the extracted Cp, in build/conventional/table.md
.PHONY: conventional
conventional:
	$(PYTHON) benches/conventional/compare.py
