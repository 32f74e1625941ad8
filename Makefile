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

EXTRACT := build/extract
EXTRACTED := build/extracted/ols_power.spice

.PHONY: all venv views signoff test pytest handcheck rings pending extract rcgroups simcost sensecopy clean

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

# extracted ols_power with wire resistance, as signoff simulates it, and Magic's own network beside it
extract: $(EXTRACTED)

$(EXTRACTED): build/gds/ols_power.gds build/spice/ols_power.spice
	signoff extract $(CONFIG) ols_power --out $(EXTRACT)

# where the wire resistors of the extraction come from
rcgroups: $(EXTRACTED) $(PY)
	$(PY) -m orglimitsizer.rcgroups --gds build/gds/ols_power.gds --cell ols_power \
		--res-ext $(EXTRACT)/cells/ols_power/rc/flat.res.ext --netlist $(EXTRACTED) --depth 2

# design aid, not a test: ngspice cost of the extracted ols_power in an ideal limit loop
simcost: $(EXTRACTED) $(PY)
	$(PY) -m orglimitsizer.simcost --netlist $(EXTRACTED) --stop 6u --out build/simcost/6u
	$(PY) -m orglimitsizer.simcost --netlist $(EXTRACTED) --stop 40u --out build/simcost/40u

# design aid, not a test: limit of the extracted ols_power under an ideal amplifier, every corner
sensecopy: $(EXTRACTED) $(PY)
	$(PY) -m orglimitsizer.sensecopy --netlist $(EXTRACTED) --out build/sensecopy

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
