# Cobwave build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
# CI's configurations; signoff/crossings.toml runs with `make crossings`
CONFIGS := signoff/cobwave.toml signoff/weight_array.toml signoff/biquad_core.toml

.PHONY: all deps rtl netlists layout ratio-spread test pytest signoff run tone-plot logic flow model-plots corner-plot records record-decks crossings ota-spread clean

all: rtl netlists build/extracted_merged/weight_array.spice build/extracted_merged/biquad_core.spice

deps:
	$(PYTHON) -m pip install --quiet numpy pytest matplotlib

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# the committed netlists must equal what their generators write
netlists:
	mkdir -p build/netlists
	$(PYTHON) tools/weight_array.py build/netlists/weight_array.sp
	cmp build/netlists/weight_array.sp spice/weight_array.sp
	$(PYTHON) tools/biquad_core.py build/netlists/biquad_core.sp
	cmp build/netlists/biquad_core.sp spice/biquad_core.sp

# weight array layout from the kit's generators
PDK_ROOT ?= /opt/pdk
KIT_MAGIC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic

layout: build/layout/weight_array.gds doc/weight_array_layout.png build/layout/biquad_core.gds doc/biquad_core_layout.png

build/layout/weight_array.gds: layout/weight_array.tcl layout/draw.tcl spice/capacitor_units.txt
	mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(KIT_MAGIC)/ihp-sg13g2.magicrc \
	  $(CURDIR)/layout/weight_array.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s $@ || { cat $(@D)/magic.log; echo "no GDS written"; exit 1; }

doc/weight_array_layout.png: build/layout/weight_array.gds tools/layout_png.py
	klayout -zz -r tools/layout_png.py -rd gds=$< -rd png=$@ -rd width=1600

# biquad core layout, its unit counts and size read from the capacitor table
build/layout/biquad_core.gds: layout/biquad_core.tcl layout/draw.tcl spice/capacitor_units.txt
	mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(KIT_MAGIC)/ihp-sg13g2.magicrc \
	  $(CURDIR)/layout/biquad_core.tcl > biquad_core.log 2>&1 || { cat biquad_core.log; exit 1; }
	@test -s $@ || { cat $(@D)/biquad_core.log; echo "no GDS written"; exit 1; }

doc/biquad_core_layout.png: build/layout/biquad_core.gds tools/layout_png.py
	klayout -zz -r tools/layout_png.py -rd gds=$< -rd png=$@ -rd width=1600

# Flat extraction of a drawn leaf with its parallel fingers merged (generated, not committed)
build/extracted_merged/%.spice: build/layout/%.gds layout/extract.tcl tools/merge_fingers.py spice/%.sp
	rm -rf build/extracted_merged/$*
	mkdir -p build/extracted_merged/$*
	cd build/extracted_merged/$* && CELL=$* GDS=$(CURDIR)/$< magic -dnull -noconsole \
	  -rcfile $(KIT_MAGIC)/ihp-sg13g2.magicrc $(CURDIR)/layout/extract.tcl > magic.log 2>&1 \
	  || { cat magic.log; exit 1; }
	@test -s build/extracted_merged/$*/$*.raw.spice || { cat build/extracted_merged/$*/magic.log; echo "no netlist written"; exit 1; }
	$(PYTHON) tools/merge_fingers.py $* build/extracted_merged/$*/$*.raw.spice spice/$*.sp $@

# weight ratios over 30 fixed mismatch seeds at typ (not in CI)
ratio-spread: build/layout/weight_array.gds
	$(SIGNOFF) sim signoff/weight_array.toml weight_ratio --corner typ --samples 30 -j 2 \
	  --out build/signoff/ratio-spread
	$(PYTHON) tools/ratio_spread.py build/signoff/ratio-spread/spec/weight_ratio

pytest:
	$(PYTHON) -m pytest -q tests

# Two jobs more than cores let the ten generator runs go in one wave on eight cores. Ten
# short generator profiles took 2,111 CPU-seconds at -j 10 and 2,168 at -j 8 on this machine,
# with the same Newton iterations, and 35 percent less wall time.
JOBS ?= $(shell echo $$(( $$(nproc) + 2 )))

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config -j $(JOBS)"; \
	  $(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

test: deps all pytest signoff

# The kit and the tools are checked before anything is built. The run goes into
# build/run.new and replaces build/run only once it is complete.
run:
	@PDK_ROOT=$(PDK_ROOT) SIGNOFF=$(SIGNOFF) PYTHON=$(PYTHON) bash tools/run.sh check
	@$(MAKE) --no-print-directory deps all
	@PYTHON=$(PYTHON) bash tools/run.sh modules
	@PDK_ROOT=$(PDK_ROOT) SIGNOFF=$(SIGNOFF) PYTHON=$(PYTHON) bash tools/run.sh

