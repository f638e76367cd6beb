# Smira build and checks

PYTHON_ENV := build/venv
PYTHON := $(PYTHON_ENV)/bin/python3
export PATH := $(CURDIR)/$(PYTHON_ENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all env lock tuning bench divider crossings swing flow test check clean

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

# Draw the ring cell into build/gds/ring.gds. The script needs KLayout's
# Python module and the kit's PCells; $PYTHON_EXE has the module on this
# machine, the project's venv does not.
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: layout layout-plot extracted

layout:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout: set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/ring.py

# Extract the drawn ring and merge its parallel fingers into
# build/ring/ring.spice, the netlist that signoff simulates for the ring.
# With that netlist named in the configuration, signoff extract would write
# it back in place of Magic's, so the extraction runs with the name emptied.
extracted: env layout
	signoff extract -D merged= signoff/ring.toml ring
	$(PYTHON) layout/merge.py

# Redraw doc/layout.png from the GDS
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py

LOCK_OUT := build/lock

# Run the transistor loop at the typical corner, N = 20 and 24. signoff sim
# prints a bench's lines only when the bench ends, so the recipe follows each
# point's own command.log while signoff runs, stamps every new line with the
# elapsed time, and then prints signoff's report and returns its status.
lock: all
	@rm -rf $(LOCK_OUT) $(LOCK_OUT).shown; mkdir -p $(LOCK_OUT).shown; \
	start=$$(date +%s); \
	echo "signoff sim signoff/smira.toml lock --corner tt --out $(LOCK_OUT)"; \
	signoff sim signoff/smira.toml lock --corner tt --out $(LOCK_OUT) > $(LOCK_OUT).out 2>&1 & \
	pid=$$!; \
	trap 'kill $$pid 2>/dev/null; exit 130' INT TERM; \
	show() { \
	  for log in $(LOCK_OUT)/spec/lock/*/command.log; do \
	    [ -f "$$log" ] || continue; \
	    point=$$(basename "$$(dirname "$$log")"); \
	    shown=$$(cat "$(LOCK_OUT).shown/$$point" 2>/dev/null || echo 0); \
	    total=$$(wc -l < "$$log"); \
	    [ "$$total" -gt "$$shown" ] || continue; \
	    elapsed=$$(( $$(date +%s) - start )); \
	    stamp=$$(printf '%3d:%02d' $$((elapsed / 60)) $$((elapsed % 60))); \
	    head -n "$$total" "$$log" | tail -n +$$((shown + 1)) | sed "s|^|$$stamp $$point  |"; \
	    echo "$$total" > "$(LOCK_OUT).shown/$$point"; \
	  done; \
	}; \
	while kill -0 $$pid 2>/dev/null; do show; sleep 2; done; \
	show; \
	wait $$pid; status=$$?; \
	elapsed=$$(( $$(date +%s) - start )); \
	echo "== signoff sim ended after $$((elapsed / 60)) min $$((elapsed % 60)) s, exit status $$status"; \
	cat $(LOCK_OUT).out; \
	exit $$status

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

# Take the logic through the stock OpenROAD flow and time it, about 7 minutes of CPU
flow:
	python3 flow/flow.py --out build/flow/run

test: all
	$(PYTHON) -m pytest -q tests

# Run the tests and the behavioural loop, then sign-off on every configuration
check: test model-lock extracted
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
