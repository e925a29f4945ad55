# Tubcap build, tests and sign-off

KITS := sky130 sg13g2
CONFIGS := $(foreach kit,$(KITS),signoff/cap_afe_$(kit).toml signoff/primitives_$(kit).toml)

# Python environment of the project, filled from pyproject.toml on first use and when it changes.
# Its bin folder leads PATH, so every recipe and every command of the sign-off configurations runs
# its python3. It is made from the python3 that PATH gives before that.
ifeq ($(origin BASE_PYTHON),undefined)
BASE_PYTHON := $(shell command -v python3)
endif
export BASE_PYTHON
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python3
ENVIRONMENT := $(VENV)/installed
export PATH := $(VENV)/bin:$(PATH)
export VIRTUAL_ENV := $(VENV)
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all venv test guards klayout-lvs crossings tables sizing doc lock clean

all: $(ENVIRONMENT)
	$(PYTHON) -m tubcap.build $(addprefix --kit ,$(KITS))

$(ENVIRONMENT): pyproject.toml
	@test -n "$(BASE_PYTHON)" || { echo "error: no python3 on PATH to make $(VENV) from" >&2; exit 1; }
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --editable '.[test,doc]'
	touch $@

venv: $(ENVIRONMENT)

# The sign-offs come first, because a test reads the OTA's figures from their runs. Every step
# runs even after a failure, so that one run shows all failures, and any failure fails the target.
test: all
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		start=$$(date +%s); \
		signoff run -v $$config || status=1; \
		echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "pytest -n auto"; \
	start=$$(date +%s); \
	$(PYTHON) -m pytest -n auto || status=1; \
	echo "pytest took $$(( $$(date +%s) - start )) s"; \
	$(MAKE) guards || status=1; \
	$(MAKE) klayout-lvs || status=1; \
	echo "python3 -m tubcap.sizing --sweep"; \
	$(PYTHON) -m tubcap.sizing --sweep $(addprefix --kit ,$(KITS)) || status=1; \
	exit $$status

# Guard rings and shields in the GDS against each cell's declaration
guards: $(ENVIRONMENT)
	@status=0; \
	for kit in $(KITS); do $(PYTHON) -m tubcap.checks --kit $$kit || status=1; done; \
	exit $$status

# KLayout LVS with the kit's own deck, on every layout of the kits that describe one
klayout-lvs: $(ENVIRONMENT)
	$(PYTHON) -m tubcap.lvs --kit sg13g2

# The comparator, OTA and bias benches at the crossings of the specification's ranges, on the extracted
# netlists, outside CI; writes the comparator's crossings table of the README
crossings: all
	@mkdir -p build/crossings; status=0; \
	for kit in $(KITS); do \
		signoff sim signoff/crossings_$$kit.toml comparator > build/crossings/$$kit.txt 2>&1 || status=1; \
		cat build/crossings/$$kit.txt; \
		signoff sim signoff/crossings_$$kit.toml ota > build/crossings/$${kit}_ota.txt 2>&1 || status=1; \
		cat build/crossings/$${kit}_ota.txt; \
		signoff sim signoff/crossings_$$kit.toml bias > build/crossings/$${kit}_bias.txt 2>&1 || status=1; \
		cat build/crossings/$${kit}_bias.txt; \
	done; \
	$(PYTHON) -m tubcap.crossings $(foreach kit,$(KITS),--run $(kit) build/crossings/$(kit).txt) || status=1; \
	exit $$status

# Full gm/ID tables under build/sizing/tables
tables: $(ENVIRONMENT)
	$(PYTHON) -m tubcap.sizing.tables $(addprefix --kit ,$(KITS))

# Budgets from freshly swept tables and measured passives
sizing: $(ENVIRONMENT)
	$(PYTHON) -m tubcap.sizing --sweep $(addprefix --kit ,$(KITS))

# The hand-sizing page of the user guide and its plots
doc: $(ENVIRONMENT)
	$(PYTHON) -m tubcap.sizing --sweep --doc $(addprefix --kit ,$(KITS))

# Copy the locked limits; for developers, CI uses the committed copies
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
