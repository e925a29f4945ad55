# Tubcap build, tests and sign-off

PYTHON ?= python3
KITS := sky130 sg13g2
CONFIGS := $(foreach kit,$(KITS),signoff/cap_afe_$(kit).toml signoff/primitives_$(kit).toml)

.PHONY: all test guards tables sizing doc lock clean

all:
	$(PYTHON) -m tubcap.build $(addprefix --kit ,$(KITS))

test: all
	$(PYTHON) -m pytest
	$(MAKE) guards
	$(PYTHON) -m tubcap.sizing --sweep $(addprefix --kit ,$(KITS))
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		start=$$(date +%s); \
		signoff run -v $$config || status=1; \
		echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

# Guard rings and shields in the GDS against each cell's declaration
# The comparator is not drawn on SG13G2 yet, so that kit names the cells that are
guards:
	@status=0; \
	$(PYTHON) -m tubcap.checks --kit sky130 || status=1; \
	$(PYTHON) -m tubcap.checks --kit sg13g2 --cell cascoded_mirror_1to4 --cell shielded_route_100um || status=1; \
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
