# The system Python, which .ci/run gives NumPy and pytest.
PYTHON ?= /usr/bin/python3
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all seq test cycle signoff check clean

all: seq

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

# TESTS AND RUNS
test: seq
	$(PYTHON) -m pytest -q tests

cycle: seq
	signoff sim signoff/pclk.toml cycle --corner tt --samples 0

signoff: seq
	signoff run signoff/pclk.toml

check: test signoff
	cat signoff/pending

clean:
	rm -rf build
