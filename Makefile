# ----------------------------------------------------------------------------
# Makefile : Chivra tables, tests, benches and sign-off
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CORNERS := tt ss_hot ss_cold ff_hot ff_cold
BENCHES := sparam noise loop p1db power pd wake startup burst
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)

.PHONY: all kit tables pytest typical signoff test clean

all: tables

# model headers and gm/ID tables, built from the kit
kit:
	$(PYTHON) -m chivra.kit build/kit

tables: kit
	$(PYTHON) -m chivra.gmid build/gmid $(CORNERS)

# measurement code
pytest:
	$(PYTHON) -m pytest -q tests

# the whole circuit at typical
typical:
	signoff sim signoff/chivra.toml $(BENCHES) --corner tt

# every configuration, whole, then what stays open and every bench figure
signoff:
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    echo "== signoff run $$config"; signoff run $$config; done
	@echo "== signoff/pending"; cat signoff/pending
	@echo "== bench figures"; $(PYTHON) -m chivra.figures

test: tables pytest signoff

clean:
	rm -rf build
