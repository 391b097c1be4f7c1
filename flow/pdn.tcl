# Rails on met1 and straps on met4, which are the macro's VDD and VSS pins
source $::env(FLOW_DIR)/supplies.tcl

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.6} -pitch {20.0} -offset {8.0}
add_pdn_connect -grid {grid} -layers {met1 met4}
