PYTHON ?= python3
# the layout scripts need the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN  := scitap_array scitap_dac scitap_rgc scitap_latch scitap_bias scitap_core
GDS    := $(patsubst %,build/gds/%.gds,$(DRAWN))
CASES  := $(wildcard tests/cases/*.toml)
STIM   := $(patsubst tests/cases/%.toml,build/stim/%.dsrc,$(CASES))
RTL    := rtl/scitap_logic.sv rtl/scitap_cosim.sv
MERGED := build/extracted/scitap_bias.merged.spice build/extracted/scitap_core.merged.spice

.PHONY: all logic stim gds lef pins test signoff flag bias_plot trim_plot offset_plot startup_plot startup_slow detect_plot plots crossings layout_png wirecap rtl flow clean
all: logic stim gds lef

logic: build/scitap_cosim.vvp
build/scitap_cosim.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL)

# the logic's self-checking bench (Icarus); its last line is failures = N
rtl:
	sh tb/run.sh

# the stock flow on the logic, then its timing at the slow and fast corners
flow:
	sh flow/run.sh

stim: $(STIM)
build/stim/%.dsrc: tests/cases/%.toml scitap/stimulus.py
	@mkdir -p build/stim
	$(PYTHON) -m scitap.stimulus $< build/stim

# every drawn block, each from its script in layout/, the assembled core
# from the five blocks' GDS, and the netlists that the benches simulate for
# the bias and the core: Magic's extraction with its parallel units merged
# (the bias's 1,476 devices as 172, each group m = mult = its units)
gds: $(GDS) $(MERGED)
build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/$*.py $@
build/gds/scitap_core.gds: $(filter-out build/gds/scitap_core.gds,$(GDS))
build/extracted/%.merged.spice: build/gds/%.gds $(wildcard spice/*.sp) benches/extract.toml scitap/merge.py
	signoff extract benches/extract.toml $*
	$(PYTHON) -m scitap.merge build/extracted/$*.spice $@

# the assembled core's LEF abstract, from its GDS by Magic (layout/lef.tcl):
# the labelled edge metal as pins, in the .subckt line's order, all other
# metal one obstruction a layer; ports not named here are logic inputs
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEF_PORTS_scitap_core := vdda=bidirectional/power vssa=bidirectional/ground iref=input/analog \
    clk=input/clock dec=output/signal
lef: build/lef/scitap_core.lef
build/lef/%.lef: build/gds/%.gds spice/%.sp layout/lef.tcl
	@mkdir -p build/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl $* $< spice/$*.sp $@ $(LEF_PORTS_$*) \
	    < /dev/null > build/lef/$*.log 2>&1 || { tail -5 build/lef/$*.log; rm -f $@; exit 1; }

# generates doc/scitap_core_pins.md: the core's pin table, from its LEF
pins: build/lef/scitap_core.lef
	$(PYTHON) -m scitap.pins $< doc/scitap_core_pins.md

# generates doc/scitap_*.png: each drawn block (of the array, the first tap)
# and the assembled core
layout_png: $(GDS)
	$(LAYOUT_PYTHON) layout/plot.py build/gds/scitap_array.gds doc/scitap_array.png --width 36 --pixels 800
	for b in $(filter-out scitap_array scitap_core,$(DRAWN)); do \
	    $(LAYOUT_PYTHON) layout/plot.py build/gds/$$b.gds doc/$$b.png --pixels 480 || exit 1; done
	$(LAYOUT_PYTHON) layout/plot.py build/gds/scitap_core.gds doc/scitap_core.png --pixels 400

# the extracted array's wiring capacitance on the wire, dumps and bias lines
wirecap: build/gds/scitap_array.gds
	signoff extract signoff/scitap_array.toml scitap_array
	$(PYTHON) -m scitap.wirecap build/extracted/scitap_array.spice wire dump_p dump_n vbp vcp vbn vcn pd

# the project's own tests, then the sign-off, whole, of each configuration:
# the main one on every core, and beside it the drawn blocks' configurations
# in two chains, one after another in each, on a quarter of the cores each,
# so that no core idles while a configuration waits on its last runs (half
# again as many runs as cores while the drawn ones last); the chains hold
# about equal work (the assembled core's flag test and the bias's start-up
# at three corners, the array's full scale; the DAC's decide, the latch's 90
# offset samples and the loop).  Every configuration runs, whatever
# another's verdict; each one's output is in build/logs/
DRAWN_A       := signoff/scitap_core.toml signoff/scitap_bias.toml signoff/scitap_array.toml
DRAWN_B       := signoff/scitap_dac.toml signoff/scitap_latch.toml signoff/scitap_rgc.toml
DRAWN_CONFIGS := $(DRAWN_A) $(DRAWN_B)
MAIN_CONFIG   := signoff/scitap.toml
CONFIGS       := $(DRAWN_CONFIGS) $(MAIN_CONFIG)
CORES         ?= $(shell nproc)
MAIN_CORES    ?= $(CORES)
DRAWN_CORES   ?= $(shell echo $$(( ($(CORES) + 3) / 4 )))
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff: all
	@mkdir -p build/logs
	@chain() { s=0; for c in "$$@"; do t0=$$(date +%s); signoff run -j $(DRAWN_CORES) $$c || s=1; \
	    echo "== wall time of $$c: $$(( $$(date +%s) - t0 )) s"; done; return $$s; }; \
	chain $(DRAWN_A) > build/logs/drawn_a.log 2>&1 & a=$$!; \
	chain $(DRAWN_B) > build/logs/drawn_b.log 2>&1 & b=$$!; \
	t0=$$(date +%s); signoff run -j $(MAIN_CORES) $(MAIN_CONFIG) > build/logs/main.log 2>&1; s=$$?; \
	echo "== wall time of $(MAIN_CONFIG): $$(( $$(date +%s) - t0 )) s" >> build/logs/main.log; \
	wait $$a; da=$$?; wait $$b; db=$$?; cat build/logs/drawn_a.log build/logs/drawn_b.log build/logs/main.log; \
	[ $$s -eq 0 ] && [ $$da -eq 0 ] && [ $$db -eq 0 ]

# the main job: the flag test at tt, with its plot in doc/
flag: all
	signoff sim signoff/scitap.toml flag --corner tt
	$(PYTHON) -m scitap.plot flag build/signoff/scitap.sim.flag/spec/flag/tt build/stim/flag.expect doc/flag_tt.png

# generates doc/bias_startup_ss_cold.png: the bias lines after pd falls
bias_plot: all
	signoff sim signoff/scitap.toml blk_bias --corner ss_cold
	$(PYTHON) -m scitap.plot bias build/signoff/scitap.sim.blk_bias/spec/blk_bias/ss_cold doc/bias_startup_ss_cold.png

# cores for the plots' mismatch runs
PLOT_JOBS ?= 2

# generates doc/trim_tt.png: full scale against trim code at 27 C and 1.8 V
trim_plot: all
	signoff sim benches/plots.toml trim_sweep --corner tt
	$(PYTHON) -m scitap.plot trim build/signoff/plots.sim.trim_sweep/spec/trim_sweep/tt doc/trim_tt.png

# generates doc/offset_tt.png: the offset bench's 30 mismatch samples at tt
offset_plot: all
	signoff sim -j $(PLOT_JOBS) signoff/scitap.toml offset --corner tt --samples 30
	$(PYTHON) -m scitap.plot offset build/signoff/scitap.sim.offset/spec/offset tt doc/offset_tt.png

# generates doc/startup_tt.png: supplies, pd and each chip's decision after power-up
startup_plot: all
	signoff sim signoff/scitap.toml startup --corner tt
	$(PYTHON) -m scitap.plot startup build/signoff/scitap.sim.startup/spec/startup/tt \
	    build/stim/startup.expect benches/startup.sp signoff/scitap.toml doc/startup_tt.png

# the start-up bench with a 10 us supply ramp at tt, outside CI; its
# record is in doc/design-notes.md (start-up)
startup_slow: all
	signoff sim benches/plots.toml startup_slow --corner tt

# generates every PNG in doc/
plots: flag bias_plot trim_plot offset_plot startup_plot detect_plot layout_png

# generates doc/detect_snr.png: the model's detection and false flags against
# chip SNR, with the parameters of the model bench at tt (sample 1)
detect_plot: all
	signoff sim signoff/scitap.toml model --corner tt --samples 2 -j 2
	$(PYTHON) -m scitap.model curve build/signoff/scitap.sim.model/spec/model/tt_sample_1/model_params.json doc/detect_snr.png

# the crossings of the ranges, outside CI; the record goes to doc/crossings.md
crossings: all
	$(PYTHON) -m scitap.crossings run --jobs 2

clean:
	rm -rf build
