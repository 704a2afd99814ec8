# Goovan build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/goovan.toml
CORNER ?= tt

.PHONY: all setup build test signoff sim blocks plots behav-loop clean

all: build test

include rtl/rtl.mk

# Python packages for the benches, plots and tests
setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

build: setup cosim

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

# one bench at one corner while working: make sim BENCH=loop CORNER=tt
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block checks of the dividers, output buffer and duty comparator: make blocks CORNER=ss
BLOCKS := div2 div58 outbuf dcc_cmp dcc_offset
blocks: setup
	$(PYTHON) bench/blocks/run.py $(BLOCKS) --corner $(CORNER) --workdir build/blocks/$(CORNER)

plots:
	$(PYTHON) doc/plots/make_plots.py

# first closed loop, on behavioural blocks at tt
behav-loop: build
	$(PYTHON) bench/behav/run.py build/behav

clean: cosim-clean
	rm -rf build
