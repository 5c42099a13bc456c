# silt-array: `make` builds the default configuration end to end, `make test` runs the suite.
CONFIG ?= configs/sar10.yaml
RUNS ?= 30
JOBS ?= 2
# the package and its Python dependencies live in a venv inside the clone, never in the machine's interpreter
VENV ?= .venv
PY := $(VENV)/bin/python
SILT := $(VENV)/bin/silt-array
STAMP := $(VENV)/.installed

.PHONY: all install test test-fast mc signoff-short signoff-reduced cs-slice release clean

all: $(STAMP)
	$(SILT) all $(CONFIG)

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install -q -e '.[test]'
	touch $@

install: $(STAMP)

# the suite, then the short sign-off; both always run, either failing fails the target
test: $(STAMP)
	rc=0; $(PY) -m pytest -q tests || rc=1; $(MAKE) signoff-short || rc=1; exit $$rc

# CI's sign-off (profile short of the config: tt/27, ss/-40, ff/85 C, reduced counts) from a clean folder,
# $(JOBS) parallel simulator processes; ends in the gate against configs/<name>.unmet.yaml
signoff-short: $(STAMP)
	rm -rf build/$(basename $(notdir $(CONFIG)))_short
	$(SILT) signoff $(CONFIG) --profile short --jobs $(JOBS)

test-fast: $(STAMP)
	$(PY) -m pytest -q -m "not slow" tests

# fixed-seed Monte Carlo of RUNS runs (the requirements' 30 by default, more with RUNS=N): the behavioural model,
# the comparator's transistor-level offset (raw and trimmed, every corner), then the extracted capacitor weights
# with the comparator's measured offset and noise. Each step runs to its end even when an earlier one fails a
# line (the comparator fails lines of its own that are not Monte Carlo figures); any failing step fails the target.
mc: $(STAMP)
	rc=0; $(SILT) analyze $(CONFIG) --mc-runs $(RUNS) || rc=1; \
	$(SILT) cells $(CONFIG) --only comparator --mc-runs $(RUNS) || rc=1; \
	$(SILT) extract $(CONFIG) --mc-runs $(RUNS) || rc=1; exit $$rc

# every stage at the six corners and full counts but the full transistor-level sim: its carry-code set instead
# (profile reduced); what docs/datasheets/sar10.md is generated from (90 min with JOBS=6 on 6 cores here: the
# comparator's cells run 53 min, the loop's 31 transistor-level carries 32 min). Its gate fails while the
# config misses its table: the unmet list holds CI's run only.
signoff-reduced: $(STAMP)
	$(SILT) signoff $(CONFIG) --profile reduced --jobs $(JOBS)

# the charge-sharing slice's design note (docs/design/cs_slice.md, for sar10): the kit's OFF-device tables, the budgets
# the cell's lines give and every candidate of silt_array/cells/cs_candidates.py benched at the six corners;
# candidates run JOBS/3 at a time, three simulator processes each
cs-slice: $(STAMP)
	$(PY) -m silt_array.cells.cs_slice $(CONFIG) --out docs/design/cs_slice.md --jobs $(JOBS)

# refuses while the unmet list or the list of figures without a cross-check holds a row
release: $(STAMP)
	$(PY) -m silt_array.datasheet.unmet release $(CONFIG) --profile short

clean:
	rm -rf build
