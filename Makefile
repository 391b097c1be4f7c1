PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all install layouts rings rules macro merged merged_comparator merged_dac merged_bootstrap signoff test clean

all: signoff

install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet -e ".[test]"
	mkdir -p build && touch $@

layouts: install
	$(PYTHON) -m olicap.build --out build
	$(PYTHON) -m olicap.build --kit sg13g2 --out build/sg13g2

rings: layouts
	$(PYTHON) -m olicap.checks.rings build/gds/*.gds build/sg13g2/gds/*.gds

# LU.b and the wide-metal spaces on every SG13G2 cell, which the kit's deck leaves to a script
rules: layouts
	@status=0; for gds in build/sg13g2/gds/*.gds; do $(PYTHON) -m olicap.checks.sg13g2_rules $$gds || status=1; done; exit $$status

# SAR logic macro: OpenROAD-flow-scripts from a clean run folder, since the flow's make does not
# see a change to the RTL or to flow/, then the views that signoff and the benches read
FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk
MACRO_CORES ?= 2
MACRO_RUN := build/flow/results/sky130hd/sar_logic/base
MACRO_SOURCES := $(wildcard rtl/*.v) flow/config.mk flow/constraint.sdc $(filter-out flow/report.tcl,$(wildcard flow/*.tcl))
KIT_NETLIST := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
DELAY_CELLS := --cell sky130_fd_sc_hd__dlygate4sd1_1 --count 14 --cell sky130_fd_sc_hd__dlymetal6s2s_1 --count 2

KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GATESIM_SOURCES := flow/gatesim.py tests/cases/sar_logic/bench.py tests/cases/sar_logic/tb_sar_logic.sv \
	tests/cases/sar_logic/delay_cells_inertial.v olicap/checks/sar_sequence.py olicap/model/mcs.py \
	$(KIT_VERILOG)/sky130_fd_sc_hd.v $(KIT_VERILOG)/primitives.v

macro: build/macro/sar_logic.gds build/macro/sar_logic.v build/macro/sar_logic.spice build/macro/sar_delay.v \
	build/macro/sar_logic_report.txt build/macro/sar_logic_gatesim.txt

$(MACRO_RUN)/6_final.gds: $(MACRO_SOURCES)
	rm -rf build/flow
	mkdir -p build
	TMPDIR=/tmp $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow \
		NUM_CORES=$(MACRO_CORES) > build/flow.log 2>&1 || { tail -40 build/flow.log; exit 1; }

build/macro/sar_logic.gds: $(MACRO_RUN)/6_final.gds flow/gds_pins.py | install
	mkdir -p build/macro
	$(PYTHON) flow/gds_pins.py $< $@

build/macro/sar_logic.v: $(MACRO_RUN)/6_final.gds
	mkdir -p build/macro
	cp $(MACRO_RUN)/6_final.v $@

build/macro/sar_logic.spice: $(MACRO_RUN)/6_final.gds flow/spice_netlist.py
	$(PYTHON) flow/spice_netlist.py $(MACRO_RUN)/6_final.def --rtl rtl/sar_logic.v --cell sar_logic \
		--kit $(KIT_NETLIST) --out $@

build/macro/sar_delay.v: $(MACRO_RUN)/6_final.gds flow/check_sar_delay.py flow/spice_netlist.py
	$(PYTHON) flow/check_sar_delay.py $(MACRO_RUN)/1_2_yosys.v $(MACRO_RUN)/6_final.def --module sar_delay \
		--instance delay $(DELAY_CELLS) --out $@

# every code, cut conversions and late decisions on the routed netlist, at 50 ps a kit cell
build/macro/sar_logic_gatesim.txt: build/macro/sar_logic.v $(GATESIM_SOURCES) | install
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) flow/gatesim.py $< --work build/gatesim --out $@

build/macro/sar_logic_report.txt: $(MACRO_RUN)/6_final.gds flow/report.tcl
	mkdir -p build/macro
	MACRO_RUN=$(MACRO_RUN) MACRO_LIB=$(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
		openroad -no_init -no_splash -exit flow/report.tcl > $@ 2>&1 || { cat $@; exit 1; }

# the RC extractions of the comparator, the DAC and the bootstrapped switch with the meshes of
# their supply rings merged into one node each, which are the netlists that sign-off simulates;
# the meshes slow ngspice about five times and change no figure
merged: merged_comparator merged_dac merged_bootstrap

# merged_CELL for sar_CELL, whose netlist entry in [vars] is CELL_netlist
merged_comparator merged_dac merged_bootstrap: merged_%: layouts
	signoff extract signoff/sar_adc.toml sar_$* -D $*_netlist=
	mkdir -p build/merged
	$(PYTHON) -m olicap.netlist build/extracted/sar_$*.spice --net VDD --net VSS --out build/merged/sar_$*.spice

signoff: layouts rings rules macro merged
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: install
	$(PYTHON) -m pytest -q

clean:
	rm -rf build spec
