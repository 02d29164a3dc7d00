VENV ?= build/venv
PYTHON := $(VENV)/bin/python3
YOSYS ?= yosys
SIGNOFF ?= signoff
CONFIG := signoff/godelta.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp
export PATH := $(abspath $(VENV))/bin:$(PATH)

CTRL_PORTS := clk rst_n decision bit bitb dout reset vdd vss

.PHONY: all ctrl logic-reset unit test signoff demo clean

all: ctrl

# PYTHON ENVIRONMENT
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# LOGIC
ctrl: build/circuits/ctrl.spice

build/ctrl/ctrl.v: rtl/ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p $(@D)
	$(YOSYS) -q -l build/ctrl/synth.log -c scripts/synth_ctrl.tcl -- $@

build/circuits/ctrl.spice: build/ctrl/ctrl.v scripts/verilog_to_spice.py $(VENV)/.done
	$(PYTHON) scripts/verilog_to_spice.py $< -o $@ --top ctrl --source rtl/ctrl.sv \
		--ports "$(CTRL_PORTS)"

logic-reset: build/ctrl/ctrl.v $(VENV)/.done
	$(PYTHON) scripts/logic_reset.py

# MAIN JOB
# The modulator at typical, fast range, half of full scale.
demo: all
	$(SIGNOFF) sim $(CONFIG) loop_fast --corner tt --at dc_input=0.5 --samples 0

# TESTS
unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: unit signoff

clean:
	rm -rf build
