CELLS := aegcsa_bias aegcsa_amp aegcsa_feedback aegcsa_buffer aegcsa_inject aegcsa_shaper aegcsa_peak
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/aegcsa_sequencer_cosim.so
COSIM_SOURCES := rtl/aegcsa_sequencer.sv rtl/aegcsa_sequencer_cosim.v
MODEL := build/model/aegcsa_channel.osdi
CYCLE_BENCH := build/tb/verilator/Vaegcsa_sequencer_tb
RESET_TEST := build/tb/aegcsa_sequencer_reset.vvp
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.mag,$(wildcard layout/aegcsa_*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all tools netlists cosim model model-defaults model-linearity model-cdet noise-poly tb layout layout-plots datasheet-plots pulse flow crossings signoff check test clean

all: tools netlists cosim model tb layout

# tools from outside the repository
tools:
	@for tool in ngspice xschem verilator iverilog vvp magic openvaf openroad signoff python3; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@python3 -c 'import pytest, numpy, scipy' 2>/dev/null || python3 -m pip install --quiet pytest numpy scipy
	@mkdir -p $(HOME)/.xschem

# schematics
netlists: $(NETLISTS)

# xschem keeps only the last --tcl option, so both settings go in one. The
# subcircuit ports follow the pin order of each cell's own symbol.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build/xschem -N $*.spice $< </dev/null
	test -s $@
	grep -q '^\.subckt $* ' $@

# drawn blocks, one magic script each, run from build/layout so that the
# generated device cells land beside the top cell
layout: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl layout/procs.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	test -s $@

# the channel macro places the drawn leaves, so it is remade whenever one of
# them changes; its one run writes the cell, its gds and its lef
CHANNEL := build/layout/aegcsa_channel
LEAF_LAYOUTS := $(filter-out $(CHANNEL).mag,$(LAYOUTS))

layout: $(CHANNEL).gds $(CHANNEL).lef

$(CHANNEL).mag $(CHANNEL).gds $(CHANNEL).lef &: layout/aegcsa_channel.tcl $(LEAF_LAYOUTS)
	rm -f $(CHANNEL).mag $(CHANNEL).gds $(CHANNEL).lef
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	test -s $(CHANNEL).mag && test -s $(CHANNEL).gds && test -s $(CHANNEL).lef

# pictures of the drawn blocks for the documents, from the gds that signoff's
# extraction writes
layout-plots: layout
	for cell in $(notdir $(LAYOUTS:.mag=)); do \
		signoff extract signoff/$$cell.toml $$cell -j 2 && \
		python3 doc/plots/layout_png.py build/extracted/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# datasheet curves at tt, outside ci
datasheet-plots: all
	rm -rf build/plots
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	signoff sim doc/plots/plots.toml pulse_family noise_spectrum --corner tt --samples 0 -j 2 --out build/plots/family
	signoff sim doc/plots/plots.toml far_stray --corner tt --samples 0 --out build/plots/stray
	signoff sim signoff/aegcsa.toml loop --corner tt --samples 0 --out build/plots/loop
	signoff sim signoff/aegcsa.toml testmode --corner tt --samples 0 --out build/plots/testmode
	signoff sim signoff/aegcsa.toml peak --corner tt --samples 0 --out build/plots/peak
	signoff sim signoff/aegcsa.toml fronttest --corner tt --samples 0 --out build/plots/fronttest
	python3 doc/plots/datasheet_plots.py

# sequencer for d_cosim
# vlnggen exits 0 even when verilator fails, so the library is checked after it.
cosim: $(COSIM) build/cosim/aegcsa_sequencer_model.spice

$(COSIM): $(COSIM_SOURCES)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) </dev/null
	test -f $@

build/cosim/aegcsa_sequencer_model.spice: $(COSIM)
	printf '* written by make cosim\n.model sequencer d_cosim simulation="%s" delay=1n\n' $(CURDIR)/$(COSIM) > $@

# verilog-a channel
model: $(MODEL)

$(MODEL): model/aegcsa_channel.va model/aegcsa_channel_defaults.vams
	@mkdir -p build/model
	openvaf $< -o $@

# sequencer testbenches, cycle bench in verilator and reset test in icarus
tb: $(CYCLE_BENCH) $(RESET_TEST)

$(CYCLE_BENCH): rtl/aegcsa_sequencer.sv tb/aegcsa_sequencer_tb.sv
	rm -rf build/tb/verilator
	mkdir -p build/tb
	verilator --binary --timing -j 2 --timescale 1ns/1ps --top-module aegcsa_sequencer_tb \
		-Mdir build/tb/verilator $^ </dev/null
	test -x $@

# the rtl has no delays, so its missing time unit is harmless
$(RESET_TEST): rtl/aegcsa_sequencer.sv tb/aegcsa_sequencer_reset_tb.sv
	@mkdir -p build/tb
	iverilog -g2012 -Wall -Wno-timescale -s aegcsa_sequencer_reset_tb -o $@ $^

# the model's default parameters, from the model bench's block runs at tt
model-defaults: all
	rm -rf build/model/fit
	signoff sim signoff/aegcsa.toml model --corner tt --samples 0 --out build/model/fit
	cp build/model/fit/spec/model/tt/aegcsa_channel_defaults.vams model/
	$(MAKE) model

# records of the model outside ci, each with transistor points beside it where asked
model-linearity model-cdet: model-%: all
	@mkdir -p doc/records
	rm -rf build/model/$*
	signoff sim model/records.toml $* --corner tt --samples 0 --out build/model/$*
	cp build/model/$*/spec/$*/tt/model_$*.csv doc/records/

# noise of the kit's poly resistors against plain ones of their values, outside ci
noise-poly: all
	@mkdir -p doc/records
	rm -rf build/noise_poly
	signoff sim benches/noise_poly.toml noise_poly --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/noise_poly
	python3 benches/noise_poly.py record doc/records/noise_poly.csv \
		$(addprefix build/noise_poly/spec/noise_poly/,tt ss_hot ss_cold ff_cold)

# main job: pulse response at the typical corner
pulse: all
	signoff sim signoff/aegcsa.toml pulse --corner tt --samples 0

# sequencer through the stock openroad flow, run in build/flow
flow:
	python3 flow/run.py

# crossings of the supply, temperature and passive ranges, outside ci; each
# block's shortest bench at every crossing corner, logged in build/crossings
CROSSING_CORNERS := ss_cold_vddhigh ff_hot_vddlow ss_cold_caplow ss_hot_caplow ff_cold_caphigh ff_hot_caphigh
CROSSING_BENCHES := crossings/aegcsa_crossings.toml:inject,pulse,loop,power,startup,range \
	crossings/aegcsa_amp_crossings.toml:amp crossings/aegcsa_buffer_crossings.toml:buffer \
	crossings/aegcsa_feedback_crossings.toml:feedback crossings/aegcsa_bias_crossings.toml:bias

crossings: all
	@mkdir -p build/crossings
	status=0; for corner in $(CROSSING_CORNERS); do for run in $(CROSSING_BENCHES); do \
		config=$${run%%:*}; name=$$(basename $$config .toml); \
		signoff sim $$config $$(echo $${run#*:} | tr , ' ') --corner $$corner --samples 0 -j 4 \
			--out build/crossings/$$name.$$corner > build/crossings/$$name.$$corner.log 2>&1 || status=1; \
		cat build/crossings/$$name.$$corner.log; done; done; exit $$status

# own tests of the measurement code
check: tools
	python3 -m pytest -q tests

# sign-off of every configuration, then the open items
signoff: all
	status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: check signoff

clean:
	rm -rf build
