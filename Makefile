# orglimitsizer: build every view of the limiter and sign it off
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
PARAMS := design/limiter.params.toml
CONFIG := signoff/limiter.toml
SOURCES := $(shell find src -name '*.py') $(PARAMS)
CELLS := ols_power ols_ctrl ols_limiter
VIEWS := $(foreach cell,$(CELLS),build/gds/$(cell).gds build/spice/$(cell).spice build/lef/$(cell).lef)

# The package is installed in editable mode, which points at the tree it was
# installed from. A copy of the project (a fault run) must use its own source.
export PYTHONPATH := $(CURDIR)/src

EXTRACT := build/extract
EXTRACTED := build/extracted/ols_power.spice

.PHONY: all venv views signoff test pytest handcheck rings pending extract rcgroups simcost sensecopy ampgain turnoff offset nodesets shortplot powerup coupling halves benchcost clean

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

# design aid, not a test: size and net-to-net coupling of the extracted ols_ctrl and ols_limiter,
# and the overlaps of different metals in ols_ctrl that touch no via
coupling: views
	signoff extract $(CONFIG) ols_ctrl ols_limiter --out build/extract_coupling
	$(PY) -m orglimitsizer.coupling --netlist build/extract_coupling/netlists/ols_ctrl.spice \
		--netlist build/extract_coupling/netlists/ols_limiter.spice --gds build/gds/ols_ctrl.gds --cell ols_ctrl

# design aid, not a test: limit of the extracted ols_power under an ideal amplifier, every corner
sensecopy: $(EXTRACTED) $(PY)
	$(PY) -m orglimitsizer.sensecopy --netlist $(EXTRACTED) --out build/sensecopy

# generated bench input, committed: Newton's starting points of the benches, from the schematic
# at three processes and three temperatures; run it after a change to ols_ctrl's nets or sizes
nodesets: build/spice/ols_ctrl.spice $(PY)
	$(PY) -m orglimitsizer.nodesets --params $(PARAMS) --spice build/spice --out benches/nodesets.inc \
		--halves benches/nodesets_halves.inc

# the committed plot of the worst switch-on in doc/design.rst, from the last sign-off run
shortplot: $(PY)
	$(PY) -c 'import matplotlib' 2>/dev/null || $(PY) -m pip install --quiet -e '.[plot]'
	$(PY) -m orglimitsizer.shortplot --spec build/signoff/limiter/spec --out doc/short_worst.png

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

# design aid, not a test: open-loop gain, offset and bias currents of ols_ctrl at every corner
AMPGAIN_CORNERS := tt:tt:27:1.8 tt_cold:tt:-40:1.8 tt_hot:tt:125:1.8 ss_cold:ss:-40:1.62 ss_hot:ss:125:1.62 ff_cold:ff:-40:1.98 ff_hot:ff:125:1.98
ampgain: build/spice/ols_ctrl.spice
	@mkdir -p build/ampgain
	@for corner in $(AMPGAIN_CORNERS); do \
		set -- $$(echo $$corner | tr : ' '); name=$$1; process=$$2; temp=$$3; vdd=$$4; \
		sed -e "s|@MODELS@|$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice|" -e "s|@PROCESS@|$$process|" \
			-e "s|@SPICE@|$(CURDIR)/build/spice|" -e "s|@TEMP@|$$temp|" -e "s|@VDD@|$$vdd|g" \
			-e "s|@STRIP@|$$(sed -n 's/^rf = .*length = "\([0-9.]*\) um".*/\1/p' $(PARAMS))|" \
			benches/aid/ampgain.sp > build/ampgain/$$name.sp; \
		printf 'set num_threads=1\n' > build/ampgain/.spiceinit; \
		(cd build/ampgain && ngspice -b $$name.sp > $$name.log 2>&1) || { echo "ampgain: ngspice failed at $$name" >&2; exit 1; }; \
		grep -q '^supply_ua = ' build/ampgain/$$name.log || { echo "ampgain: no figures at $$name" >&2; exit 1; }; \
		echo "$$name $$(grep -E '^[a-z0-9_]+ = ' build/ampgain/$$name.log | tr '\n' ' ')"; \
	done

