# Smira build and checks

PYTHON_ENV := build/venv
PYTHON := $(PYTHON_ENV)/bin/python3
export PATH := $(CURDIR)/$(PYTHON_ENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all env lock tuning bench divider crossings swing test check clean

CORNER ?= tt

all: env model logic

# Set up the Python environment the benches and tests import from
env: $(PYTHON_ENV)/.done
$(PYTHON_ENV)/.done: requirements.txt
	python3 -m venv $(PYTHON_ENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

include model/model.mk
include logic/logic.mk

# Run the transistor loop at the typical corner
lock: all
	signoff sim signoff/smira.toml lock --corner tt

tuning: all
	signoff sim signoff/smira.toml tuning --corner $(CORNER)

# Run one block testbench, e.g. make bench BENCH=cp CORNER=slow
bench: all
	signoff sim signoff/smira.toml $(BENCH) --corner $(CORNER)

# Run the divider bench at tt, slow and fast, about 20 minutes of CPU a corner
divider: all
	@for corner in tt slow fast; do \
	  signoff sim signoff/smira.toml divider --corner $$corner --out build/divider/$$corner || exit 1; \
	done

# Run the divider's block benches at the crossings of the ranges, over an hour
crossings: all
	@for corner in slow_cold fast_hot slow_fast_passives fast_slow_passives; do \
	  for bench in cmlbuf prescaler counter divider; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner || exit 1; \
	  done; \
	done

# Sweep the prescaler's input swing at tt, slow, fast and the four crossings
swing: all
	@for corner in tt slow fast; do \
	  signoff sim signoff/smira.toml prescaler_swing --corner $$corner --out build/swing/$$corner || exit 1; \
	done
	@for corner in slow_cold fast_hot slow_fast_passives fast_slow_passives; do \
	  signoff sim benches/crossings.toml prescaler_swing --corner $$corner --out build/swing/$$corner || exit 1; \
	done

test: all
	$(PYTHON) -m pytest -q tests

# Run the tests and the behavioural loop, then sign-off on every configuration
check: test model-lock
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
