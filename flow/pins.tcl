# Pins in order along the left and right edges, from the bottom

# DAC controls of capacitors 0 to 4, the comparator, then capacitors 5 to 8, facing the drivers
set left_pins {}
for { set i 0 } { $i <= 4 } { incr i } {
  lappend left_pins "P_DOWN\[$i\]" "P_UP\[$i\]"
}
lappend left_pins VALID COMP_N COMP_P COMP_CLK
for { set i 5 } { $i <= 8 } { incr i } {
  lappend left_pins "P_DOWN\[$i\]" "P_UP\[$i\]"
}

# output word, DONE, the sample clock and the delay codes
set right_pins {}
for { set i 0 } { $i <= 9 } { incr i } {
  lappend right_pins "D\[$i\]"
}
lappend right_pins DONE CLK_SAMPLE
foreach code {DEL40 DEL65 DEL87 DEL9} {
  for { set i 0 } { $i <= 2 } { incr i } {
    lappend right_pins "$code\[$i\]"
  }
}

set_io_pin_constraint -pin_names $left_pins -region left:*
set_io_pin_constraint -pin_names $right_pins -region right:*
set_io_pin_constraint -group -order -pin_names $left_pins
set_io_pin_constraint -group -order -pin_names $right_pins
