# Fenmix build, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build tables sizing budget layout layout-probe extract test test-extracted signoff mixer-signoff check offset-mc crossings plots clean

all: build

# build
build: tables sizing budget layout

tables:
	$(PYTHON) tools/device_tables.py

sizing: tables
	$(PYTHON) -m fenmix.sizing

budget: tables
	$(PYTHON) -m fenmix.budget

# drawn core, GDS under build/gds/
layout:
	$(PYTHON) layout/core.py

# flat extraction of the drawn core for the probe tests
extract: layout
	signoff extract signoff/gilbert_core.toml gilbert_core

# kit probe: one device a cell through DRC, LVS and extraction
layout-probe:
	$(PYTHON) layout/probe/probe.py
	signoff run layout/probe/probe.toml

# tests
test: extract
	$(PYTHON) -m pytest -v tests

test-extracted: extract
	$(PYTHON) -m pytest -v tests/test_extracted.py

# the main job: build what the sign-off reads, then sign off the whole mixer
mixer-signoff: build
	signoff run signoff/fenmix.toml

# sign-off of every configuration, the last line of each is its verdict
signoff: layout
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

check: build test signoff

# long runs, recorded in doc/
offset-mc:
	$(PYTHON) tools/offset_mc.py --samples 200 --corners slow_cold fast_hot --record doc/offset_mc.rst

crossings:
	$(PYTHON) tools/crossings.py $(if $(JOBS),--cores $(JOBS)) --record doc/crossings.rst

.PHONY: trim-yield trim-drift
trim-yield:
	$(PYTHON) tools/trim_yield.py --samples 100 $(if $(CORNER),--corner $(CORNER)) $(if $(JOBS),--jobs $(JOBS)) --record doc/trim_yield.rst

trim-drift:
	$(PYTHON) tools/trim_drift.py --samples 10 --corner tt $(if $(JOBS),--jobs $(JOBS)) --record doc/trim_drift.rst

# datasheet records under doc/data/, plots and figure table
.PHONY: record-s22 record-two-tone record-conversion record-trimmed datasheet-table
record-s22:
	$(PYTHON) tools/record_s22.py $(if $(JOBS),--jobs $(JOBS))

record-two-tone:
	$(PYTHON) tools/record_two_tone.py $(if $(JOBS),--jobs $(JOBS))

record-conversion:
	$(PYTHON) tools/record_conversion.py $(if $(JOBS),--jobs $(JOBS))

record-trimmed:
	$(PYTHON) tools/record_trimmed.py --samples 10 $(if $(JOBS),--jobs $(JOBS))

.PHONY: model-sweeps model-gain-power model-two-tone model-gain-frequency model-trim-temperature
model-sweeps: model-gain-power model-two-tone model-gain-frequency model-trim-temperature

model-gain-power model-two-tone model-gain-frequency model-trim-temperature: model-%:
	$(PYTHON) tools/model_sweeps.py $* $(if $(JOBS),--jobs $(JOBS)) --record doc/model_$(subst -,_,$*).rst --data doc/data/model_$(subst -,_,$*).csv

plots:
	$(PYTHON) tools/plots.py

# RUN is a sign-off run folder, build/signoff/fenmix by default
datasheet-table:
	$(PYTHON) tools/datasheet_table.py $(if $(RUN),--run $(RUN))

clean:
	rm -rf build
