# The system Python, which .ci/run gives NumPy and pytest.
PYTHON ?= /usr/bin/python3
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all seq layout layout-plot test cycle signoff check clean

all: seq layout

# SEQUENCER NETLIST
build/seq/stdcell_typ.lib: $(LIBERTY)
	mkdir -p build/seq
	cp $< $@

build/seq/pclk_seq.v: rtl/pclk_seq.sv scripts/seq_synth.ys build/seq/stdcell_typ.lib
	yosys -q -s scripts/seq_synth.ys

build/seq/pclk_seq.spice: build/seq/pclk_seq.v scripts/seq_netlist.py
	$(PYTHON) scripts/seq_netlist.py build/seq/pclk_seq.v $@

# The RTL compiled for d_cosim: the whole-macro benches' stand-in for the gate netlist.
build/seq/pclk_seq_cosim.vvp: rtl/pclk_seq.sv bench/seq/pclk_seq_cosim.sv
	mkdir -p build/seq
	iverilog -g2012 -s pclk_seq_cosim -o $@ bench/seq/pclk_seq_cosim.sv rtl/pclk_seq.sv

seq: build/seq/pclk_seq.spice build/seq/pclk_seq_cosim.vvp

# CORE LAYOUT
# KLayout draws the core from the kit's PCells; the GDS stays under build/.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_SOURCES := layout/pclk_core.py layout/draw.py layout/switch.py layout/driver.py layout/precharge.py

build/layout/pclk_core.gds: $(LAYOUT_SOURCES)
	mkdir -p build/layout
	$(KLAYOUT) -r layout/pclk_core.py

layout: build/layout/pclk_core.gds

# The committed picture of the layout is generated here.
layout-plot: build/layout/pclk_core.gds layout/plot.py
	$(KLAYOUT) -rd gds=build/layout/pclk_core.gds -rd png=doc/pclk_core_layout.png -r layout/plot.py

# TESTS AND RUNS
test: seq
	$(PYTHON) -m pytest -q tests

cycle: seq
	signoff sim signoff/pclk.toml cycle --corner tt --samples 0

signoff: seq layout
	signoff run signoff/pclk_core.toml
	signoff run signoff/pclk.toml

check: test signoff
	cat signoff/pending

clean:
	rm -rf build
