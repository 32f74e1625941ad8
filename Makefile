# orglimitsizer: build every view of the limiter and sign it off
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
PARAMS := design/limiter.params.toml
CONFIG := signoff/limiter.toml
SOURCES := $(shell find src -name '*.py') $(PARAMS)
VIEWS := build/gds/ols_power.gds build/spice/ols_power.spice build/lef/ols_power.lef

# The package is installed in editable mode, which points at the tree it was
# installed from. A copy of the project (a fault run) must use its own source.
export PYTHONPATH := $(CURDIR)/src

.PHONY: all venv views signoff test pytest handcheck rings pending clean

all: views signoff

venv: $(PY)

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

views: $(VIEWS)

$(VIEWS) &: $(PY) $(SOURCES)
	$(PY) -m orglimitsizer build --params $(PARAMS) --out build

# our own layout check on MP's guard rings
rings: build/gds/ols_power.gds
	$(PY) -m orglimitsizer.checks.guard_ring build/gds/ols_power.gds --cell ols_power

pending:
	@echo "signoff/pending (unmet rows and unbuilt parts):"
	@sed 's/^/  /' signoff/pending

signoff: views pending
	signoff run $(CONFIG)

pytest: $(PY)
	$(PY) -m pytest -q -m "not after_signoff" tests

# tests that hold the figures of the last sign-off run against our own hand calculations
handcheck: $(PY)
	$(PY) -m pytest -q -s -m after_signoff tests

test: views
	@start=$$(date +%s); $(MAKE) --no-print-directory pytest; status=$$?; \
	echo "stage tests: $$(( $$(date +%s) - start )) s"; test $$status -eq 0
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff; status=$$?; \
	echo "stage sign-off: $$(( $$(date +%s) - start )) s"; test $$status -eq 0
	@start=$$(date +%s); $(MAKE) --no-print-directory handcheck; status=$$?; \
	echo "stage hand checks: $$(( $$(date +%s) - start )) s"; test $$status -eq 0

clean:
	rm -rf build
