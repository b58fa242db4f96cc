# gonlock

SIGNOFF ?= signoff

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all divide test check pending

# Run the whole macro at typical
all: divide

divide: layout
	$(SIGNOFF) sim signoff/gonlock.toml divide --corner typ

# Run the unit tests of the trim procedure, the lock measurement and the model
test: model-test
	python3 -m pytest -q -p no:cacheprovider tests
	tclsh tests/all.tcl

# Run the model's bench in Icarus and Verilator, and the edge finder on its defaults
MODEL_BUILD := build/model
VERILATOR_FLAGS := --binary --timing --no-sched-zero-delay -j 0 --Mdir $(MODEL_BUILD)/verilator

.PHONY: model-test
model-test:
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -o $(MODEL_BUILD)/gonlock_tb.vvp model/gonlock.sv model/gonlock_tb.sv
	vvp -n $(MODEL_BUILD)/gonlock_tb.vvp
	verilator $(VERILATOR_FLAGS) --top-module gonlock_tb -o gonlock_tb model/gonlock.sv model/gonlock_tb.sv > $(MODEL_BUILD)/verilator.log
	$(MODEL_BUILD)/verilator/gonlock_tb
	iverilog -g2012 -o $(MODEL_BUILD)/gonlock_edges.vvp model/gonlock.sv model/gonlock_edges.sv
	vvp -n $(MODEL_BUILD)/gonlock_edges.vvp > $(MODEL_BUILD)/gonlock_edges.txt \
		|| { tail -n 4 $(MODEL_BUILD)/gonlock_edges.txt; exit 1; }
	grep -E '^(lower|upper)_ghz' $(MODEL_BUILD)/gonlock_edges.txt

# Characterise the model at every corner into model/parameters.txt, outside CI
.PHONY: model-params
model-params: layout
	SIGNOFF="$(SIGNOFF)" tclsh model/characterise.tcl $(JOBS)

# Record the input power to lock at code 3 against input frequency, outside CI
.PHONY: lock-power
lock-power: layout
	SIGNOFF="$(SIGNOFF)" tclsh records/lock_power_curve.tcl $(JOBS)

# Record the model's and the transistors' lock edges of every code at every corner, outside CI
.PHONY: code-edges
code-edges: layout
	SIGNOFF="$(SIGNOFF)" tclsh records/code_edges_table.tcl $(or $(JOBS),4) $(RUNS)

# Run one sign-off job a core, at most two
# More jobs than cores time-slice each bench, and a trim bench then passes signoff's
# 30 minutes. Jobs that share a machine also run slower: the whole sign-off of commit
# 3fca0a4 took 185 CPU minutes with two jobs on two cores and 203 with four on eight,
# over the budget of 200. A container's CPU quota (cgroup cpu.max) counts as its
# cores, because nproc does not see it.
CPU_MAX ?= /sys/fs/cgroup/cpu.max
JOBS_SIGNOFF ?= $(shell n=$$(nproc); \
	if [ -r $(CPU_MAX) ] && read quota period < $(CPU_MAX) && [ "$$quota" != max ]; then \
		q=$$(( (quota + period - 1) / period )); [ $$q -lt $$n ] && n=$$q; \
	fi; echo $$((n < 2 ? n : 2)))

# Run what CI runs
check: test layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run -j $(JOBS_SIGNOFF) $$config || status=1; \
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

# Write the datasheet's plots into doc/, outside CI
# The output plots take the waveforms of the divide and quad benches' 61.5 GHz runs at typical.
.PHONY: datasheet
datasheet: layout-png
	$(SIGNOFF) sim signoff/gonlock.toml divide --corner typ --samples 0 --out build/datasheet
	$(SIGNOFF) sim signoff/gonlock.toml quad --corner typ --samples 0 --out build/datasheet_quad
	python3 doc/plots.py

# Run the benches at the crossed corners, outside CI
.PHONY: crossed coils
crossed: layout
	SIGNOFF="$(SIGNOFF)" tclsh records/crossed_corners.tcl $(RUNS)

# Run lock range, swing and stress with coupled coils, outside CI
coils: layout
	SIGNOFF="$(SIGNOFF)" tclsh records/coil_variants.tcl $(RUNS)
