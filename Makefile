# motmux build and test

PYTHON ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2
CELLS_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
TYPICAL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all logic sizing sweeps pytest signoff pending test demo clean

all: logic sizing

# synthesise the sequencer and type it out as kit cells
logic: circuit/motmux_seq.sp

build/logic/typ.lib: $(TYPICAL_LIB)
	mkdir -p build/logic
	cp $< $@

build/logic/motmux_seq.json: rtl/motmux_seq.sv scripts/synth_seq.ys build/logic/typ.lib
	TMPDIR=/tmp TERM=xterm yosys -q -l build/logic/synth.log scripts/synth_seq.ys

circuit/motmux_seq.sp: build/logic/motmux_seq.json scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py $< $(CELLS_SPICE) $@

# fit the device models and size from the committed sweeps
sizing:
	$(PYTHON) -m motmux.sizing

# sweep the kit's devices again (slow)
sweeps:
	$(PYTHON) -m motmux.sizing sweep

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/motmux.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: logic pytest signoff pending

# run the whole channel at typical and show each channel
demo: logic
	signoff sim signoff/motmux.toml function --corner tt

clean:
	rm -rf build
