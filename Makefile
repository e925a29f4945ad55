# Tubcap build, tests and sign-off

PYTHON ?= python3
KITS := sky130 sg13g2
CONFIGS := $(foreach kit,$(KITS),signoff/cap_afe_$(kit).toml)

.PHONY: all test lock clean

all:
	$(PYTHON) -m tubcap.build $(addprefix --kit ,$(KITS))

test: all
	$(PYTHON) -m pytest
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		start=$$(date +%s); \
		signoff run -v $$config || status=1; \
		echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

# Copy the locked limits; for developers, CI uses the committed copies
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