# the datasheet's tone plot from the last complete `make run`
tone-plot:
	@test -s build/run/tone_typ.png || { echo "no complete run in build/run: run make run first"; exit 1; }
	cp build/run/tone_typ.png doc/tone_typ.png

# testbench and reset test of the sequencer inside the model (signoff bench logic)
logic:
	bash tb/run.sh

# THD by corner, transistors and model, from the last `make test` (doc/thd_corners.png)
corner-plot:
	$(PYTHON) tools/plot_corners.py --run build/signoff/cobwave

# the sequencer through the kit's OpenROAD flow at 20 MHz, slow and fast corners, in
# build/flow (about 100 CPU-seconds)
flow:
	bash flow/run.sh

# the model bench at typ and slow, then the model's datasheet plots (about 2 minutes)
model-plots: deps
	$(SIGNOFF) sim signoff/cobwave.toml model --corner typ --out build/model-plots/typ
	$(SIGNOFF) sim signoff/cobwave.toml model --corner slow --out build/model-plots/slow
	$(PYTHON) tools/plot_model.py build/model-plots/typ/spec/model/typ build/model-plots/slow/spec/model/slow

clean:
	rm -rf build

# Recorded runs of the design review (slow, not in CI)
RECORDS := benches/records/records.toml
RECORD_DECKS := build/records/window300.sp build/records/offset10mv.sp \
  build/records/tight.sp build/records/settle10.sp build/records/settle15.sp build/records/settle100.sp \
  build/records/generator_m.sp build/records/weight_array_balanced.sp \
  build/records/weight_ratio_crossed.sp build/records/late72.sp \
  build/records/integrator1_settle_tight.sp

build/records/window300.sp: benches/records/start230.sp
	mkdir -p $(@D)
	sed 's/nrun=230/nrun=300/' $< > $@

# reference runs: the CI setting with reltol ten times tighter
build/records/tight.sp: benches/generator.sp
	mkdir -p $(@D)
	sed 's/reltol=1e-3/reltol=1e-4/' $< > $@
	grep -q 'reltol=1e-4' $@

# integrator 1's settling bench on the drawn leaves, tenfold tighter
build/records/integrator1_settle_tight.sp: benches/integrator1_settle.sp
	mkdir -p $(@D)
	sed 's/reltol=1e-4/reltol=1e-5/' $< > $@
	grep -q 'reltol=1e-5' $@

# the generator bench with its window N clocks after the first step in place of 5
build/records/settle%.sp: benches/generator.sp
	mkdir -p $(@D)
	sed 's/^.param nrun=[0-9]* /.param nrun=$* /' $< > $@
	grep -q '^.param nrun=$* ' $@

# a late window of four periods, read by a plain DFT with the bins between the harmonics
build/records/late72.sp: benches/generator.sp
	mkdir -p $(@D)
	sed 's/^.param nrun=[0-9]* nsample=36$$/.param nrun=150 nsample=72/' $< > $@
	grep -q '^.param nrun=150 nsample=72$$' $@

# the biquad with each capacitor as one cap_cmim with m=, whose units share one mismatch draw
build/records/biquad_m.sp: spice/biquad.sp tools/biquad_core.py
	mkdir -p $(@D)
	$(PYTHON) tools/biquad_core.py --m-form $< $@
	test $$(grep -c 'cap_cmim w=3u l=3u m=' $@) -eq 10

build/records/generator_m.sp: benches/generator.sp build/records/biquad_m.sp
	mkdir -p $(@D)
	sed 's#^.include $$ROOT/spice/biquad.sp#.include $$ROOT/build/records/biquad_m.sp#' $< > $@
	grep -q 'build/records/biquad_m.sp' $@

# the extracted weight array with the bottom plates' wiring to still nets and the switch
# gate lines' couplings made the same on the P and N sides (second-harmonic cause)
BALANCED_GROUPS := bottom:supply bottom:vcmi bottom:vg bottom:control vg:control

build/records/weight_array_balanced.sp: build/layout/weight_array.gds tools/mirror_caps.py
	$(SIGNOFF) extract signoff/weight_array.toml --out build/records/extract
	$(PYTHON) tools/mirror_caps.py build/records/extract/netlists/weight_array.spice $@ $(BALANCED_GROUPS)

# the weight array's ratio bench with the bottom plates crossed, the path of a negative sign
build/records/weight_ratio_crossed.sp: benches/weight_ratio.sp
	mkdir -p $(@D)
	sed 's/^bstr str 0 v = v(p2)$$/bstr str 0 v = 0/; s/^vcrs crs 0 0$$/bcrs crs 0 v = v(p2)/; s/imag(vvgp#branch)/imag(VGN#branch)/; s/imag(vvgn#branch)/imag(vvgp#branch)/; s/VGN#branch/vvgn#branch/' $< > $@
	test $$(grep -c '^bcrs crs 0 v = v(p2)$$\|^bstr str 0 v = 0$$' $@) -eq 2

