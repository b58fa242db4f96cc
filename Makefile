# gonlock

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all divide test check pending

# Run the whole macro at typical
all: divide

divide:
	$(SIGNOFF) sim signoff/gonlock.toml divide --corner typ

# Run the unit tests of the trim procedure and the lock measurement
test:
	python3 -m pytest -q -p no:cacheprovider tests
	tclsh tests/all.tcl

# Run what CI runs
check: test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $${status:-0}

pending:
	@echo "== signoff/pending: unmet rows and parts not built yet"
	@cat signoff/pending
