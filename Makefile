# ---------------------------------------------------------------------------
# Makefile : simulation, measurement tests and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF ?= signoff
CONFIG  := signoff/okelo_pulse.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := signoff/crossings/okelo_pulse_crossings.toml
STARTUP   := signoff/startup/okelo_pulse_startup.toml
RECORDS   := signoff/records/okelo_pulse_records.toml
JOBS    ?= $(shell nproc)

.PHONY: setup chain sipm pytest gds signoff crossings startup records datasheet pending test clean

# Python packages of the measurements, tests and layout script
setup:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || \
	  $(PYTHON_EXE) -m pip install --quiet --disable-pip-version-check klayout

# whole chain at the typical corner, with the judgement of each burst
chain: setup gds
	@$(SIGNOFF) sim $(CONFIG) chain --corner tt; status=$$?; \
	  cat build/signoff/okelo_pulse.sim.chain/spec/chain/tt/post.log || status=1; \
	  exit $$status

# charge and recovery of one SiPM microcell
sipm:
	@mkdir -p build
	@echo "== SiPM microcell check"
	@cd benches && ngspice -b sipm_check.sp > ../build/sipm_check.log 2>&1
	@grep -E '^(charge_fc|recovery_ns) = [0-9]' build/sipm_check.log

pytest:
	$(PYTHON) -m pytest -q tests

# drawn blocks, from the layout script (needs the klayout module)
gds:
	$(PYTHON_EXE) layout/okelo_core.py build/gds

signoff: gds
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

# block benches at the corner crossings, outside CI
# A run that ends FAIL still writes the datasheet section, and only a run
# that left no report (exit above 1, or none at all) stops the target.
crossings: gds
	@echo "== signoff run $(CROSSINGS)"
	@commit=$$(git describe --always --dirty --abbrev=12); \
	  $(SIGNOFF) run -j $(JOBS) $(CROSSINGS); status=$$?; \
	  if [ $$status -gt 1 ]; then exit $$status; fi; \
	  $(PYTHON) doc/crossings.py $(CROSSINGS) doc/crossings.rst "$(SIGNOFF) run -j $(JOBS) $(CROSSINGS)" $$commit

# start-up from a supply ramp, outside CI
# One ngspice run at a time, niced, as the run shares the machine.
startup: gds
	@echo "== signoff run $(STARTUP)"
	@commit=$$(git describe --always --dirty --abbrev=12); \
	  nice $(SIGNOFF) run -j 1 $(STARTUP); status=$$?; \
	  if [ $$status -gt 1 ]; then exit $$status; fi; \
	  $(PYTHON) doc/startup.py $(STARTUP) doc/startup.rst "$(SIGNOFF) run -j 1 $(STARTUP)" $$commit

# gain budget, overload and range-change benches, outside CI
# As for the crossings, a run that ends FAIL still writes its section, misses
# included, and only a run that left no report stops the target.
records: gds
	@echo "== signoff run $(RECORDS)"
	@commit=$$(git describe --always --dirty --abbrev=12); \
	  $(SIGNOFF) run -j $(JOBS) $(RECORDS); status=$$?; \
	  if [ $$status -gt 1 ]; then exit $$status; fi; \
	  $(PYTHON) doc/records.py $(RECORDS) doc/records.rst "$(SIGNOFF) run -j $(JOBS) $(RECORDS)" $$commit

# datasheet figures and table from a finished sign-off run
RUN ?= build/signoff/okelo_pulse
RUN_NAME ?= the sign-off run in $(RUN)
datasheet:
	$(PYTHON) doc/plots.py $(RUN)
	$(PYTHON) doc/datasheet_table.py $(RUN) "$(RUN_NAME)"

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: setup pytest sipm signoff pending

clean:
	rm -rf build .pytest_cache
