# motmux build and test

PYTHON ?= python3
PLOT_PYTHON ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2
CELLS_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
TYPICAL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_VERILOG := $(KIT)/libs.ref/sg13g2_stdcell/verilog

.PHONY: all model spectra datasheet layout logic cosim tb flow sequencer_layout sizing sweeps pytest signoff pending test demo powerup crossings offset300 clean

all: logic sizing model

# draw the buffer and the bias from the kit's PCells, and merge the fingers of their extraction
layout: build/layout/buffer.gds build/layout/bias.gds build/layout/buffer.spice build/layout/bias.spice

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz -rd output=$@ -r $<

# The configurations simulate the merged netlist, so merged= sets it aside to get Magic's own.
build/layout/%.spice: build/layout/%.gds circuit/%.sp layout/merge.py
	signoff extract -D merged= signoff/motmux.toml $* --to build/extracted
	$(PYTHON) layout/merge.py build/extracted/$*.spice $@

# compile the channel model for ngspice
model: build/model/motmux.osdi

build/model/motmux.osdi: model/motmux.va
	mkdir -p build/model
	openvaf $< -o $@

# run the model's long spectra at each corner and plot them (PLOT_PYTHON needs matplotlib)
spectra: model
	$(PYTHON) -m motmux.spectra
	$(PLOT_PYTHON) doc/spectra_png.py build/spectra/spectra.json doc

# write the datasheet's table and plots from the last signoff run, named by RUN
datasheet:
	$(if $(RUN),,$(error RUN must name the signoff run, for example RUN="the CI run of DATE on commit HASH"))
	$(PYTHON) doc/datasheet_tables.py build/signoff "$(RUN)" doc/characteristics.rst
	$(PLOT_PYTHON) doc/datasheet_png.py build/signoff doc

# synthesise the sequencer and type it out as kit cells
logic: circuit/motmux_seq.sp

build/logic/typ.lib: $(TYPICAL_LIB)
	mkdir -p build/logic
	cp $< $@

build/logic/motmux_seq.json: rtl/motmux_seq.sv scripts/synth_seq.ys build/logic/typ.lib
	TMPDIR=/tmp TERM=xterm yosys -q -l build/logic/synth.log scripts/synth_seq.ys

circuit/motmux_seq.sp: build/logic/motmux_seq.json scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py $< $(CELLS_SPICE) $@

# compile the synthesised sequencer for the benches' d_cosim
cosim: build/cosim/motmux_seq.vvp

# Yosys writes the Verilog netlist beside the JSON. The netlist has no timescale, so the cell
# models' own is put in front of it. Icarus prints a line for each conditional edge path of the
# models that it skips, so its messages go to a log that is shown only on failure.
build/cosim/motmux_seq.vvp: build/logic/motmux_seq.json $(CELLS_VERILOG)/sg13g2_stdcell.v $(CELLS_VERILOG)/sg13g2_udp.v
	mkdir -p build/cosim
	{ echo '`timescale 1ns/10ps'; cat build/logic/motmux_seq.v; } > build/cosim/motmux_seq.v
	iverilog -g2005 -s motmux_seq -o $@ build/cosim/motmux_seq.v $(CELLS_VERILOG)/sg13g2_stdcell.v \
		$(CELLS_VERILOG)/sg13g2_udp.v 2> build/cosim/iverilog.log || { cat build/cosim/iverilog.log; exit 1; }

# run the sequencer's testbench and reset test on its RTL and netlist
tb: build/logic/motmux_seq.json
	$(PYTHON) -m motmux.logic

# place and route the sequencer with the stock OpenROAD flow
flow: build/logic/motmux_seq.json
	$(PYTHON) -m motmux.flow

# draw the routed sequencer into doc/sequencer_layout.png
sequencer_layout: flow
	$(PYTHON_EXE) doc/layout_png.py build/flow/results/ihp-sg13g2/motmux_seq/base/6_final.gds doc/sequencer_layout.png

# fit the device models and size from the committed sweeps
sizing:
	$(PYTHON) -m motmux.sizing

# sweep the kit's devices again (slow)
sweeps:
	$(PYTHON) -m motmux.sizing sweep

pytest:
	$(PYTHON) -m pytest -q tests

# run every configuration side by side, each into its own log
signoff:
	bash scripts/signoff_all.sh

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: logic cosim layout model pytest signoff pending

# run the whole channel at typical and show each channel
demo: logic layout
	signoff sim signoff/motmux.toml function --corner tt

# power the whole circuit up in both supply orders, one run a case, outside CI
POWERUP_JOBS ?= 3
powerup: logic layout
	signoff sim signoff/motmux.toml powerup --corner ss_cold,ff_hot \
		--at vdd_first=0,1 --at ramp=1u,100u --at pd_high=1,0 \
		-j $(POWERUP_JOBS) --out build/powerup

# run each block's shortest benches at the supply and passive crossings, outside CI
crossings: layout
	signoff sim bench/crossings.toml ron lshift pwrctl startup stability offset bufthd \
		--corner ss_cold_vdda_high,ff_hot_vdda_low,ss_cold_passives_bcs,ff_hot_passives_wcs \
		-j 2 --out build/crossings

# run the offset row with 300 samples at its worst corner, outside CI
OFFSET_CORNER ?= ff_hot
offset300: layout
	signoff sim signoff/motmux.toml offset --corner $(OFFSET_CORNER) --samples 300 --out build/offset300

clean:
	rm -rf build
