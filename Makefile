# silt-array: `make` builds the default configuration end to end, `make test` runs the suite.
CONFIG ?= configs/sar10.yaml
RUNS ?= 1000
PY ?= python3
STAMP := build/.installed

.PHONY: all install test test-fast mc signoff-reduced clean

all: $(STAMP)
	silt-array all $(CONFIG)

$(STAMP): pyproject.toml
	$(PY) -m pip install -q -e '.[test]'
	mkdir -p build && touch $@

install: $(STAMP)

test: $(STAMP)
	$(PY) -m pytest -q -x tests

test-fast: $(STAMP)
	$(PY) -m pytest -q -m "not slow" tests

mc: $(STAMP)
	silt-array analyze $(CONFIG) --mc-runs $(RUNS)
	silt-array extract $(CONFIG) --mc-runs $(RUNS)

# every stage but the full transistor-level sim (~5 h): its reduced carry-code set (~20 min) instead;
# what docs/datasheets/sar10.md is generated from (about 2.5 h here: the comparator's trimmed offset MC ~75 min)
signoff-reduced: $(STAMP)
	for s in analyze cells sar tile verify extract; do silt-array $$s $(CONFIG) || true; done
	silt-array sim $(CONFIG) --only carries || true
	silt-array datasheet $(CONFIG)

clean:
	rm -rf build
