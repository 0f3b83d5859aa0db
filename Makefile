SHELL := /bin/bash
BUILD := build
PYTHON ?= build/venv/bin/python
IVERILOG ?= iverilog
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/tismira_cal.sv
COSIM := $(BUILD)/rtl/tismira_cal_cosim.vvp
PYTHON_EXE ?= python3
GDS := $(BUILD)/gds/tismira_refsink.gds $(BUILD)/gds/tismira_array.gds

.PHONY: all calibrate quiet-supply mismatch yield logic flow datasheet datasheet-model test check signoff clean

all: $(COSIM) $(GDS)

# SEQUENCER FOR D_COSIM
$(COSIM): $(RTL) rtl/tismira_cal_cosim.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

# DRAWN CORE
$(GDS) &: layout/tismira_core.py
	$(PYTHON_EXE) layout/tismira_core.py

# MAIN JOB
calibrate: all
	signoff sim signoff/tismira.toml calibrate --corner tt --samples 0

# The whole circuit at ss_cold with a quiet supply, over three seeds of 14 samples (about 40
# minutes on two cores), outside CI.
quiet-supply: all
	bash scripts/quiet_supply.sh

# MODEL
mismatch: $(PYTHON)
	$(PYTHON) model/mismatch.py

# A corner whose run fails is recorded as failed in doc/yield.rst, and the target then fails.
yield: all $(PYTHON)
	$(PYTHON) model/record.py

# PYTHON ENVIRONMENT
build/venv/bin/python: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q --no-cache-dir -r requirements.txt
	@touch $@

# LOGIC AND FLOW
logic: $(RTL)
	bash benches/logic/run.sh

flow: $(RTL)
	bash flow/run.sh

# OWN TESTS
test: all $(PYTHON)
	$(PYTHON) -m pytest -q tests

# DATASHEET
# The runs stay outside CI, two at a time on one thread each.
DATASHEET := $(BUILD)/datasheet

datasheet: all $(PYTHON)
	signoff sim benches/datasheet.toml compliance supply --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2 --out $(DATASHEET)/corners
	signoff sim benches/datasheet.toml temperature calibrate --corner tt --samples 0 -j 2 --out $(DATASHEET)/tt
	signoff sim benches/datasheet.toml calibrate --corner tt --samples 0 --at range_5u=1 --out $(DATASHEET)/tt_5u
	$(PYTHON) scripts/datasheet.py calibrate
	$(PYTHON) scripts/datasheet.py curves

datasheet-model: yield
	$(PYTHON) scripts/datasheet.py model

# SIGN-OFF
# signoff exits 0 for PARTIAL too, so the verdict line is read as well. The model bench runs in
# build/venv, whatever PYTHON names.
signoff: all build/venv/bin/python
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config | tee $(BUILD)/signoff.$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 $(BUILD)/signoff.$$(basename $$config .toml).log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "$$config: $$verdict"; status=1 ;; \
	  esac; \
	done; \
	exit $$status

check: test signoff

clean:
	rm -rf $(BUILD)
