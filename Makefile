# akeclk build and checks

PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(sort $(wildcard rtl/*.sv))

# signoff's command benches call python3, so the project's environment goes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OPENBLAS_NUM_THREADS := 1
export TMPDIR ?= /tmp

.PHONY: all build venv rtl test test-slow signoff lock-typical lock pending clean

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

# the typical-corner closed loop, with its figures
lock-typical: venv
	signoff sim signoff/akeclk.toml loop --corner tt

pending:
	@cat signoff/pending

clean:
	rm -rf build
