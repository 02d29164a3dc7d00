VENV ?= build/venv
PYTHON := $(VENV)/bin/python3
YOSYS ?= yosys
SIGNOFF ?= signoff
KLAYOUT ?= klayout
CONFIG := signoff/godelta.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp
export PATH := $(abspath $(VENV))/bin:$(PATH)

CTRL_PORTS := clk rst_n decision bit bitb dout reset vdd vss

# The kit is reached only through PDK_ROOT, so every target stops here without it.
ifeq ($(strip $(PDK_ROOT))$(filter clean,$(MAKECMDGOALS)),)
$(error PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2)
endif

.PHONY: all ctrl model layout extracted layout-image logic-reset unit test signoff demo crossings crossings-blocks crossings-loop crossing-runs clean

all: ctrl model layout extracted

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

# MODEL
model: build/model/godelta_model

build/model/godelta_model: model/godelta_model.sv model/driver.cpp
	mkdir -p build/model
	verilator --cc --exe --build -O3 -Wall -Wno-BLKSEQ -Wno-DECLFILENAME --Mdir build/model/obj \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" -o godelta_model \
		model/godelta_model.sv model/driver.cpp
	cp build/model/obj/godelta_model $@

# LAYOUT
# The script runs every time, since it is quick and a copy of the project may hold an older GDS.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r scripts/layout_integrator1.py

# Integrator 1 as the benches simulate it, with the fingers of each device and the units of each
# MIM slice merged. LVS reads Magic's own netlist.
extracted: layout $(VENV)/.done
	$(SIGNOFF) extract -D merged_netlist= signoff/integrator1.toml integrator1
	$(PYTHON) scripts/merge_fingers.py build/extracted/integrator1.spice \
		-o build/extracted/integrator1_merged.spice

layout-image: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r scripts/plot_integrator1.py

logic-reset: build/ctrl/ctrl.v $(VENV)/.done
	$(PYTHON) scripts/logic_reset.py

# MAIN JOB
# The modulator at typical, fast range, half of full scale. signoff sim also judges rows that are
# still pending, so its own exit status is not the demo's: the bitstream of the run decides.
demo: all
	-$(SIGNOFF) sim $(CONFIG) loop_fast --corner tt --at dc_input=0.5 --samples 0 --out build/demo
	$(PYTHON) scripts/demo.py build/demo

# TESTS
unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: unit signoff

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, run by hand and
# recorded in doc/crossings.rst. A loop_fast run takes about 7 CPU minutes with the extracted integrator 1.
CROSSINGS := crossings/godelta_crossings.toml
CROSSING_CORNERS := ss_cold fast_hot_low slow_bcs_cold slow_bcs_hot fast_wcs_cold fast_wcs_hot
CROSSING_JOBS ?= 2

crossings: crossings-blocks crossings-loop

crossings-blocks: all
	$(MAKE) --no-print-directory crossing-runs BENCHES="ota1_loop ota2_loop comparator startup input_noise"

crossings-loop: all
	$(MAKE) --no-print-directory crossing-runs BENCHES=loop_fast

crossing-runs:
	mkdir -p build/crossings
	status=0; for bench in $(BENCHES); do \
		case $$bench in \
			startup) at="--at ramp=200u,1m" ;; \
			loop_fast) at="--at dc_input=0.5 --samples 0" ;; \
			*) at="" ;; \
		esac; \
		for corner in $(CROSSING_CORNERS); do \
			log=build/crossings/$$bench.$$corner.log; \
			$(SIGNOFF) sim -j $(CROSSING_JOBS) $(CROSSINGS) $$bench --corner $$corner $$at \
				--out build/crossings/$$bench.$$corner > $$log 2>&1 || status=1; \
			cat $$log; \
		done; \
	done; exit $$status

clean:
	rm -rf build
