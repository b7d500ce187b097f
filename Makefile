# The system Python, which .ci/run gives NumPy and pytest.
PYTHON ?= /usr/bin/python3

# The kit and the OpenROAD flow where this kind of machine installs them, as in .ci/run.
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all seq layout layout-plot test cycle cycle8 sweep variants sizing signoff check clean

all: seq layout

# SEQUENCER NETLIST
# The kit's OpenROAD flow runs in build/seq/flow and leaves its final netlist in build/seq/pclk_seq.v
# and, for the transistor netlist, build/seq/pclk_seq.cdl.
# The stamp holds the hashes of the flow's inputs, which the seq_flow bench compares.
SEQ_RESULTS := build/seq/flow/results/ihp-sg13g2/pclk_seq/base
# OpenROAD writes the ports in alphabetical order, and the decks use the order of the RTL.
SEQ_PORTS := clk rst_n wake en1 en2 en3 en4 en5 pre ready phase1 phase0

build/seq/flow/inputs.sha256: rtl/pclk_seq.sv $(wildcard flow/pclk_seq/*) scripts/seq_flow.sh
	scripts/seq_flow.sh run

build/seq/pclk_seq.spice: build/seq/flow/inputs.sha256 scripts/seq_netlist.py
	$(PYTHON) scripts/seq_netlist.py --spef $(SEQ_RESULTS)/6_final.spef --ports "$(SEQ_PORTS)" build/seq/pclk_seq.cdl $@

# The RTL compiled for d_cosim: the whole-macro benches' stand-in for the gate netlist.
build/seq/pclk_seq_cosim.vvp: rtl/pclk_seq.sv bench/seq/pclk_seq_cosim.sv
	mkdir -p build/seq
	iverilog -g2012 -s pclk_seq_cosim -o $@ bench/seq/pclk_seq_cosim.sv rtl/pclk_seq.sv

# The 8-step variant's sequencer, in build/seq8 with its settings in flow/pclk8_seq and the
# 4-step's track and global-route files.
SEQ8_RESULTS := build/seq8/flow/results/ihp-sg13g2/pclk8_seq/base
SEQ8_PORTS := clk rst_n wake en1 en2 en3 en4 en5 en6 en7 en8 en9 pre ready phase1 phase0

build/seq8/flow/inputs.sha256: rtl/pclk8_seq.sv $(wildcard flow/pclk8_seq/*) flow/pclk_seq/fastroute.tcl \
		flow/pclk_seq/make_tracks.tcl scripts/seq_flow.sh
	scripts/seq_flow.sh run pclk8_seq

build/seq8/pclk8_seq.spice: build/seq8/flow/inputs.sha256 scripts/seq_netlist.py
	$(PYTHON) scripts/seq_netlist.py --spef $(SEQ8_RESULTS)/6_final.spef --ports "$(SEQ8_PORTS)" build/seq8/pclk8_seq.cdl $@

build/seq8/pclk8_seq_cosim.vvp: rtl/pclk8_seq.sv bench/seq/pclk8_seq_cosim.sv
	mkdir -p build/seq8
	iverilog -g2012 -s pclk8_seq_cosim -o $@ bench/seq/pclk8_seq_cosim.sv rtl/pclk8_seq.sv

seq: build/seq/pclk_seq.spice build/seq/pclk_seq_cosim.vvp build/seq8/pclk8_seq.spice build/seq8/pclk8_seq_cosim.vvp

# CORE LAYOUT
# KLayout draws the core from the kit's PCells; the GDS stays under build/.
# The kit's PCell library writes a preprocessed module to a fixed name in the temporary folder and
# deletes it after loading, so KLayout runs that start together (the fault builds) each get their
# own folder.
LAYOUT_TMP := $(CURDIR)/build/layout/tmp
KLAYOUT := mkdir -p $(LAYOUT_TMP) && TMPDIR=$(LAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_SOURCES := layout/pclk_core.py layout/draw.py layout/switch.py layout/driver.py layout/precharge.py layout/tanks.py

build/layout/pclk_core.gds: $(LAYOUT_SOURCES)
	mkdir -p build/layout
	$(KLAYOUT) -r layout/pclk_core.py

# The 8-step variant's leaf, drawn by the same functions from its own tables.
build/layout/pclk8_core.gds: $(LAYOUT_SOURCES) layout/pclk8_core.py
	mkdir -p build/layout
	$(KLAYOUT) -r layout/pclk8_core.py

# The LEF abstract keeps the pins and hides the rest; Magic reads the GDS with the kit's layers kept.
build/layout/%.lef: build/layout/%.gds layout/lef.tcl
	rm -f $@
	LEF_GDS=$< LEF_OUT=$@ LEF_CELL=$* magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lef.tcl > build/layout/$*_lef.log
	test -s $@

layout: build/layout/pclk_core.gds build/layout/pclk_core.lef build/layout/pclk8_core.gds build/layout/pclk8_core.lef

# The committed pictures of the two leaves are generated here.
layout-plot: build/layout/pclk_core.gds build/layout/pclk8_core.gds layout/plot.py
	$(KLAYOUT) -rd gds=build/layout/pclk_core.gds -rd png=doc/pclk_core_layout.png -r layout/plot.py
	$(KLAYOUT) -rd gds=build/layout/pclk8_core.gds -rd png=doc/pclk8_core_layout.png -rd width=760 -rd height=320 -r layout/plot.py

# TESTS AND RUNS
test: seq
	$(PYTHON) -m pytest -q tests

# Each whole-macro run prints nothing until its figures, so it first says what runs, for how long and
# where ngspice's log is. The times were measured on the 8-core AMD EPYC host named in "CPU time of
# the cycle bench".
cycle: seq layout
	@echo "cycle: the 4-step's whole-macro bench at tt, about 6 minutes on an 8-core AMD EPYC host."
	@echo "Its ngspice log is build/signoff/cycle/spec/cycle/tt/run.log, and the figures follow at the end."
	signoff sim signoff/pclk.toml cycle --corner tt --samples 0 --out build/signoff/cycle

cycle8: seq layout
	@echo "cycle8: the 8-step variant's whole-macro bench at tt, about 14 minutes on an 8-core AMD EPYC host."
	@echo "Its ngspice log is build/signoff/cycle8/spec/cycle8/tt/run.log, and the figures follow at the end."
	signoff sim signoff/pclk8.toml cycle8 --corner tt --samples 0 --out build/signoff/cycle8

# MODEL SWEEP
# The model's parameters come from the block simulations of model_blocks at each corner, on the
# extracted core; the table and plot in doc/ are generated here.
SWEEP_CORNERS := tt ss_cold ff_hot

sweep: seq layout
	for corner in $(SWEEP_CORNERS); do \
	    signoff sim signoff/pclk.toml model_blocks --corner $$corner --out build/sweep/$$corner || exit 1; \
	done
	$(PYTHON) -m pclk.sweep doc $(foreach corner,$(SWEEP_CORNERS),build/sweep/$(corner)/spec/model_blocks/$(corner)/model_parameters.json)

# SWITCH SIZING
# Block simulations of the design in the checkout at three corners, then the width search on the
# model, bounded by switch_ron's settling at ss_cold and each corner's model-to-core plateau offset.
sizing: seq layout
	for corner in $(SWEEP_CORNERS); do \
	    signoff sim signoff/pclk.toml model_blocks --corner $$corner --out build/sizing/model_blocks/$$corner || exit 1; \
	    signoff sim signoff/pclk_core.toml core --corner $$corner --out build/sizing/core/$$corner || exit 1; \
	    signoff sim signoff/pclk.toml drive_split --corner $$corner --out build/sizing/drive_split/$$corner || exit 1; \
	done
	signoff sim signoff/pclk.toml switch_ron --corner ss_cold --out build/sizing/switch_ron/ss_cold
	$(PYTHON) -m pclk.sizing build/sizing doc/sizing.md

# 4-STEP AND 8-STEP AT THE SAME TANK AREA
# Block simulations of both chargers at tt and ff_hot, the variant's core at 20 pF, then the model
# against the load; the table and plot in doc/ are generated here. The variant's transistor points
# at 10 pF come from the cycle8 records of a whole signoff run of signoff/pclk8.toml, where there.
VARIANT_CORNERS := tt ff_hot
CYCLE8_LOGS := $(foreach corner,tt ss_cold ff_hot,$(wildcard build/signoff/pclk8/spec/cycle8/$(corner)/post.log))

variants: seq layout
	for corner in $(VARIANT_CORNERS); do \
	    signoff sim signoff/pclk.toml model_blocks --corner $$corner --out build/variants/four/$$corner || exit 1; \
	    signoff sim signoff/pclk8.toml model8_blocks --corner $$corner --out build/variants/eight/$$corner || exit 1; \
	done
	signoff sim signoff/pclk8.toml core8_cl20 --corner tt --samples 0 --out build/variants/cl20
	$(PYTHON) -m pclk.compare doc \
	    $(foreach corner,$(VARIANT_CORNERS),build/variants/four/$(corner)/spec/model_blocks/$(corner)/model_parameters.json) \
	    $(foreach corner,$(VARIANT_CORNERS),build/variants/eight/$(corner)/spec/model8_blocks/$(corner)/model_parameters.json) \
	    $(foreach log,$(CYCLE8_LOGS),$(word 6,$(subst /, ,$(log)))=$(log)) \
	    tt=build/variants/cl20/spec/core8_cl20/tt/post.log@20

# SIGN-OFF
# Each entry of SIGNOFF_RUNS is CONFIGURATIONS:CORES and runs beside the others on its own share of the
# 8 cores, so the shares add up to 8. Configurations joined by + run one after another on one share.
# The shares follow the bench times in "CPU time of the cycle bench", section "Sign-off side by side",
# so that the longest chain of runs is shortest.
# Each configuration writes its output to build/signoff/NAME.log, and the logs are printed whole, in
# this order, once every run has ended. An interrupt stops the runs, and any failed run fails the target.
SIGNOFF_RUNS := pclk_core+pclk8_core:1 pclk:3 pclk8:4
SIGNOFF_NAMES := $(subst +, ,$(foreach run,$(SIGNOFF_RUNS),$(firstword $(subst :, ,$(run)))))

signoff: seq layout
	@mkdir -p build/signoff
	@rm -f $(foreach name,$(SIGNOFF_NAMES),build/signoff/$(name).log)
	@echo "signoff run side by side, configurations:cores $(SIGNOFF_RUNS), about 21 minutes on 8 cores."
	@echo "Each log is build/signoff/NAME.log, and all are printed here once every run has ended."
	@pids=""; \
	trap 'kill $$pids 2>/dev/null' INT TERM; \
	for run in $(SIGNOFF_RUNS); do \
	    ( trap 'kill $$child 2>/dev/null; exit 1' TERM; \
	      status=0; \
	      for name in $$(echo $${run%%:*} | tr + ' '); do \
	          signoff run signoff/$$name.toml -j $${run##*:} > build/signoff/$$name.log 2>&1 & \
	          child=$$!; \
	          wait $$child || { echo "error: signoff run signoff/$$name.toml failed" >> build/signoff/$$name.log; status=1; }; \
	      done; \
	      exit $$status ) & \
	    pids="$$pids $$!"; \
	done; \
	failed=0; \
	for pid in $$pids; do wait $$pid || failed=1; done; \
	for name in $(SIGNOFF_NAMES); do \
	    echo "==== signoff run signoff/$$name.toml"; \
	    cat build/signoff/$$name.log; \
	done; \
	exit $$failed

check: test signoff
	cat signoff/pending

clean:
	rm -rf build
