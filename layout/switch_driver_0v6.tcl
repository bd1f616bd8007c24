# Rail switch driver, rail_0v6

source [file join [file dirname [info script]] switch_driver_cell.tcl]

# one-shot resistor, 105 um in eight segments
draw_switch_driver switch_driver_0v6 13.53 8
quit -noprompt
