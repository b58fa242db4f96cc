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
check: test layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $${status:-0}

pending:
	@echo "== signoff/pending: unmet rows and parts not built yet"
	@cat signoff/pending

# Draw the core from the kit's PCells into build/gds/gonlock_core.gds
.PHONY: layout layout-png
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/gonlock_core.py

# Write doc/gonlock_core_layout.png, the picture of the drawn core
layout-png: layout
	klayout -zz -r layout/png.py

# Run the benches at the crossed corners, outside CI
.PHONY: crossed coils
crossed:
	SIGNOFF="$(SIGNOFF)" tclsh crossings/corners.tcl $(RUNS)

# Run lock range, swing and stress with coupled coils, outside CI
coils:
	SIGNOFF="$(SIGNOFF)" tclsh crossings/coils.tcl $(RUNS)
