# ----------------------------------------------------------------------------
# Makefile : Chivra tables, tests, benches and sign-off
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CORNERS := tt ss_hot ss_cold ff_hot ff_cold
BENCHES := sparam noise loop p1db power pd wake startup burst burst_50m model
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)

.PHONY: all packages kit tables gds views netlists rtl picture pytest typical review crossings datasheet signoff test clean

all: tables

# pinned Python packages, so that a fresh machine needs no other set-up
packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# model headers and gm/ID tables, built from the kit
kit: packages
	$(PYTHON) -m chivra.kit build/kit

tables: kit
	$(PYTHON) -m chivra.gmid build/gmid $(CORNERS)

# layout of the drawn cells, and their extracted netlists with merged fingers
LEAVES := chivra_stage1 chivra_stage2 chivra_buffer chivra_bias
gds: packages
	$(PYTHON) layout/chivra_layout.py build/gds

# the core's LEF abstract, from the built GDS by Magic; views/chivra.lef is its committed copy
views: gds
	$(PYTHON) views/lef.py build/gds/chivra.gds build/views/chivra.lef

# core layout picture for the README, from the built GDS
picture: gds
	$${PYTHON_EXE:-python3} layout/picture.py build/gds/chivra.gds doc/images/core_layout.png 1000

netlists: gds
	@set -e; for cell in $(LEAVES); do signoff extract signoff/$$cell.toml $$cell; done
	$(PYTHON) layout/merge_fingers.py build/extracted build/merged $(LEAVES)

# controller as the burst bench runs it under d_cosim
rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/chivra_duty_burst.vvp rtl/chivra_duty.sv benches/chivra_duty_burst.sv
	iverilog -g2012 -P chivra_duty_burst.CLK_PERIOD_PS=20000 -P chivra_duty_burst.PERIOD=60 \
	    -P chivra_duty_burst.WINDOW=25 -o build/rtl/chivra_duty_burst_50m.vvp rtl/chivra_duty.sv benches/chivra_duty_burst.sv

# measurement code
pytest: packages
	$(PYTHON) -m pytest -q tests

# the whole circuit at typical
typical: packages netlists rtl
	signoff sim signoff/chivra.toml $(BENCHES) --corner tt

# device margins for the design review, on the schematic at every corner
review:
	@for corner in $(CORNERS); do \
	    signoff sim signoff/chivra.toml review --schematic --corner $$corner --out build/review/$$corner \
	        | grep '^review'; done

# the crossings of the specification's ranges, run once outside CI
CROSSINGS        := ff_hot_lv ss_cold_hv ff_cold_lv ss_hot_rclow ss_cold_rclow ff_cold_rchigh
CROSSING_BENCHES := sparam noise loop power pd startup p1db wake
crossings:
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	    ( signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
	        --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 \
	        || echo "crossing $$corner: a row missed or a run failed, see build/crossings/$$corner.log" ) & \
	done; wait
	$(PYTHON) -m chivra.crossings build/crossings

# datasheet tables and curves from the last sign-off runs; RUN_LABEL names them
RUN_LABEL ?= $(shell date -u +%Y-%m-%d)
datasheet:
	$(PYTHON) -m chivra.datasheet build/signoff/chivra/spec build/signoff/chivra_core/spec \
	    build/signoff/chivra_schematic/spec build/gds/chivra_supply.csv "$(RUN_LABEL)" doc/datasheet
	$(PYTHON) -m chivra.plots build/signoff/chivra/spec doc/images

# every configuration, whole, then what stays open and every bench figure. The
# core, whose extraction with resistance runs on one thread for minutes, runs
# beside the others.
CORE_CONFIG := signoff/chivra_core.toml
signoff:
	@mkdir -p build/logs
	@signoff run $(CORE_CONFIG) > build/logs/chivra_core.log 2>&1 & core=$$!; status=0; \
	for config in $(filter-out $(LIMITS) $(CORE_CONFIG),$(CONFIGS)); do \
	    echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	wait $$core || status=1; \
	echo "== signoff run $(CORE_CONFIG)"; cat build/logs/chivra_core.log; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== bench figures"; $(PYTHON) -m chivra.figures || status=1; \
	exit $$status

test: packages tables netlists views rtl pytest signoff


clean:
	rm -rf build
