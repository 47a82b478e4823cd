PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# logic: sar_ctrl synthesis, bridge timing, co-simulation build and bench
LOGIC_BUILD := build/logic
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_MODELS := -l $(STDCELL_VERILOG)/sg13g2_udp.v -l $(STDCELL_VERILOG)/sg13g2_stdcell.v
LOGIC_BRIDGES := $(foreach corner,tt ss_cold ff_hot,$(LOGIC_BUILD)/bridges_$(corner).inc)

# Icarus prints a "sorry" line for every edge-sensitive ifnone path in the
# kit's cell models; they only concern specify timing, so the compiler
# output goes to a log that is shown when the compile fails.
ICARUS = iverilog -g2012

.PHONY: logic logic_test

logic: $(LOGIC_BUILD)/sar_ctrl_cosim.vvp $(LOGIC_BRIDGES)

$(LOGIC_BUILD)/sar_ctrl_synth.v: rtl/sar_ctrl.sv synth/sar_ctrl.tcl
	mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/yosys.log -c synth/sar_ctrl.tcl

$(LOGIC_BRIDGES) &: $(LOGIC_BUILD)/sar_ctrl_synth.v synth/bridges.py synth/output_timing.tcl
	python3 synth/bridges.py

$(LOGIC_BUILD)/sar_ctrl_cosim.vvp: synth/sar_ctrl_cosim.v $(LOGIC_BUILD)/sar_ctrl_synth.v
	$(ICARUS) -o $@ -s sar_ctrl_cosim $^ $(CELL_MODELS) 2> $(LOGIC_BUILD)/iverilog_cosim.log \
	  || { cat $(LOGIC_BUILD)/iverilog_cosim.log; false; }

$(LOGIC_BUILD)/tb_rtl.vvp: tests/logic/tb_sar_ctrl.sv rtl/sar_ctrl.sv
	mkdir -p $(LOGIC_BUILD)
	$(ICARUS) -o $@ -s tb_sar_ctrl $^

$(LOGIC_BUILD)/tb_gates.vvp: tests/logic/tb_sar_ctrl.sv $(LOGIC_BUILD)/sar_ctrl_synth.v
	$(ICARUS) -o $@ -s tb_sar_ctrl $^ $(CELL_MODELS) 2> $(LOGIC_BUILD)/iverilog_tb.log \
	  || { cat $(LOGIC_BUILD)/iverilog_tb.log; false; }

logic_test: $(LOGIC_BUILD)/tb_rtl.vvp $(LOGIC_BUILD)/tb_gates.vvp
	vvp -n $(LOGIC_BUILD)/tb_rtl.vvp
	vvp -n $(LOGIC_BUILD)/tb_gates.vvp

# stock OpenROAD flow of sar_ctrl, run once here for the flow, reset and power benches
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
FLOW_SOURCES := rtl/sar_ctrl.sv synth/sar_ctrl.sdc synth/power_liberty.py $(wildcard synth/flow*)

.PHONY: flow

flow: build/flow/flow_time.txt

build/flow/flow_time.txt: $(FLOW_SOURCES)
	bash synth/flow.sh

# sampling core layout, drawn with the kit's PCells, which load only inside KLayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_GDS := build/gds/core.gds
CORE_CIRCUITS := $(foreach cell,core bootswitch auxenable topswitch,circuits/$(cell).spice)

.PHONY: gds layout_plot

gds: $(CORE_GDS)

$(CORE_GDS): layout/core.py $(CORE_CIRCUITS)
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/core.py -rd out=$@

layout_plot: $(CORE_GDS)
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/plot.py -rd gds=$(CORE_GDS) -rd png=doc/core_layout.png

# converter: set-up, tests and sign-off
.PHONY: all setup test converter signoff
.DEFAULT_GOAL := all

all: logic flow gds

setup:
	for tool in ngspice iverilog vvp yosys sta openroad klayout signoff; do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	python3 -c "import numpy" || python3 -m pip install --quiet numpy
	python3 -m pytest --version > /dev/null 2>&1 || python3 -m pip install --quiet pytest
	python3 -c "import matplotlib" 2> /dev/null || python3 -m pip install --quiet matplotlib
	$(MAKE) all

# the 64-sample record in three runs at once, each from its own start-up; signoff run keeps it whole
PIECES ?= 3

converter: logic
	PIECES=$(PIECES) signoff sim signoff/skewtrim.toml adc_dynamic --corner tt

# The drawn core's checks run beside the converter's, on the cores that the converter's last
# runs leave idle. Both verdicts are printed and both must pass. The converter takes one worker
# more than the machine has cores, so that on 8 cores its first nine runs (the dynamic record and
# the eight static ones, the longest of all) start together and no static run waits for the
# dynamic one to end.
signoff: all
	mkdir -p build
	signoff run -j 2 signoff/core.toml > build/core_signoff.log 2>&1 & core=$$!; \
	signoff run -j $$(( $$(nproc) + 1 )) signoff/skewtrim.toml; converter=$$?; \
	wait $$core; analog=$$?; cat build/core_signoff.log; \
	echo 'open items (signoff/pending):'; cat signoff/pending; \
	test $$converter -eq 0 && test $$analog -eq 0

test: logic
	python3 -m pytest -q -rx tests
	$(MAKE) logic_test
	$(MAKE) signoff

# block benches at the crossed corners, outside CI
.PHONY: crossed
crossed:
	python3 benches/crossed.py

# trim sweeps outside the sign-off rows: carry steps over 30 seeds at tt (DR5), and
# device voltages at ff_hot with inputs at 2 Vppd (DR7)
.PHONY: dr5 dr7

# The carry run measures 15 codes and holds no range or step figure, so the rows that
# signoff judges on it are not met by design; the summary below is the result.
dr5:
	-signoff sim signoff/skewtrim.toml trim --corner tt --at temp=27 --at mode=1 --samples 30 -j 2 --out build/dr5
	python3 benches/trim_delay.py carries build/dr5/spec/trim/*_sample_*

dr7:
	-signoff sim signoff/skewtrim.toml trim --corner ff_hot --at temp=-40 --at mode=2 --samples 0 --out build/dr7
	python3 benches/trim_delay.py build/dr7/spec/trim/*

# converter runs of the design review at tt, outside CI: a 2.0 Vppd sine that must clip at
# both rails (DR1), and trim pins toggled at the sampling edges against fixed codes (DR9)
.PHONY: dr1 dr9

dr1: logic
	signoff sim benches/review.toml overrange --corner tt --samples 0 --out build/dr1

dr9: logic
	signoff sim benches/review.toml trim_toggle --corner tt --samples 0 --out build/dr9

# comparator offset over mismatch seeds of the floating-input bench, two runs at once
.PHONY: comparator_seeds
SEEDS ?= 16
comparator_seeds:
	python3 benches/comparator_seeds.py 1 $(SEEDS) 2

# datasheet plots from the last sign-off run of the converter
.PHONY: plots
plots:
	python3 doc/plots.py build/signoff/skewtrim
