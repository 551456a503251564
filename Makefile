# signoff and ngspice are machine tools; python packages are pinned in requirements.txt
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: setup layout cosim picture bitstream test pytest signoff sim spectrum crossings curves atest_hold clean

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# drawn first integrator, and its schematic in one file with its children for LVS
layout: build/gds/legrim_int1.gds build/schematic/legrim_int1.spice

build/gds/legrim_int1.gds: $(wildcard layout/*.py)
	mkdir -p build/gds
	$(PYTHON) layout/legrim_int1.py

build/schematic/legrim_int1.spice: circuits/legrim_int1.spice circuits/legrim_ota1.spice circuits/legrim_trimdac.spice
	mkdir -p build/schematic
	cat $^ > $@

# legrim_ctrl compiled for ngspice's d_cosim, which benches/ctrl_cosim.spice loads from $ROOT
cosim: build/cosim/legrim_ctrl_cosim.vvp

build/cosim/legrim_ctrl_cosim.vvp: rtl/legrim_ctrl.sv benches/legrim_ctrl_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# the committed picture of the drawn first integrator
picture: build/gds/legrim_int1.gds
	$(PYTHON) layout/picture.py build/gds/legrim_int1.gds doc/legrim_int1.png

bitstream: setup layout cosim
	@echo "bitstream at $(CORNER), x = -0.5, 0 and +0.5 and the input common-mode cases: about 296 modulator cycles a run;"
	@echo "each run's deck and log go to build/bitstream/spec/bitstream/<corner>_<x>/run.log"
	$(SIGNOFF) sim signoff/legrim.toml bitstream --corner $(CORNER) --out build/bitstream

test: pytest layout signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout cosim
	@echo "signoff run of $(CONFIGS) with $(JOBS) jobs: every bench at every corner of its rows, with the cycles each simulates printed as cycles_simulated;"
	@echo "logs in build/<config>.signoff.log and each run's deck and log under build/signoff/<config>/"
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config -j $(JOBS) 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	  result=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ $$result -eq 0 ] || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# one bench at one corner while designing: make sim BENCH=ota1_ac CORNER=slow_cold
sim: setup layout cosim
	@echo "$(BENCH) at $(CORNER); its runs' decks and logs go to build/sim/spec/$(BENCH)/"
	$(SIGNOFF) sim signoff/legrim.toml $(BENCH) --corner $(CORNER) --out build/sim

# transistor loop's spectrum at reltol 1e-4, hours on one core; the result is recorded in doc/spectrum.rst
spectrum: setup layout
	@echo "spectrum at tt: 64 + 4096 modulator cycles at reltol 1e-4, hours on one core; log in build/spectrum.log"
	$(SIGNOFF) sim sweeps/legrim_sweeps.toml spectrum --corner tt 2>&1 | tee build/spectrum.log

# each block's shortest bench at the crossings of process, supply, temperature and passives
# each run keeps its own folder under build/crossings for the table
CROSSING_BENCHES := ota1_ac ota2_ac comparator_tran clkgen_tran startup int1_step trim_cal_sweep
CROSSING_CORNERS := slow_cold fast_hot_low_supply fast_cold_high_supply slow_low_passives fast_high_passives
crossings: setup layout cosim
	@echo "crossings: $(CROSSING_BENCHES) at $(CROSSING_CORNERS), one run each, four at a time;"
	@echo "logs in build/crossings/<bench>.<corner>.log"
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do echo $$bench; done | xargs -P 4 -I BENCH sh -c \
	  'for corner in $(CROSSING_CORNERS); do $(SIGNOFF) sim sweeps/legrim_sweeps.toml BENCH --corner $$corner \
	   --out build/crossings/BENCH.$$corner > build/crossings/BENCH.$$corner.log 2>&1; echo "BENCH $$corner exit $$?"; done'
	$(PYTHON) -m legrim.crossings build/crossings

# datasheet curves from recorded runs, each with its caption beside it in build/curves
# make curves OTA1_RUNS="build/tmp/a build/tmp/b" TRIM_RUNS=build/signoff/legrim
OTA1_RUNS ?= build/signoff/legrim
TRIM_RUNS ?= build/signoff/legrim
curves: setup
	mkdir -p build/curves
	$(PYTHON) -m legrim.curves loopgain $(OTA1_RUNS) --out build/curves/ota1_loop_gain.png
	$(PYTHON) -m legrim.curves trim $(TRIM_RUNS) --out build/curves/trim_residual.png

# control logic: its testbench, reset test and flow, outside signoff
.PHONY: ctrl
ctrl:
	@echo "legrim_ctrl: its Icarus testbench and reset test, then the stock flow to a routed layout in build/ctrl_flow"
	sh tests/ctrl/run.sh ctrl_bench
	sh tests/ctrl/run.sh ctrl_reset
	$(PYTHON) -m legrim.ctrl_flow

# atest read window: the first integrator in cal frozen for 100 us at fast_hot, 276 first-integrator cycles a run
atest_hold: setup layout
	@echo "atest_hold at fast_hot with 3 mismatch samples; logs under build/atest_hold/spec/atest_hold/"
	$(SIGNOFF) sim sweeps/legrim_sweeps.toml atest_hold --corner fast_hot --samples 3 --out build/atest_hold

clean:
	rm -rf build
