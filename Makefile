# Scitap: build the logic for ngspice's d_cosim and the benches' stimuli,
# run the tests and the sign-off.
PYTHON ?= python3
CASES  := $(wildcard tests/cases/*.toml)
STIM   := $(patsubst tests/cases/%.toml,build/stim/%.dsrc,$(CASES))
RTL    := rtl/scitap_logic.sv rtl/scitap_cosim.sv

.PHONY: all logic stim test signoff flag crossings clean
all: logic stim

logic: build/scitap_cosim.vvp
build/scitap_cosim.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL)

stim: $(STIM)
build/stim/%.dsrc: tests/cases/%.toml scitap/stimulus.py
	@mkdir -p build/stim
	$(PYTHON) -m scitap.stimulus $< build/stim

# the project's own tests, then the sign-off, whole
test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/scitap.toml

signoff: all
	signoff run signoff/scitap.toml

# the main job: the flag test at tt, with its plot in doc/
flag: all
	signoff sim signoff/scitap.toml flag --corner tt
	$(PYTHON) -m scitap.plot build/signoff/scitap.sim.flag/spec/flag/tt build/stim/flag.expect doc/flag_tt.png

# the crossings of the ranges, outside CI; the record goes to doc/crossings.md
crossings: all
	$(PYTHON) -m scitap.crossings run --jobs 2

clean:
	rm -rf build
