# Tubcap build, tests and sign-off

PYTHON ?= python3
KITS := sky130 sg13g2
CONFIGS := $(foreach kit,$(KITS),signoff/cap_afe_$(kit).toml signoff/primitives_$(kit).toml)

.PHONY: all test guards klayout-lvs crossings tables sizing doc lock clean

all:
	$(PYTHON) -m tubcap.build $(addprefix --kit ,$(KITS))

test: all
	$(PYTHON) -m pytest
	$(MAKE) guards
	$(MAKE) klayout-lvs
	$(PYTHON) -m tubcap.sizing --sweep $(addprefix --kit ,$(KITS))
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		start=$$(date +%s); \
		signoff run -v $$config || status=1; \
		echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

# Guard rings and shields in the GDS against each cell's declaration
guards:
	@status=0; \
	for kit in $(KITS); do $(PYTHON) -m tubcap.checks --kit $$kit || status=1; done; \
	exit $$status

# KLayout LVS with the kit's own deck, on every layout of the kits that describe one
klayout-lvs:
	$(PYTHON) -m tubcap.lvs --kit sg13g2

# The comparator bench at the crossings of the specification's ranges, on the extracted netlists,
# outside CI; writes the crossings table of the README
crossings: all
	@mkdir -p build/crossings; status=0; \
	for kit in $(KITS); do \
		signoff sim signoff/crossings_$$kit.toml comparator > build/crossings/$$kit.txt 2>&1 || status=1; \
		cat build/crossings/$$kit.txt; \
	done; \
	$(PYTHON) -m tubcap.crossings $(foreach kit,$(KITS),--run $(kit) build/crossings/$(kit).txt) || status=1; \
	exit $$status

# Full gm/ID tables under build/sizing/tables
tables:
	$(PYTHON) -m tubcap.sizing.tables $(addprefix --kit ,$(KITS))

# Budgets from freshly swept tables and measured passives
sizing:
	$(PYTHON) -m tubcap.sizing --sweep $(addprefix --kit ,$(KITS))

# The hand-sizing page of the user guide and its plots
doc:
	$(PYTHON) -m tubcap.sizing --sweep --doc $(addprefix --kit ,$(KITS))

# Copy the locked limits; for developers, CI uses the committed copies
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
