# Cobwave build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml,$(CONFIGS))
TYP_RUN := build/signoff/cobwave.sim.generator/spec/generator/typ

.PHONY: all deps rtl netlists test pytest signoff run clean

all: rtl netlists

deps:
	$(PYTHON) -m pip install --quiet numpy pytest matplotlib

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# the committed netlist must equal what its generator writes
netlists:
	mkdir -p build/netlists
	$(PYTHON) tools/weight_array.py build/netlists/weight_array.sp
	cmp build/netlists/weight_array.sp spice/weight_array.sp

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: deps all pytest signoff

run: deps all
	$(SIGNOFF) sim signoff/cobwave.toml generator --corner typ
	$(PYTHON) tools/plot_tone.py $(TYP_RUN)/samples.txt doc/tone_typ.png

clean:
	rm -rf build
