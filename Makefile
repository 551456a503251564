# signoff and ngspice are machine tools; python packages are pinned in requirements.txt
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: setup layout picture bitstream test pytest signoff sim spectrum crossings clean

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

# the committed picture of the drawn first integrator
picture: build/gds/legrim_int1.gds
	$(PYTHON) layout/picture.py build/gds/legrim_int1.gds doc/legrim_int1.png

bitstream: setup
	$(SIGNOFF) sim signoff/legrim.toml bitstream --corner $(CORNER)

test: pytest layout signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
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
sim: setup layout
	$(SIGNOFF) sim signoff/legrim.toml $(BENCH) --corner $(CORNER)

# transistor loop's spectrum at reltol 1e-4, hours on one core; the result is recorded in doc/spectrum.rst
spectrum: setup
	$(SIGNOFF) sim sweeps/legrim_sweeps.toml spectrum --corner tt 2>&1 | tee build/spectrum.log

# each block's shortest bench at the crossings of process, supply, temperature and passives
# each run keeps its own folder under build/crossings for the table
CROSSING_BENCHES := ota1_ac ota2_ac comparator_tran clkgen_tran startup int1_step trim_cal_sweep
CROSSING_CORNERS := slow_cold fast_hot_low_supply fast_cold_high_supply slow_low_passives fast_high_passives
crossings: setup
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do echo $$bench; done | xargs -P 4 -I BENCH sh -c \
	  'for corner in $(CROSSING_CORNERS); do $(SIGNOFF) sim sweeps/legrim_sweeps.toml BENCH --corner $$corner \
	   --out build/crossings/BENCH.$$corner > build/crossings/BENCH.$$corner.log 2>&1; echo "BENCH $$corner exit $$?"; done'
	$(PYTHON) -m legrim.crossings build/crossings

clean:
	rm -rf build
