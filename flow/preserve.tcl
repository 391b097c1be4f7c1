# sar_delay's cells and inner nets kept from every repair step, so that its netlist is the routed one

# CTS moves the gates on CLK_SAMPLE onto its tree, and its clock-inverter repair moves the gates
# behind buffers and inverters of CLK_SAMPLE, and both fail on a kept cell, so those gates stay
# free.
proc clock_input { net } {
  if { [$net getName] == "CLK_SAMPLE" } {
    return 1
  }
  foreach iterm [$net getITerms] {
    if { ![$iterm isOutputSignal] || ![string match "*_fd_sc_hd__*inv*" [[[$iterm getInst] getMaster] getName]]
         && ![string match "*_fd_sc_hd__*buf*" [[[$iterm getInst] getMaster] getName]] } {
      continue
    }
    foreach input [[$iterm getInst] getITerms] {
      set driver [$input getNet]
      if { [$input isInputSignal] && $driver != "NULL" && [clock_input $driver] } {
        return 1
      }
    }
  }
  return 0
}

proc on_clock_tree { inst } {
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { [$iterm isInputSignal] && $net != "NULL" && [clock_input $net] } {
      return 1
    }
  }
  return 0
}

# global_connect skips a kept cell, so its supplies are joined first
source $::env(FLOW_DIR)/supplies.tcl

set block [ord::get_db_block]
array set delay_expected {sky130_fd_sc_hd__dlygate4sd1_1 14 sky130_fd_sc_hd__dlymetal6s2s_1 2}
foreach master [array names delay_expected] {
  set delay_count($master) 0
}
set cell_count 0
foreach inst [$block getInsts] {
  if { ![string match "delay/*" [$inst getName]] || [on_clock_tree $inst] } {
    continue
  }
  $inst setDoNotTouch 1
  incr cell_count
  set master [[$inst getMaster] getName]
  if { [info exists delay_count($master)] } {
    incr delay_count($master)
  }
}
foreach master [array names delay_expected] {
  if { $delay_count($master) != $delay_expected($master) } {
    error "preserve: $delay_count($master) instances of $master in sar_delay, $delay_expected($master) expected"
  }
}

set net_count 0
foreach net [$block getNets] {
  if { [$net getSigType] != "SIGNAL" || [llength [$net getBTerms]] > 0 || [clock_input $net] } {
    continue
  }
  set inside 1
  foreach iterm [$net getITerms] {
    if { ![string match "delay/*" [[$iterm getInst] getName]] } {
      set inside 0
      break
    }
  }
  if { $inside } {
    $net setDoNotTouch 1
    incr net_count
  }
}
set delay_total 0
foreach master [array names delay_count] {
  incr delay_total $delay_count($master)
}
puts "preserve: $cell_count cells of sar_delay, $delay_total of them delay cells, and $net_count nets set dont_touch"
