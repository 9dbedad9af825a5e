# akeclk build and checks

PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(sort $(wildcard rtl/*.sv))

# signoff's command benches call python3, so the project's environment goes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OPENBLAS_NUM_THREADS := 1
export TMPDIR ?= /tmp

.PHONY: all build venv rtl test test-slow signoff lock-typical lock pending phase-sweep start-sweep clean

all: build

build: venv rtl

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# rtl tables are generated from the divider model; the generator is committed beside them
rtl: build/rtl/akeclk_top.vvp build/rtl/synth.log

build/rtl/akeclk_top.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s akeclk_top $(RTL)

build/rtl/synth.log: $(RTL)
	mkdir -p build/rtl
	yosys -q -l $@ -p "read_slang $(RTL) --top akeclk_top; synth -top akeclk_top; stat" > /dev/null

test: venv
	python3 -m pytest -q tests

test-slow: venv
	python3 -m pytest -q -m slow tests

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

lock:
	signoff lock

# the typical-corner closed loop, with its progress and figures; the exit status is signoff sim's
lock-typical: venv
	python3 benches/follow_loop.py --corner tt

pending:
	@cat signoff/pending

# R1's sweep of REF over two DCO periods, nominal and with one mismatch seed, at each corner in turn. It takes
# about an hour of CPU a run, so it is kept out of CI; each run's figures and verdict are in its --out folder.
PHASE_SWEEP_CORNERS ?= tt ss ff
PHASE_SWEEP_BENCHES ?= phase_sweep phase_sweep_mismatch
phase-sweep: venv
	@status=0; for corner in $(PHASE_SWEEP_CORNERS); do for bench in $(PHASE_SWEEP_BENCHES); do \
	  signoff sim sweeps/phase_sweep.toml $$bench --corner $$corner -j 1 --out build/phase_sweep/$$bench-$$corner \
	  || status=1; done; done; exit $$status

# Cold starts of akeclk_top through the logic bench at every word from 18 to 26 in steps of 0.05 on the tt, ss
# and ff fits, each from FREQUENCY and START alone. About 90 CPU-minutes, so it stays out of CI; its result is
# recorded in the Logic bench document. The exit status is non-zero while any start misses.
START_SWEEP_JOBS ?= 4
start-sweep: venv
	python3 benches/start_sweep.py --jobs $(START_SWEEP_JOBS)

clean:
	rm -rf build
