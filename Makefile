# Cobwave build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TYP_RUN := build/signoff/cobwave.sim.generator/spec/generator/typ

.PHONY: all deps rtl netlists test pytest signoff run records crossings ota-spread clean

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
	$(SIGNOFF) sim signoff/cobwave.toml generator --corner typ --samples 0
	PYTHONPATH=. $(PYTHON) tools/plot_tone.py $(TYP_RUN)/samples.txt doc/tone_typ.png

clean:
	rm -rf build

# Recorded runs of the design review (slow, not in CI)
RECORDS := benches/records/records.toml

build/records/window300.sp: benches/records/start230.sp
	mkdir -p $(@D)
	sed 's/nrun=230/nrun=300/' $< > $@

build/records/biquad_offset.sp: spice/biquad.sp
	mkdir -p $(@D)
	sed 's/^xota1 vgp vgn /voffset vgp_offset vgp 10m\nxota1 vgp_offset vgn /' $< > $@

build/records/offset10mv.sp: benches/generator.sp build/records/biquad_offset.sp
	mkdir -p $(@D)
	sed 's#^.include $$ROOT/spice/biquad.sp#.include $$ROOT/build/records/biquad_offset.sp#' $< > $@

records: all build/records/window300.sp build/records/offset10mv.sp
	$(SIGNOFF) sim $(RECORDS) reset_midtone --corner typ
	$(SIGNOFF) sim $(RECORDS) start230 --corner typ
	$(SIGNOFF) sim $(RECORDS) window300 --corner typ
	$(SIGNOFF) sim $(RECORDS) offset10mv --corner typ
	$(SIGNOFF) sim $(RECORDS) integrator_settle --corner slow --at stage=1
	$(SIGNOFF) sim $(RECORDS) integrator_settle --corner slow --at stage=2

# Short block benches at the crossing corners, and again at slow, the slow and cold crossing
SHORT_BENCHES := ota_loop startup clockgen tgate_ron weight_driver

crossings:
	$(SIGNOFF) run signoff/crossings.toml -j 2 --out build/signoff/crossings
	$(SIGNOFF) sim signoff/cobwave.toml $(SHORT_BENCHES) --corner slow -j 2 --out build/signoff/crossings-slow
	$(SIGNOFF) sim $(RECORDS) integrator_settle --corner slow --at stage=1,2 -j 2 --out build/signoff/crossings-slow-settle

# OTA gain and offset over 30 fixed mismatch seeds at typ (not in CI)
ota-spread:
	$(SIGNOFF) sim benches/records/spread.toml ota_loop --corner typ --samples 30 -j 2 --out build/signoff/ota-spread
