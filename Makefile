PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KIT := asap7
CORNERS := tt ff ss
# the effort report, its checks and the paths are made at the typical corner
REFERENCE := tt
# the second kit, at TT only so far, in a build folder of its own on the netlists that signoff extracts
KIT2 := sky130hd
CORNERS2 := tt
BUILD2 := build/$(KIT2)
export PATH := $(abspath $(VENV))/bin:$(PATH)
# runs a step and prints its wall time, which doc/cost.rst takes from a run under taskset -c 0,1
STEP := bash -c 'start=$$(date +%s); "$$@"; code=$$?; echo "step $$(( $$(date +%s) - start )) s: $$*"; exit $$code' step

.PHONY: lib test

$(VENV)/ready: pyproject.toml Makefile
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

# a leave-out that signoff/pending lists with its measured error is known and does not fail the build
# the second kit runs beside the first kit's corners after its reference corner, because its largest cells are
# each one ngspice process that leaves cores free; its output goes to a log of its own, printed when it ends
KIT2_RUN := mkdir -p $(BUILD2) && ( $(STEP) signoff extract signoff/$(KIT2).toml && \
	for corner in $(CORNERS2); do \
	  $(STEP) $(PY) -m exgp run --kit $(KIT2) --corner $$corner --build $(BUILD2) --allow-missing || exit 1; done ) \
	  > $(BUILD2)/make.log 2>&1

lib: $(VENV)/ready
	$(STEP) $(PY) -m exgp run --kit $(KIT) --corner $(REFERENCE) --allow-missing
	$(PY) -m exgp misses --kit $(KIT) --corner $(REFERENCE)
	$(KIT2_RUN) & second=$$!; \
	for corner in $(filter-out $(REFERENCE),$(CORNERS)); do \
	  $(STEP) $(PY) -m exgp run --kit $(KIT) --corner $$corner --allow-missing || { kill $$second; exit 1; }; \
	  $(PY) -m exgp misses --kit $(KIT) --corner $$corner || { kill $$second; exit 1; }; done; \
	wait $$second; code=$$?; cat $(BUILD2)/make.log; exit $$code
	for corner in $(CORNERS2); do $(PY) -m exgp misses --kit $(KIT2) --corner $$corner --build $(BUILD2) || exit 1; done
	$(STEP) $(PY) -m exgp effort --kit $(KIT) --corner $(REFERENCE)

test: $(VENV)/ready
	$(STEP) $(PY) -m exgp run --kit $(KIT) --corner $(REFERENCE) --allow-missing
	$(KIT2_RUN) & second=$$!; \
	for corner in $(filter-out $(REFERENCE),$(CORNERS)); do \
	  $(STEP) $(PY) -m exgp run --kit $(KIT) --corner $$corner --allow-missing || { kill $$second; exit 1; }; done; \
	wait $$second; code=$$?; cat $(BUILD2)/make.log; exit $$code
	$(STEP) $(PY) -m exgp effort --kit $(KIT) --corner $(REFERENCE)
	$(STEP) $(PY) -m exgp check-effort --kit $(KIT) --corner $(REFERENCE)
	for corner in $(CORNERS); do $(STEP) $(PY) -m exgp check-pincap --kit $(KIT) --corner $$corner || exit 1; done
	$(STEP) $(PY) -m exgp path --kit $(KIT) --corner $(REFERENCE)
	@echo "signoff/pending:"; cat signoff/pending
	# the tests beside signoff, which plants its faults in a copy of the project and its build; both must pass
	$(STEP) $(PY) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(STEP) signoff run signoff/$(KIT).toml; signed=$$?; \
	wait $$tests; tested=$$?; cat build/pytest.log; test $$signed -eq 0 && test $$tested -eq 0
	$(STEP) signoff run signoff/$(KIT2).toml
	for corner in $(CORNERS); do $(PY) -m exgp histograms --kit $(KIT) --corner $$corner \
	  --reference build/signoff/$(KIT)/models/reference.$$corner.csv || exit 1; done
	for corner in $(CORNERS2); do $(PY) -m exgp histograms --kit $(KIT2) --corner $$corner --build $(BUILD2) \
	  --reference build/signoff/$(KIT2)/models/reference.$$corner.csv || exit 1; done
	$(PY) -m exgp corners --kit $(KIT) --corners $(CORNERS)
	$(PY) -m exgp corners --kit $(KIT2) --corners $(CORNERS2) --build $(BUILD2) \
	  --report build/signoff/$(KIT2)/report.json
