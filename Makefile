# FLANDS build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
SHELL := bash
.SHELLFLAGS := -o pipefail -c

# cores of each configuration run side by side
# The fully differential configuration's four transients are CI's longest runs and start together only after its
# step and mismatch runs, so it takes three quarters of the cores at the normal priority. The single-ended one
# takes three eighths and each drawn block one, at a lower priority: they fill the cores that it leaves idle.
CORES := $(shell nproc)
CORES_flands := $(shell echo $$(( $(CORES) * 3 / 8 > 0 ? $(CORES) * 3 / 8 : 1 )))
CORES_flands_fd := $(shell echo $$(( $(CORES) * 3 / 4 > 0 ? $(CORES) * 3 / 4 : 1 )))
NICE_flands_fd := 0

.PHONY: all tables sizing test pytest signoff modulator pilot clean layout extracted $(RUNS)

all: tables sizing extracted

tables: build/tables/.done

build/tables/.done: tools/tables.py circuits/flands_tg.spice
	$(PYTHON) tools/tables.py build/tables
	touch $@

sizing: build/sizing/sizes.json

build/sizing/sizes.json: build/tables/.done tools/sizing.py
	$(PYTHON) tools/sizing.py build/tables build/sizing

.PHONY: noise

# noise estimate at ss_cold and ss_hot, outside CI
noise: build/tables/.done
	$(PYTHON) tools/noise.py build/tables build/noise

# the unit tests beside the configurations, which take far longer
test: sizing extracted
	$(MAKE) --no-print-directory -k -j $$(( $(words $(CONFIGS)) + 1 )) pytest signoff

pytest:
	nice -n 5 $(PYTHON) -m pytest -q tests 2>&1 | sed -u 's/^/pytest: /'

# every configuration side by side, each in its own folder, each line marked with its configuration
signoff: $(RUNS)

$(RUNS): signoff-%:
	PYTHONUNBUFFERED=1 nice -n $(or $(NICE_$*),5) signoff run signoff/$*.toml -j $(or $(CORES_$*),1) --out build/signoff/$* 2>&1 | sed -u 's/^/$*: /'

# the whole modulator and the model's ones count at tt
modulator:
	signoff sim signoff/flands.toml modulator --corner tt --samples 0 --out build/modulator; status=$$?; \
	grep 'CPU-s' build/modulator/spec/modulator/tt/command.log && exit $$status

pilot:
	status=0; for corner in ss_cold ff_hot; do \
	  FLANDS_CYCLES=16 signoff sim signoff/flands.toml modulator --corner $$corner --samples 0 --out build/pilot_$$corner || status=$$?; \
	  grep 'CPU-s' build/pilot_$$corner/spec/modulator/$$corner/command.log || status=1; \
	done; exit $$status

.PHONY: fd-modulator fd-pilot

# the fully differential modulator from its supply ramp, and the model's ones count, at tt
fd-modulator:
	signoff sim signoff/flands_fd.toml fd_modulator --corner tt --samples 0 --out build/fd_modulator; status=$$?; \
	grep 'CPU-s' build/fd_modulator/spec/fd_modulator/tt/command.log && exit $$status

# the fully differential 16-cycle pilot at ss_cold and ff_hot, side by side
fd-pilot:
	status=0; pids=""; for corner in ss_cold ff_hot; do \
	  FLANDS_CYCLES=16 signoff sim signoff/flands_fd.toml fd_modulator --corner $$corner --samples 0 --out build/fd_pilot_$$corner & \
	  pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in ss_cold ff_hot; do grep 'CPU-s' build/fd_pilot_$$corner/spec/fd_modulator/$$corner/command.log || status=1; done; \
	exit $$status

.PHONY: sndr

# model SNDR: eight seeds at both slow corners, the level sweep and 0.9 of full scale; the decimator's words at each R, at three tone frequencies in each band, at 21 DC inputs and at mid-rail, and its frequency response; then the fully differential version's seeds, levels, harmonics and words; outside CI
sndr:
	$(PYTHON) tools/sndr.py build/sndr
	$(PYTHON) tools/sndr.py build/sndr_fd --version fd

.PHONY: crossings dcrange

# every block's shortest bench at the crossing corners, outside CI
crossings:
	$(PYTHON) crossings/run_crossings.py

# the whole modulator at five DC inputs, ss_cold and ff_hot, 512 counted cycles
dcrange:
	$(PYTHON) crossings/dcrange.py

.PHONY: fd-crossings fd-dcrange

# every fully differential block's shortest bench at the crossing corners, outside CI
fd-crossings:
	$(PYTHON) crossings/run_crossings.py --config crossings/flands_fd_crossings.toml --out build/fd_crossings -j 2

# the fully differential modulator at four DC inputs, ss_cold and ff_hot, 512 counted cycles against the model
fd-dcrange:
	$(PYTHON) crossings/fd_dcrange.py -j 2

.PHONY: supply

# both whole modulators at tt with one supply a block, outside CI; needs make extracted
supply:
	signoff sim supply/flands_supply.toml supply --corner tt --samples 0 -j 1 --out build/supply
	signoff sim supply/flands_fd_supply.toml fd_supply --corner tt --samples 0 -j 1 --out build/fd_supply

# the integrator layouts of both versions; PYTHON_EXE is a Python with the klayout module
layout:
	$${PYTHON_EXE:-python3} layout/flands_layout.py build/layout
	$${PYTHON_EXE:-python3} layout/flands_fd_layout.py build/layout

# Magic's extraction of the four integrators, each device's fingers merged into one instance
# The whole-modulator transient spends a quarter less time in BSIM4 and the solver this way.
extracted: layout
	for cell in flands_int1 flands_int2 flands_fd_int1 flands_fd_int2; do \
	  signoff extract signoff/$$cell.toml || exit 1; \
	  $(PYTHON) tools/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

clean:
	rm -rf build
