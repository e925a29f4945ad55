# Tubcap build, tests and sign-off

PYTHON ?= python3
KITS := sky130 sg13g2
CONFIGS := $(foreach kit,$(KITS),signoff/cap_afe_$(kit).toml)

.PHONY: all test tables sizing doc lock clean

all:
	$(PYTHON) -m tubcap.build $(addprefix --kit ,$(KITS))

test: all
	$(PYTHON) -m pytest
	$(PYTHON) -m tubcap.sizing --sweep $(addprefix --kit ,$(KITS))
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		start=$$(date +%s); \
		signoff run -v $$config || status=1; \
		echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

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