# design aids, not tests: the ramped turn-off from the held short through 20 uH, and EN falling
# inside an IBIAS dropout, on the schematic netlists at every corner
turnoff: build/spice/ols_ctrl.spice
	@mkdir -p build/turnoff
	@printf 'set num_threads=1\n' > build/turnoff/.spiceinit
	@for deck in turnoff dropout; do for corner in $(AMPGAIN_CORNERS); do \
		set -- $$(echo $$corner | tr : ' '); name=$$1; process=$$2; temp=$$3; vdd=$$4; \
		sed -e "s|@MODELS@|$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice|" -e "s|@PROCESS@|$$process|" \
			-e "s|@SPICE@|$(CURDIR)/build/spice|" -e "s|@TEMP@|$$temp|" -e "s|@VDD@|$$vdd|g" \
			benches/aid/$$deck.sp > build/turnoff/$${deck}_$$name.sp; \
	done; done
	@cd build/turnoff && for deck in turnoff dropout; do for corner in $(AMPGAIN_CORNERS); do name=$${deck}_$${corner%%:*}; \
		( ngspice -b $$name.sp > $$name.log 2>&1 || echo "turnoff: ngspice failed on $$name" >&2 ) & \
	done; wait; done
	@for deck in turnoff dropout; do for corner in $(AMPGAIN_CORNERS); do name=$${deck}_$${corner%%:*}; \
		grep -q '^vmin = ' build/turnoff/$$name.log || { echo "turnoff: no figures in $$name" >&2; exit 1; }; \
		echo "$$name $$(grep -E '^[a-z0-9_]+ = ' build/turnoff/$$name.log | tr '\n' ' ')"; \
	done; done

# the long form of the powerup bench, not a test: its 19 cases at every corner on the extracted
# halves, two runs at a time (each case of about 200 us takes a few CPU-minutes there);
# POWERUP_NETLIST=schematic runs the schematics instead (seconds a case), and POWERUP_CORNERS or
# POWERUP_CASES narrow it. signoff sim fails on every miss of the rows, so its status is left to
# the table, which fails on any run that is missing or did not finish.
POWERUP_CORNERS ?= tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot
POWERUP_CASES ?= 1,2,3,4,5,6,7,8,9,10,11,12,13,14,15,16,17,18,19
POWERUP_NETLIST ?= extracted
powerup: views $(PY)
	rm -rf build/powerup
	-signoff sim $(CONFIG) powerup --corner $(POWERUP_CORNERS) --at case=$(POWERUP_CASES) -j 2 \
		--out build/powerup $(if $(filter schematic,$(POWERUP_NETLIST)),--schematic)
	$(PY) -m orglimitsizer.powerup table --spec build/powerup/spec --corners $(POWERUP_CORNERS) --cases $(POWERUP_CASES)

# generated record, committed: the amplifier's input offset over 40 mismatch seeds of the kit at tt
# on the schematic, and the limit's slope against an offset in the SNS wire on the halves as signoff
# extracts them; make handcheck holds it against the sign-off's mismatch samples, and three times its
# sigma is the offset of the turnoff_offset bench
offset: build/spice/ols_ctrl.spice build/gds/ols_ctrl.gds $(PY)
	signoff extract $(CONFIG) ols_power ols_ctrl -j 2 --out build/extract_halves --to build/extracted
	$(PY) -m orglimitsizer.offset --params $(PARAMS) --spice build/spice --power build/extracted/ols_power.spice \
		--ctrl build/extracted/ols_ctrl.spice --out build/offset --record design/offset.toml

# design aids, not tests: short through 20 uH and turnoff_load at tt, ss_cold and ff_hot on the
# whole extracted block and on the two halves, held to 0.5% in current and 10 mV in voltage; and
# the CPU time of the switching benches at every corner on both, two ngspice runs at a time
halves: views $(PY)
	$(PY) -m orglimitsizer.halves compare --out build/halves

benchcost: views $(PY)
	$(PY) -m orglimitsizer.halves cost --out build/benchcost
