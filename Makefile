SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_027C_1v80

.PHONY: sim test check pending lock

sim:
	$(SIGNOFF) sim signoff/ilro.toml lock --corner $(CORNER) --at harmonic=3 --at detune_pct=1

test:
	tclsh tests/all.tcl

lock:
	$(SIGNOFF) lock

# every configuration is run even when one fails; pending is printed either way
check: test
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending
