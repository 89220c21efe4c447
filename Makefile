PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KIT := asap7
CORNER := tt
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: lib test

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q numpy scipy scikit-learn spicelib liberty-parser matplotlib pytest
	touch $@

lib: $(VENV)/ready
	$(PY) -m exgp run --kit $(KIT) --corner $(CORNER)
	$(PY) -m exgp effort --kit $(KIT) --corner $(CORNER)

test: $(VENV)/ready
	$(PY) -m exgp run --kit $(KIT) --corner $(CORNER)
	$(PY) -m exgp effort --kit $(KIT) --corner $(CORNER)
	$(PY) -m exgp check-effort --kit $(KIT) --corner $(CORNER)
	$(PY) -m exgp check-pincap --kit $(KIT) --corner $(CORNER)
	$(PY) -m exgp path --corner $(CORNER)
	$(PY) -m pytest -q tests
	@echo "signoff/pending:"; cat signoff/pending
	signoff run signoff/$(KIT).toml
	$(PY) -m exgp histograms --kit $(KIT) --corner $(CORNER) --reference build/signoff/$(KIT)/models/reference.$(CORNER).csv
