# SAR logic macro for OpenROAD-flow-scripts, run from the project's root by `make macro`
export FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(RTL_DIR)/sar_logic.v $(RTL_DIR)/sar_control.v $(RTL_DIR)/sar_delay.v
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Synthesis keeps sar_delay a module of its own, so that its gate-level netlist can be taken
# alone. OpenROAD runs flat: in its hierarchical mode CTS renamed sar_delay's CLK_SAMPLE port and
# the clock inverter repair left sar_delay using nets that it does not declare.
export SYNTH_KEEP_MODULES = sar_delay

# core of 12 rows, 32.64 um high
export DIE_AREA = 0 0 101.2 38.08
export CORE_AREA = 2.76 2.72 98.44 35.36
export PLACE_DENSITY = 0.70

# The outputs drive the tile's wires from their own gates, with no buffer added in the loop
export DONT_BUFFER_PORTS = 1

export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl
# met5 is left to the tile, and clocks may take met2 since met3 is the fullest layer here
export MAX_ROUTING_LAYER = met4
export MIN_CLK_ROUTING_LAYER = met2

# sar_delay keeps its cells and inner nets through every repair step
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/preserve.tcl

export OR_SEED = 1

# A tree on CLK_SAMPLE alone. VALID drives the pointer straight from the port, since a tree would
# add its delay to every bit of the loop; without -clk_nets CTS also follows VALID through the
# delay lines' handshake gates and CLK_SAMPLE through the DAC control gates. CLK_SAMPLE runs at
# 20 MHz into a dozen clock pins, so the tree is made of small clock buffers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -clk_nets CLK_SAMPLE \
	-buf_list "sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4"