build/records/biquad_offset.sp: spice/biquad.sp
	mkdir -p $(@D)
	sed 's/^xota1 vgp vgn /voffset vgp_offset vgp 10m\nxota1 vgp_offset vgn /' $< > $@

build/records/offset10mv.sp: benches/generator.sp build/records/biquad_offset.sp
	mkdir -p $(@D)
	sed 's#^.include $$ROOT/spice/biquad.sp#.include $$ROOT/build/records/biquad_offset.sp#' $< > $@

record-decks: $(RECORD_DECKS)

# Each line is one folder under build/records/, so the runs can go side by side.
# The references and the start comparison come first; each line is one to four generator runs.
records: all record-decks
	$(SIGNOFF) sim $(RECORDS) tight --corner typ,slow,fast,hot_low --samples 0 --at fclk=10e6 --out build/records/tight
	$(SIGNOFF) sim $(RECORDS) tight --corner typ --samples 5 --at fclk=10e6 --out build/records/tight_mismatch
	$(SIGNOFF) sim $(RECORDS) tight --corner slow --samples 0 --at fclk=20e6 --out build/records/tight_20mhz
	$(SIGNOFF) sim $(RECORDS) settle100 --corner typ,slow,fast,hot_low --out build/records/settle100
	$(SIGNOFF) sim $(RECORDS) settle15 --corner typ,slow,fast,hot_low --out build/records/settle15
	$(SIGNOFF) sim $(RECORDS) start230 --corner fast --out build/records/start230
	@echo "start230 at typ is refused by the fit's pole bounds (datasheet, Start); it is run and the refusal does not stop the records"
	-$(SIGNOFF) sim $(RECORDS) start230 --corner typ --out build/records/start230_typ
	$(SIGNOFF) sim $(RECORDS) window300 --corner typ --out build/records/window300
	$(SIGNOFF) sim $(RECORDS) late72 --corner typ --out build/records/late72
	$(SIGNOFF) sim benches/records/magic_extraction.toml tone --corner typ --out build/records/magic_extraction
	$(SIGNOFF) sim $(RECORDS) powerup --corner slow,hot_low --out build/records/powerup
	$(SIGNOFF) sim $(RECORDS) generator_m --corner typ --samples 2 --out build/records/generator_m
	$(SIGNOFF) sim benches/records/balanced.toml balanced --corner typ,fast --out build/records/balanced
	$(SIGNOFF) sim signoff/cobwave.toml generator --corner typ,slow,fast,hot_low --samples 0 --at fclk=10e6 --schematic --out build/records/generator_schematic
	$(SIGNOFF) sim signoff/cobwave.toml generator --corner slow,fast --samples 0 --at fclk=5e6 --out build/records/clock5mhz
	$(SIGNOFF) sim signoff/cobwave.toml generator --corner slow,fast --samples 0 --at vref=0.125 --at fclk=10e6 --out build/records/vref125
	$(SIGNOFF) sim $(RECORDS) offset10mv --corner typ --out build/records/offset10mv
	$(SIGNOFF) sim $(RECORDS) weight_ratio_crossed --corner typ,slow,fast,hot_low --out build/records/weight_ratio_crossed
	$(SIGNOFF) sim $(RECORDS) reset_midtone --corner typ --out build/records/reset_midtone
	$(SIGNOFF) sim $(RECORDS) integrator_settle --corner slow --at stage=1,2 --at fclk=10e6,20e6 --out build/records/integrator_settle
	$(SIGNOFF) sim $(RECORDS) integrator1_settle_tight --corner typ,slow,fast,hot_low --out build/records/integrator1_settle_tight
	$(SIGNOFF) sim $(RECORDS) integrator_settle --corner slow --at stage=1 --at fclk=20e6 --at vref=0.0625,0.125,0.25,0.375 --out build/records/integrator_settle_steps
	$(SIGNOFF) sim $(RECORDS) model_tight --corner typ,slow,fast,hot_low --out build/records/model_tight
	$(SIGNOFF) sim signoff/cobwave.toml model --corner slow --at fclk=20e6 --out build/records/model_20mhz

# Short block benches at the crossing corners, and again at slow, the slow and cold crossing
SHORT_BENCHES := ota_loop startup clockgen tgate_ron weight_driver

crossings:
	$(SIGNOFF) run signoff/crossings.toml -j 2 --out build/signoff/crossings
	$(SIGNOFF) sim signoff/cobwave.toml $(SHORT_BENCHES) --corner slow -j 2 --out build/signoff/crossings-slow
	$(SIGNOFF) sim $(RECORDS) integrator_settle --corner slow --at stage=1,2 -j 2 --out build/signoff/crossings-slow-settle

# OTA gain and offset over 30 fixed mismatch seeds at typ (not in CI)
ota-spread:
	$(SIGNOFF) sim benches/records/spread.toml ota_loop --corner typ --samples 30 -j 2 --out build/signoff/ota-spread
